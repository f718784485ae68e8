# ==============================================================================
# measure/record_run.py - record bench on the sequencer's own vectors
# ==============================================================================
"""Runs the column sequencer in Icarus, then benches/record.spice on its outputs.

The record deck has no path from the analog side back to the sequencer, so the
sequencer's outputs are made first, by benches/colseq_record.sv on rtl/colseq.sv, and
PWL sources on vddl play them back in the deck.
"""

import subprocess
import sys
import time
from pathlib import Path

from . import post_record
from .decks import ROOT, bench_environment, corner_deck, run_deck
from .waves import MeasureError, emit

DECK = ROOT / "benches" / "record.spice"
SEQUENCER = ROOT / "build" / "colseq_record.vvp"
SOURCES = "sequencer.spice"
STOP_NS = 3.1e6
EDGE = 5e-9

# output bits of the Icarus bench, left first: (source, node, level of a 1). Settle
# leaves the bench inverted, so its source sits at vddl for a 0.
OUTPUTS = (("Vsettleq", "settle_q", "0"), ("Vselq", "sel_q", "{vddl}"),
           ("Vnselq", "nsel_q", "{vddl}"), ("Vshortq", "short_q", "{vddl}"))
LOW = {"Vsettleq": "{vddl}"}


def deck(header, netlist, source=DECK):
    """The record deck on the corner's cells."""
    text = corner_deck(source, header, netlist)
    if f".include {SOURCES}" not in text:
        raise MeasureError(f"{Path(source).name}: the sequencer's sources {SOURCES} are not included")
    return text


def changes(text):
    """[(seconds, bits)] from the Icarus bench's lines, the last state at each time."""
    states = {}
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if len(fields) != 2 or len(fields[1]) != len(OUTPUTS) or set(fields[1]) - {"0", "1"}:
            raise MeasureError(f"sequencer line {number}: unreadable {line!r}")
        try:
            nanoseconds = float(fields[0])
        except ValueError as error:
            raise MeasureError(f"sequencer line {number}: {error}") from error
        states[nanoseconds] = fields[1]
    if not states or min(states) != 0.0:
        raise MeasureError("the sequencer wrote no state at time 0")
    return [(nanoseconds * 1e-9, states[nanoseconds]) for nanoseconds in sorted(states)]


def sources(steps):
    """One PWL source a bit, each change a ramp of EDGE from the change's time."""
    lines = []
    for bit, (name, node, high) in enumerate(OUTPUTS):
        level = {"1": high, "0": LOW.get(name, "0")}
        points = [("0", level[steps[0][1][bit]])]
        last_change = -1.0
        for (seconds, bits), (_, before) in zip(steps[1:], steps):
            if bits[bit] == before[bit]:
                continue
            if seconds < last_change + EDGE:
                raise MeasureError(f"{node} changes twice within {EDGE * 1e9:g} ns at {seconds:g} s")
            points += [(f"{seconds:.12g}", level[before[bit]]), (f"{seconds + EDGE:.12g}", level[bits[bit]])]
            last_change = seconds
        pairs = " ".join(f"{time} {value}" for time, value in points)
        lines.append(f"{name:<9}{node:<9}0 pwl({pairs})")
    return "\n".join(lines) + "\n"


def sequence(folder):
    """Run the compiled sequencer bench and write its sources into the run's folder."""
    if not SEQUENCER.is_file():
        raise MeasureError(f"no compiled sequencer {SEQUENCER}; make builds it")
    raw = folder / "sequencer.txt"
    result = subprocess.run(["vvp", "-n", str(SEQUENCER), f"+vectors={raw}", f"+stop_ns={STOP_NS:.0f}"],
                            cwd=folder, capture_output=True, text=True)
    (folder / "sequencer.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not raw.is_file():
        raise MeasureError("the sequencer bench failed; see sequencer.log")
    (folder / SOURCES).write_text(sources(changes(raw.read_text())))


def main():
    begin = time.perf_counter()
    folder, header, netlist = bench_environment()

    sequence(folder)
    run_deck(folder, deck(header, netlist), "record.dat")

    post_record.main(folder)
    emit("run_s", time.perf_counter() - begin)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError) as error:
        sys.exit(f"record: {error}")
