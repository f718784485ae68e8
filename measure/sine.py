# measure/sine.py - least-squares fit of tones over whole periods
import numpy as np

from .waves import MeasureError


def whole_window(start, stop, frequencies, tolerance=1e-6):
    """Check that [start, stop] holds a whole number of periods of every tone."""
    length = stop - start
    if length <= 0:
        raise MeasureError("empty fit window")
    for frequency in frequencies:
        periods = length * frequency
        if abs(periods - round(periods)) > tolerance * max(1.0, periods) or round(periods) < 1:
            raise MeasureError(f"window of {length:g} s is not whole periods of {frequency:g} Hz")


def fit_tones(time, signal, frequencies, start, stop, drift=True):
    """Amplitude and phase (radians, of a sine) of each tone, fitted over [start, stop].

    A constant, and with drift a straight line, are fitted with the tones so that a slow
    settling tail does not leak into them.
    """
    whole_window(start, stop, frequencies)
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape:
        raise MeasureError("time and signal differ in length")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time is not increasing")
    inside = (time >= start - 1e-12) & (time <= stop + 1e-12)

    # uniform resampling, so that dense time steps near edges do not weigh more
    fastest = max(frequencies)
    count = max(int(np.ceil((stop - start) * fastest * 64)), 256)
    if inside.sum() < 16:
        raise MeasureError("too few samples in the fit window")
    grid = np.linspace(start, stop, count, endpoint=False)
    if time[0] > start + 1e-12 or time[-1] < stop - 1e-12:
        raise MeasureError("the fit window lies outside the data")
    values = np.interp(grid, time, signal)

    columns = [np.ones_like(grid)]
    if drift:
        columns.append((grid - start) / (stop - start) - 0.5)
    for frequency in frequencies:
        columns.append(np.sin(2 * np.pi * frequency * grid))
        columns.append(np.cos(2 * np.pi * frequency * grid))
    basis = np.column_stack(columns)
    solution, *_ = np.linalg.lstsq(basis, values, rcond=None)

    offset = 2 if drift else 1
    tones = []
    for index in range(len(frequencies)):
        sine, cosine = solution[offset + 2 * index], solution[offset + 2 * index + 1]
        tones.append((float(np.hypot(sine, cosine)), float(np.arctan2(cosine, sine))))
    return tones


def amplitude(time, signal, frequency, start, stop):
    """Amplitude of one tone over whole periods."""
    return fit_tones(time, signal, [frequency], start, stop)[0][0]


def harmonic_distortion(time, signal, frequency, start, stop, harmonics=range(2, 6)):
    """THD in percent from harmonics 2 to 5, fitted over whole periods."""
    orders = [1, *harmonics]
    tones = fit_tones(time, signal, [order * frequency for order in orders], start, stop)
    fundamental = tones[0][0]
    if fundamental <= 0:
        raise MeasureError("no fundamental")
    return 100.0 * float(np.sqrt(sum(tone[0] ** 2 for tone in tones[1:]))) / fundamental
