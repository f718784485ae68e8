# measure/post_stability.py - phase margins of the channel's loops
"""Combines the loop_*_v.dat and loop_*_i.dat injections in $SIGNOFF_DIR."""

import os
import sys
from pathlib import Path

from .decks import emit_deck_cpu
from .loop import crossing_frequency, loop_gain, phase_margin
from .waves import MeasureError, column, emit, read_table, require_operating_point
from .worst import least

COMMON_MODE = ["pa", "oa"]
MILLER = ["bp1", "bp2"]


def margin(folder, name):
    voltage = read_table(folder / f"loop_{name}_v.dat")
    current = read_table(folder / f"loop_{name}_i.dat")
    frequency = column(voltage, "frequency")
    if len(frequency) != len(column(current, "frequency")):
        raise MeasureError(f"{name}: the two injections differ in length")
    names = [key for key in voltage if key != "frequency" and not key.endswith("_imag")]
    if len(names) != 2:
        raise MeasureError(f"{name}: expected a driver and a load node, got {names}")
    driver, load = (voltage[key] + 1j * voltage[f"{key}_imag"] for key in names)
    probe = column(current, "iprobe") + 1j * column(current, "iprobe_imag")
    gain = loop_gain(driver, load, probe)
    return phase_margin(frequency, gain), crossing_frequency(frequency, gain)


def main(folder):
    require_operating_point(folder)
    emit_deck_cpu(folder)
    folder = Path(folder)
    margins = {}
    for name in COMMON_MODE + MILLER:
        margins[name], crossing = margin(folder, name)
        emit(f"{name}_pm_deg", margins[name])
        emit(f"{name}_unity_hz", crossing)
    emit("cm_pm_deg", least({name: margins[name] for name in COMMON_MODE})[1])
    emit("bp_pm_deg", least({name: margins[name] for name in MILLER})[1])


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", sys.argv[1] if len(sys.argv) > 1 else "."))
    except MeasureError as error:
        sys.exit(f"post_stability: {error}")
