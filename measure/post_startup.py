# measure/post_startup.py - settling after the supply ramp
"""Settling of startup.dat in $SIGNOFF_DIR against the operating point's values.

Each watched signal X has a column X_ref, which holds its value from the operating point
at full supply, and a window in WINDOWS. Supply current and the common-mode loops are held
to a share of that value. The signal path is held to absolute windows, because the OA
coupling node rests at 0 V and a share of a band-pass output passes a clipped stage. A
signal still outside its window at the end of the record has not started up: its time is
printed as the whole record, so the row fails.
"""

import os
import sys
from pathlib import Path

from .decks import emit_deck_cpu
from .settle import settle_time_within
from .waves import MeasureError, column, emit, read_table, require_operating_point
from .worst import largest

RAMP_START = 0.0

# (kind, size): a share of the reference value, or volts either side of it
WINDOWS = {
    "idd":      ("share", 0.05),
    "pa_cm":    ("share", 0.05),
    "pa_drive": ("share", 0.05),
    "oa_cm":    ("share", 0.05),
    "oa_drive": ("share", 0.05),
    "cs_out":   ("volts", 0.010),
    "bp1_out":  ("volts", 0.010),
    "bp2_out":  ("volts", 0.010),
    "column":   ("volts", 0.020),
}


def band(name, target):
    """Half-width of the window of one watched signal around its reference."""
    if name not in WINDOWS:
        raise MeasureError(f"no window for {name!r}")
    kind, size = WINDOWS[name]
    if kind == "share":
        if target == 0:
            raise MeasureError(f"a share of a zero reference is empty ({name})")
        return abs(target) * size
    return size


def settle_times(table):
    """{name: (seconds after the ramp starts, started)} for every watched signal."""
    time = column(table, "time")
    names = [key for key in table if key != "time" and not key.endswith("_ref")]
    if not names:
        raise MeasureError("no watched signals")
    times = {}
    for name in names:
        target = float(column(table, f"{name}_ref")[0])
        signal = column(table, name)
        width = band(name, target)
        if abs(signal[-1] - target) > width:
            times[name] = (float(time[-1] - RAMP_START), False)
        else:
            times[name] = (settle_time_within(time, signal, target, width, RAMP_START), True)
    return times


def slowest(times):
    """(name, seconds) of the signal that settles last."""
    return largest({name: seconds for name, (seconds, _) in times.items()}, 1)[0]


def main(folder):
    require_operating_point(folder)
    emit_deck_cpu(folder)
    table = read_table(Path(folder) / "startup.dat")
    missing = sorted(set(WINDOWS) - set(table))
    if missing:
        raise MeasureError(f"watched signals missing: {', '.join(missing)}")
    times = settle_times(table)
    for name, (seconds, settled) in sorted(times.items()):
        emit(f"{name}_us", seconds * 1e6)
        emit(f"{name}_started", 1.0 if settled else 0.0)
    emit("unstarted", float(sum(not settled for _, settled in times.values())))
    emit("settle_us", slowest(times)[1] * 1e6)


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", sys.argv[1] if len(sys.argv) > 1 else "."))
    except MeasureError as error:
        sys.exit(f"post_startup: {error}")
