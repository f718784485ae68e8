# ==============================================================================
# measure/mismatch.py - one mismatch sample from a settle-held start
# ==============================================================================
import os
import re
import sys
import time

import numpy as np

from .decks import ROOT, bench_environment, emit_run_time, fixture, nodesets, simulate
from .post_mismatch import TONE, WINDOW, figures
from .sine import amplitude
from .waves import MeasureError, column, complex_column, emit, read_table

TEMPLATE = ROOT / "benches" / "mismatch_step.spice"
PROBES = "v(xch.pa_out) v(xch.cs_out) v(xch.bp1_out) v(xch.bp2_out) v(xch.oa_out) v(out)"

# AC and transient gains at the tone agree within 0.1% on a sound sample
AGREEMENT = 0.02

# KLU keeps no diagonal entry for these source-held nodes and refuses their nodesets
PINNED = ("bath_rec", "xipre.ref", "xipre.sense", "xics.ref", "xics.sense",
          "xiout.ref", "xiout.sense")

# ------------------------------------------------------------------------------
# Steps
# ------------------------------------------------------------------------------
HELD = """\
alter @vset[dc] = {vddl}
op
print all > held_op.txt"""

RELEASED = """\
op
print all > released_op.txt"""

SWEEP = """\
* the coupling poles sit at millihertz, far below the cut-off read here
ac dec 40 0.01 5k
let response = v(out)
wrdata mismatch_ac.dat response"""

TRANSIENT = f"""\
* no settle pulse: its 5 ns release stalled the timestep of one sample
alter @vset[pwl] = [ 0 0 1 0 ]
save v(bath_rec) v(vcm) v(inp) v(inn) {PROBES}
tran 5u 20m 0 10u
linearize
let src = v(bath_rec) - v(vcm)
let vin = v(inp) - v(inn)
wrdata mismatch_tran.dat src vin {PROBES}"""


def write_step(folder, name, values):
    text = TEMPLATE.read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", value)
    if re.search(r"@[A-Z]+@", text):
        raise MeasureError(f"{name}: unfilled placeholder in {TEMPLATE.name}")
    deck = folder / f"{name}.spice"
    deck.write_text(text)
    return deck


def run_sample(folder, header, netlist, vddl):
    """Held and released operating points, then the AC sweep and the transient."""
    common = {"FIXTURE": fixture(header, netlist)}

    # settle held, which clamps every coupling node to its bias
    held = write_step(folder, "held", common | {
        "OPTIONS": ".options klu",
        "NODESET": f".include {ROOT}/benches/opstart.spice",
        "CONTROL": HELD.format(vddl=vddl)})
    simulate(folder, held, "held_op.txt")

    # Released on the sparse solver from a nodeset on every node of the held point.
    # From a cold start the teraohm coupling nodes defeat both solvers on some samples.
    released = write_step(folder, "released", common | {
        "OPTIONS": ".options gminsteps=10 itl1=300\n.options method=gear",
        "NODESET": nodesets(folder / "held_op.txt"),
        "CONTROL": RELEASED})
    simulate(folder, released, "released_op.txt")

    # The sweep runs in its own deck from the released point. After an explicit op in
    # the same deck, the sweep's own op left one sample at a sixth of the gain.
    sweep = write_step(folder, "sweep", common | {
        "OPTIONS": ".options gminsteps=10 itl1=300",
        "NODESET": nodesets(folder / "released_op.txt"),
        "CONTROL": SWEEP})
    simulate(folder, sweep, "mismatch_ac.dat")

    # transient on KLU, eleven times faster with the extracted stage
    transient = write_step(folder, "transient", common | {
        "OPTIONS": ".options klu\n.options method=gear",
        "NODESET": nodesets(folder / "released_op.txt", skip=PINNED),
        "CONTROL": TRANSIENT})
    simulate(folder, transient, "mismatch_tran.dat")


def check_agreement(folder):
    """Refuse a sample whose AC and transient gains at the tone differ."""
    table = read_table(folder / "mismatch_tran.dat")
    time_axis = column(table, "time")
    source = amplitude(time_axis, column(table, "src"), TONE, *WINDOW)
    if source <= 0:
        raise MeasureError("no source tone")
    transient = amplitude(time_axis, column(table, "v(out)"), TONE, *WINDOW) / source
    sweep = read_table(folder / "mismatch_ac.dat")
    frequency = column(sweep, "frequency")
    response = np.abs(complex_column(sweep, "response"))
    small_signal = np.interp(np.log10(TONE), np.log10(frequency), response)
    if abs(small_signal / transient - 1) > AGREEMENT:
        raise MeasureError(f"AC gain {small_signal:.5g} and transient gain {transient:.5g} "
                           "at the tone differ: the two analyses did not share one operating point")


def main():
    begin = time.perf_counter()
    folder, header, netlist = bench_environment()
    try:
        vddl = float(os.environ["SIGNOFF_VDDL"])
    except (KeyError, ValueError) as error:
        raise MeasureError(f"bench environment incomplete: {error}") from error

    run_sample(folder, header, netlist, vddl)
    check_agreement(folder)
    figures(folder)
    emit_run_time(begin)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError) as error:
        sys.exit(f"mismatch: {error}")
