# ==============================================================================
# measure/offtol.py - 500 Hz gain over a grid of electrode offsets
# ==============================================================================
import os
import sys
import time

from . import post_offtol
from .decks import ROOT, bench_environment, emit_run_time, fixture, nodesets, simulate
from .waves import MeasureError

TEMPLATE = ROOT / "benches" / "offtol_step.spice"

# Each offset starts from the solution of its neighbour nearer zero, and zero from
# the settle-held point. From a cold start the teraohm coupling nodes sent one point
# at ss_cold through gmin and source stepping into a transient op.
GRID = ((0.0, None), (-0.01, 0.0), (0.01, 0.0), (-0.015, -0.01), (0.015, 0.01),
        (-0.02, -0.015), (0.02, 0.015))

HELD = """\
alter @vset[dc] = {vddl}
op
print all > held_op.txt"""

POINT = """\
op
print all > {name}_op.txt"""

GAIN = """\
* the coupling poles sit at millihertz, far below 500 Hz
ac lin 1 500 500
let gain = mag(v(out)/(v(bath_rec) - v(vcm)))
echo "$&gain" > {name}_gain.txt"""


def label(offset):
    return f"{'n' if offset < 0 else 'p'}{abs(offset) * 1e3:g}mv"


def step(folder, cells, name, offset, options, start, control, product):
    """Write and run one step; a transient op in place of its point fails it."""
    text = TEMPLATE.read_text()
    for key, value in (("FIXTURE", cells), ("OPTIONS", options), ("NODESET", start),
                       ("OFFSET", f"{offset:g}"), ("CONTROL", control)):
        text = text.replace(f"@{key}@", value)
    deck = folder / f"{name}.spice"
    deck.write_text(text)
    simulate(folder, deck, product)


def main():
    begin = time.perf_counter()
    folder, header, netlist = bench_environment()
    try:
        vddl = float(os.environ["SIGNOFF_VDDL"])
    except (KeyError, ValueError) as error:
        raise MeasureError(f"bench environment incomplete: {error}") from error
    cells = fixture(header, netlist)

    step(folder, cells, "held", 0.0, ".options klu", f".include {ROOT}/benches/opstart.spice",
         HELD.format(vddl=vddl), "held_op.txt")

    gains = {}
    for offset, previous in GRID:
        name = label(offset)
        source = folder / ("held_op.txt" if previous is None else f"{label(previous)}_op.txt")
        step(folder, cells, f"{name}_op", offset, ".options method=gear", nodesets(source),
             POINT.format(name=name), f"{name}_op.txt")
        step(folder, cells, f"{name}_ac", offset, "", nodesets(folder / f"{name}_op.txt"),
             GAIN.format(name=name), f"{name}_gain.txt")
        gains[offset] = float((folder / f"{name}_gain.txt").read_text().split()[-1])

    table = ["offset_v gain_vv"] + [f"{offset:g} {gain:.8g}" for offset, gain in sorted(gains.items())]
    (folder / "offtol.txt").write_text("\n".join(table) + "\n")
    post_offtol.report(folder / "offtol.txt")
    emit_run_time(begin)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, ValueError) as error:
        sys.exit(f"offtol: {error}")
