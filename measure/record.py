# measure/record.py - column samples at the end of each select window
import numpy as np

from .waves import MeasureError


def window_samples(time, column, first_end, frame, count, before=2e-9):
    """Column voltage just before each of count window ends, first_end + k frame."""
    time = np.asarray(time, dtype=float)
    column = np.asarray(column, dtype=float)
    ends = first_end + frame * np.arange(count) - before
    if ends[0] < time[0] or ends[-1] > time[-1]:
        raise MeasureError("a window end lies outside the record")
    return ends, np.interp(ends, time, column)


def sampled_amplitude(instants, samples, frequency):
    """Amplitude of one tone fitted to samples, with a constant and a drift."""
    instants = np.asarray(instants, dtype=float)
    samples = np.asarray(samples, dtype=float)
    length = instants[-1] - instants[0]
    if samples.size < 8 or length * frequency < 1:
        raise MeasureError("fewer than eight samples or one period")
    span = (instants - instants[0]) / length - 0.5
    basis = np.column_stack([np.ones_like(instants), span,
                             np.sin(2 * np.pi * frequency * instants),
                             np.cos(2 * np.pi * frequency * instants)])
    solution, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return float(np.hypot(solution[2], solution[3]))
