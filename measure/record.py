# measure/record.py - column samples at the end of each select window
import re

import numpy as np

from .waves import MeasureError


def falling_edges(time, wave, level):
    """Times at which wave falls through level, linear between points."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    above = wave >= level
    index = np.flatnonzero(above[:-1] & ~above[1:])
    share = (wave[index] - level) / (wave[index] - wave[index + 1])
    return time[index] + share * (time[index + 1] - time[index])


def half_level(wave, least_swing):
    """Midpoint of a logic wave, refused if it never swings by least_swing."""
    wave = np.asarray(wave, dtype=float)
    if wave.max() - wave.min() < least_swing:
        raise MeasureError(f"a logic wave swings by {wave.max() - wave.min():.3g} V only")
    return 0.5 * (wave.max() + wave.min())


def window_ends(time, select, start, count, frame, least_swing=0.5):
    """The first count falls of select after start, one a frame."""
    ends = falling_edges(time, select, half_level(select, least_swing))
    ends = ends[ends > start][:count]
    if ends.size < count:
        raise MeasureError(f"{ends.size} select windows end after {start * 1e3:.3f} ms, {count} needed")
    spacing = np.diff(ends)
    if np.any(np.abs(spacing - frame) > frame / 130):
        raise MeasureError(f"select windows {spacing.min() * 1e6:.3f} to {spacing.max() * 1e6:.3f} us apart, "
                           f"not one a frame of {frame * 1e6:g} us")
    return ends


def release(time, settle, least_swing=0.5):
    """The first fall of settle, which must be its only one."""
    falls = falling_edges(time, settle, half_level(settle, least_swing))
    if falls.size != 1:
        raise MeasureError(f"settle falls {falls.size} times, once expected")
    return float(falls[0])


def samples_before(time, column, ends, before):
    """Column voltage before each window end."""
    instants = np.asarray(ends, dtype=float) - before
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise MeasureError("a window end lies outside the record")
    return instants, np.interp(instants, time, column)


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


def analysis_seconds(log, every=False):
    """CPU time of the analyses, as ngspice's rusage prints it; with every, the sum of all."""
    found = re.findall(r"(?m)^Total analysis time \(seconds\) = (\S+)", log)
    if not found or (len(found) != 1 and not every):
        raise MeasureError(f"the log holds {len(found)} analysis times, {'some' if every else 'one'} expected")
    try:
        return sum(float(value) for value in found)
    except ValueError as error:
        raise MeasureError(f"analysis time {found!r}: {error}") from error
