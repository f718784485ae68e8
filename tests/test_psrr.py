# tests/test_psrr.py - known answers for the supply-rejection measurement
import math

import numpy as np
import pytest

from measure import post_psrr
from measure.waves import MeasureError

TIME = np.linspace(0, 0.2, 80001)
SIGNAL = {110.0: 200e-6, 1100.0: 200e-6}
RIPPLE = {100.0: 10e-3, 1000.0: 10e-3}
GAINS = {"pa": 30.0, "sfcs": 9.5, "bp1": 0.8, "bp2": 0.8, "oa": 5.9, "csw": 1.0}


def tone(frequency, size, phase=0.0):
    return size * np.sin(2 * np.pi * frequency * TIME + phase)


def channel(own):
    """Columns of a channel whose stages add the ripple (volts at their outputs) in own."""
    table = {"time": TIME, "src": sum(tone(f, a) for f, a in SIGNAL.items()),
             "v(vdd)": 3.3 + sum(tone(f, a, 0.3) for f, a in RIPPLE.items())}
    gain, ripple = 1.0, {f: 0.0 for f in RIPPLE}
    for (stage, name), stage_gain in zip(post_psrr.NODES, GAINS.values()):
        gain *= stage_gain
        ripple = {f: ripple[f] * stage_gain + own.get(stage, {}).get(f, 1e-12) for f in RIPPLE}
        table[name] = (1.0 + gain * sum(tone(f, a) for f, a in SIGNAL.items())
                       + sum(tone(f, ripple[f], 0.3) for f in RIPPLE))
    return table, gain


def test_rejection_of_one_noisy_stage():
    # 1 mV of its own at the CS output at 100 Hz is 10 mV / (30 * 9.5 / 1 mV) referred
    own = {"sfcs": {100.0: 1e-3, 1000.0: 1e-4}}
    table, gain = channel(own)
    result = post_psrr.rejection(table)
    expected_100 = 20 * math.log10(10e-3 * 30 * 9.5 / 1e-3)
    assert result["100hz"][0] == pytest.approx(expected_100, abs=0.01)
    assert result["1khz"][0] == pytest.approx(expected_100 + 20, abs=0.01)
    shares = {stage: own_db for stage, _, own_db in result["100hz"][1]}
    assert shares["sfcs"] == pytest.approx(expected_100, abs=0.01)
    assert shares["bp2"] > expected_100 + 80


def test_ripple_passed_on_is_not_counted_twice():
    # the PA's own ripple, amplified by the later stages, is the PA's share alone
    table, _ = channel({"pa": {100.0: 3e-5, 1000.0: 3e-5}})
    result = post_psrr.rejection(table)
    shares = {stage: own_db for stage, _, own_db in result["100hz"][1]}
    assert shares["pa"] == pytest.approx(20 * math.log10(10e-3 * 30 / 3e-5), abs=0.01)
    assert result["100hz"][0] == pytest.approx(shares["pa"], abs=0.01)
    assert shares["sfcs"] > 120


def test_ripple_of_opposite_sign_in_two_stages_cancels():
    # the BP1 ripple undoes what the CS passes on, so the column is quieter than either stage
    table, _ = channel({"sfcs": {100.0: 1e-3, 1000.0: 1e-3}, "bp1": {100.0: -0.79e-3, 1000.0: -0.79e-3}})
    result = post_psrr.rejection(table)
    shares = {stage: own_db for stage, _, own_db in result["100hz"][1]}
    assert result["100hz"][0] > shares["sfcs"] + 30
    assert shares["bp1"] == pytest.approx(20 * math.log10(10e-3 * 30 * 9.5 * 0.8 / 0.79e-3), abs=0.01)


def test_missing_supply_column_fails():
    table, _ = channel({"sfcs": {100.0: 1e-3, 1000.0: 1e-3}})
    del table["v(vdd)"]
    with pytest.raises(MeasureError):
        post_psrr.rejection(table)


def test_a_run_without_signal_fails():
    table, _ = channel({"sfcs": {100.0: 1e-3, 1000.0: 1e-3}})
    table["src"] = np.zeros_like(TIME)
    with pytest.raises(MeasureError):
        post_psrr.rejection(table)


def test_a_short_record_fails():
    table, _ = channel({"sfcs": {100.0: 1e-3, 1000.0: 1e-3}})
    short = {name: values[TIME < 0.15] for name, values in table.items()}
    with pytest.raises(MeasureError):
        post_psrr.rejection(short)


def test_transient_operating_point_is_refused(tmp_path):
    (tmp_path / "run.log").write_text("Note: Transient op started\n")
    with pytest.raises(MeasureError):
        post_psrr.main(tmp_path)
