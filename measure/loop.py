# measure/loop.py - loop gain from double injection and its phase margin
import numpy as np

from .waves import MeasureError


def loop_gain(v_driver, v_load, i_driver):
    """Loop gain T from a voltage and a current injection at one break point.

    Voltage run: a series source between the driving node and the loaded node gives
    Tv = -v_driver / v_load. Current run: a unit current into the loaded node splits into
    i_driver (into the driving side) and 1 - i_driver (into the load); Ti is their ratio.
    T = (Tv Ti - 1) / (Tv + Ti + 2), exact for a loop that is unilateral at the break.
    """
    v_driver = np.asarray(v_driver, dtype=complex)
    v_load = np.asarray(v_load, dtype=complex)
    i_driver = np.asarray(i_driver, dtype=complex)
    if np.any(v_load == 0) or np.any(i_driver == 1):
        raise MeasureError("degenerate injection data")
    voltage_gain = -v_driver / v_load
    current_gain = i_driver / (1 - i_driver)
    return (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)


def _upper_crossing(frequency, gain):
    """Index and interpolation share of the highest point where |T| falls through 1."""
    magnitude = np.abs(np.asarray(gain, dtype=complex))
    falling = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if falling.size == 0:
        raise MeasureError("the loop gain never falls through unity")
    index = falling[-1]

    # interpolate on log frequency and log magnitude
    low, high = np.log10(magnitude[index]), np.log10(magnitude[index + 1])
    return index, low / (low - high)


def phase_margin(frequency, gain):
    """Phase margin in degrees at the highest frequency where |T| falls through 1."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.size < 3 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency must rise over at least three points")
    index, share = _upper_crossing(frequency, gain)
    phase = np.unwrap(np.angle(gain))
    crossing_phase = phase[index] + share * (phase[index + 1] - phase[index])
    margin = 180.0 + np.degrees(crossing_phase)
    return float((margin + 180.0) % 360.0 - 180.0)


def crossing_frequency(frequency, gain):
    """Frequency of the highest falling unity crossing."""
    frequency = np.asarray(frequency, dtype=float)
    index, share = _upper_crossing(frequency, gain)
    logf = np.log10(frequency[index]) + share * (np.log10(frequency[index + 1]) - np.log10(frequency[index]))
    return float(10 ** logf)
