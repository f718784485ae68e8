# ==============================================================================
# measure/decks.py - deck helpers for command benches
# ==============================================================================
import os
import re
import resource
import subprocess
import time
from pathlib import Path

from .record import analysis_seconds
from .waves import MeasureError, emit

ROOT = Path(__file__).resolve().parent.parent


def bench_environment():
    """(run folder, corner header, corner netlist) that signoff gives a command bench."""
    try:
        return (Path(os.environ["SIGNOFF_DIR"]).resolve(), os.environ["SIGNOFF_HEADER"],
                os.environ["SIGNOFF_NETLIST"])
    except KeyError as error:
        raise MeasureError(f"bench environment incomplete: {error}") from error


def fixture(header, netlist):
    """The benches' fixture with the corner's cells in place of the project's own."""
    lines = [f".include {header}", f".include {netlist}"]
    for line in (ROOT / "benches" / "fixture.spice").read_text().splitlines()[1:]:
        if line.startswith(".include $ROOT/cells/") and not line.endswith("/channel.spice"):
            continue
        lines.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(lines)


def corner_deck(source, header, netlist):
    """A plain bench deck with the corner's cells in place of its fixture include."""
    lines = Path(source).read_text().splitlines()
    body = [line.replace("$ROOT", str(ROOT)) for line in lines[1:]
            if not line.startswith(".include $ROOT/benches/fixture.spice")]
    return "\n".join([lines[0], fixture(header, netlist)] + body) + "\n"


def run_deck(folder, text, product):
    """Write text as the run's deck (run.sp, logged to run.log) and simulate it."""
    deck_path = folder / "run.sp"
    deck_path.write_text(text)
    simulate(folder, deck_path, product)


def nodesets(op_path, skip=()):
    """.nodeset lines for every circuit node of an ngspice operating point print."""
    lines = []
    for line in Path(op_path).read_text().splitlines():
        name, separator, value = line.partition(" = ")
        name = name.strip()
        if not separator or "#" in name or name.startswith("n."):
            continue
        if not re.fullmatch(r"[\w.]+", name) or name in skip:
            continue
        lines.append(f".nodeset v({name})={float(value):.10g}")
    if len(lines) < 10:
        raise MeasureError(f"{op_path}: too few nodes for a starting point")
    return "\n".join(lines)


def simulate(folder, deck, product):
    """Run one deck in batch mode; any error, a transient op or a missing output fails."""
    log = folder / f"{deck.stem}.log"
    with open(log, "w") as handle:
        code = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                              stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    if code != 0:
        raise MeasureError(f"{deck.name}: ngspice exited with {code}")
    if "Transient op started" in text:
        raise MeasureError(f"{deck.name}: the operating point fell back to a transient op")
    errors = [line for line in text.splitlines() if line.lstrip().lower().startswith("error")]
    if errors:
        raise MeasureError(f"{deck.name}: {errors[0].strip()}")
    if not (folder / product).is_file():
        raise MeasureError(f"{deck.name}: no {product}")


def emit_run_time(begin):
    """Wall and CPU seconds of a command bench, ngspice runs included."""
    emit("run_s", time.perf_counter() - begin)
    emit("cpu_s", resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
         + resource.getrusage(resource.RUSAGE_SELF).ru_utime)


def emit_deck_cpu(folder):
    """CPU seconds of a plain deck's analyses, from its log.

    The deck prints rusage time before each reset, which zeroes ngspice's count, and at
    its end, so the printed times add up to the whole run.
    """
    try:
        log = (Path(folder) / "run.log").read_text(errors="replace")
    except OSError as error:
        raise MeasureError(f"cannot read the run's log: {error}") from error
    emit("cpu_s", analysis_seconds(log, every=True))
