# ==============================================================================
# tests/test_model_records.py - recovery reading of the model records
# ==============================================================================
import numpy as np
import pytest

from model import records
from measure.waves import MeasureError


def test_windowed_gain_of_a_known_tone():
    time_axis = np.linspace(0, 0.05, 5001)
    source = 200e-6 * np.sin(2 * np.pi * 500 * time_axis)
    ends, gains = records.windowed_gain(time_axis, source, 1000 * source, 0.0, 0.05)
    assert np.allclose(gains, 60.0, atol=1e-6)
    assert ends[1] - ends[0] == pytest.approx(2e-3)


def test_recovery_after_the_last_miss():
    ends = np.arange(1, 11) * 0.1
    gains = np.array([60, 60, 40, 61.5, 59.5, 58.9, 59.2, 60, 60, 60.0])
    # windows at 0.6 s miss by 1.1 dB, so the gain is back from 0.7 s on
    assert records.recovery_time(ends, gains, 60.0, 0.25) == pytest.approx(0.45)


def test_recovery_that_never_comes():
    ends = np.arange(1, 6) * 0.1
    assert records.recovery_time(ends, np.array([60, 50, 55, 57, 58.5]), 60.0, 0.15) is None
    with pytest.raises(MeasureError):
        records.recovery_time(ends, np.full(5, 60.0), 60.0, 1.0)


def test_spike_shape_and_noise_level():
    shape = records.spike_shape(np.arange(-1e-3, 2e-3, 5e-6))
    assert np.ptp(shape) == pytest.approx(1.0)
    assert shape.min() < -0.5
    generator = np.random.default_rng(1)
    noise = records.input_noise(2 ** 18, 20e-6, 1e-15, 0.0, generator)
    assert records.band_rms(noise, 20e-6) == pytest.approx(np.sqrt(1e-15 * 1970), rel=0.05)
