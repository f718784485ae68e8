# measure/post_startup.py - settling after the supply ramp
"""Settling of startup.dat in $SIGNOFF_DIR against the operating point's values.

Each watched signal X has a column X_ref, which holds its value from the operating point
at full supply. A signal still outside the band at the end of the record has not started
up: its time is printed as the whole record after the ramp, so the row fails.
"""

import os
import sys
from pathlib import Path

from .settle import settle_time
from .waves import MeasureError, column, emit, read_table, require_operating_point
from .worst import largest

RAMP_END = 10e-6
TOLERANCE = 0.05


def settle_times(table):
    time = column(table, "time")
    names = [key for key in table if key != "time" and not key.endswith("_ref")]
    if not names:
        raise MeasureError("no watched signals")
    times = {}
    for name in names:
        target = float(column(table, f"{name}_ref")[0])
        signal = column(table, name)
        if abs(signal[-1] - target) > abs(target) * TOLERANCE:
            times[name] = (float(time[-1] - RAMP_END), False)
        else:
            times[name] = (settle_time(time, signal, target, TOLERANCE, RAMP_END), True)
    return times


def slowest(times):
    """(name, seconds) of the signal that settles last."""
    return largest({name: seconds for name, (seconds, _) in times.items()}, 1)[0]


def main(folder):
    require_operating_point(folder)
    table = read_table(Path(folder) / "startup.dat")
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
