# ==============================================================================
# measure/record_run.py - record bench with the sequencer in d_cosim
# ==============================================================================
"""Runs benches/record.spice at the corner of $SIGNOFF_HEADER and measures it.

ngspice at times stops the record at a select edge from d_cosim, when Newton fails there
however far the step is cut. The same deck then runs through with another output delay, so
a stopped run is repeated with the next delay in DELAYS, and the number of runs is printed. Any other failure ends the
bench at once.
"""

import sys
import time
from pathlib import Path

from . import post_record
from .decks import ROOT, bench_environment, fixture, simulate
from .waves import MeasureError, emit

DECK = ROOT / "benches" / "record.spice"
SEQUENCER = "$ROOT/build/colseq_cosim.vvp"
DELAY = "delay=1.1u"
DELAYS = tuple(f"{tenths / 10:.1f}u" for tenths in range(11, 21))
STOPPED = "Timestep too small"


def deck(header, netlist, delay, source=DECK):
    """The record deck on the corner's cells, with the given d_cosim output delay.

    ngspice lowers the case of a model's string parameters, so the compiled sequencer is
    named by a link in the run's folder (see link_sequencer), not by its path.
    """
    lines = Path(source).read_text().splitlines()
    body = []
    for line in lines[1:]:
        if line.startswith(".include $ROOT/benches/fixture.spice"):
            continue
        line = line.replace(SEQUENCER, "./" + Path(SEQUENCER).name)
        body.append(line.replace("$ROOT", str(ROOT)))
    text = "\n".join([lines[0], fixture(header, netlist)] + body) + "\n"
    if text.count(DELAY) != 1:
        raise MeasureError(f"{Path(source).name}: no single '{DELAY}' for the output delay")
    return text.replace(DELAY, f"delay={delay}")


def link_sequencer(folder):
    """Link the compiled sequencer into the run's folder; it must exist."""
    target = Path(SEQUENCER.replace("$ROOT", str(ROOT)))
    if not target.is_file():
        raise MeasureError(f"no compiled sequencer {target}; make builds it")
    link = Path(folder) / target.name
    link.unlink(missing_ok=True)
    link.symlink_to(target)


def loaded(log):
    """False when d_cosim ran without the sequencer, which leaves its outputs at 0."""
    return "co-simulator" not in log and "Unable to open" not in log


def stopped(log):
    """True for a run that ngspice stopped with a timestep too small."""
    return STOPPED in log


def run(folder, text):
    """One run of the deck. False if it stopped with a timestep too small."""
    product = folder / "record.dat"
    product.unlink(missing_ok=True)
    deck_path = folder / "run.sp"
    deck_path.write_text(text)
    try:
        simulate(folder, deck_path, product.name)
    except MeasureError:
        if stopped((folder / "run.log").read_text(errors="replace")):
            return False
        raise
    log = (folder / "run.log").read_text(errors="replace")
    if not loaded(log):
        raise MeasureError("d_cosim did not load the sequencer; see run.log")
    return not stopped(log)


def main():
    begin = time.perf_counter()
    folder, header, netlist = bench_environment()

    link_sequencer(folder)
    for number, delay in enumerate(DELAYS, start=1):
        if run(folder, deck(header, netlist, delay)):
            break
        (folder / "run.log").rename(folder / f"stopped_{number}.log")
    else:
        raise MeasureError(f"every run stopped with a timestep too small ({len(DELAYS)} delays)")

    post_record.main(folder)
    emit("runs", float(number))
    emit("run_s", time.perf_counter() - begin)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError) as error:
        sys.exit(f"record: {error}")
