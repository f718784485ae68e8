# measure/settle.py - settling time against a target
import numpy as np

from .waves import MeasureError


def settle_time_within(time, signal, target, band, start):
    """Time after start from which signal stays within band (volts or amperes) of target.

    The signal must be inside the band at the end of the record; a record that never
    settles is an error, not a long time.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 2:
        raise MeasureError("time and signal differ in length or are empty")
    if not band > 0:
        raise MeasureError("an empty band")
    outside = np.abs(signal - target) > band
    if outside[-1]:
        raise MeasureError(f"not settled at the end: {signal[-1]:g} against {target:g}")
    after = time >= start
    late = np.nonzero(outside & after)[0]
    if late.size == 0:
        return 0.0
    last = late[-1]
    return float(time[last + 1] - start)

