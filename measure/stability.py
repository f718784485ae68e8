# ==============================================================================
# measure/stability.py - loop gains with the common-mode loops broken by net
# ==============================================================================
"""Runs benches/stability.spice on a copy of the corner's cells with each common-mode loop
broken inside its block, then the stability post.

The loops are broken at the gates of the sinks that they steer. Those devices are found
by their nets (gate on the loop's drive, a diffusion on one of the two drains), so the
same break serves the schematic and the extracted netlists, whose devices are numbered.
"""

import sys
import time
from pathlib import Path

from . import post_stability
from .decks import ROOT, bench_environment, corner_deck, run_deck
from .waves import MeasureError, emit

DECK = ROOT / "benches" / "stability.spice"

# block: (drive net, steered drains, net the sinks' gates move to, probe source)
BREAKS = {"preamp": ("cmdrive", {"dp", "out"}, "cmtrim", "Vcmbreak"),
          "outamp": ("ediode", {"draina", "drainb"}, "edtrim", "Vedbreak")}
COUNT = 2


def break_loops(text):
    """The netlist with each block's steered sinks on their own gate net and a probe."""
    lines = text.splitlines()
    out, block, moved = [], None, {}
    for line in lines:
        fields = line.split()
        if fields[:1] == [".subckt"] and len(fields) > 1:
            block = fields[1] if fields[1] in BREAKS else None
        elif block and fields[:1] and fields[0].lower() == ".ends":
            drive, _, gate, probe = BREAKS[block]
            out.append(f"{probe} {drive} {gate} 0")
            block = None
        elif block and len(fields) > 5 and fields[0].upper().startswith("X") and "mos" in fields[5]:
            drive, drains, gate, _ = BREAKS[block]
            if fields[2] == drive and {fields[1], fields[3]} & drains:
                fields[2] = gate
                line = " ".join(fields)
                moved[block] = moved.get(block, 0) + 1
        out.append(line)
    for name in BREAKS:
        if moved.get(name, 0) < COUNT:
            raise MeasureError(f"{name}: {moved.get(name, 0)} steered sinks found, {COUNT} or more expected")
    return "\n".join(out) + "\n"


def main():
    begin = time.perf_counter()
    folder, header, netlist = bench_environment()
    broken = folder / "cells_broken.spice"
    broken.write_text(break_loops(Path(netlist).read_text()))
    run_deck(folder, corner_deck(DECK, header, broken), "loop_bp2_i.dat")
    post_stability.main(folder)
    emit("run_s", time.perf_counter() - begin)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError) as error:
        sys.exit(f"stability: {error}")
