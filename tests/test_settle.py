# tests/test_settle.py - start-up windows and settle-pulse recovery
from pathlib import Path

import numpy as np
import pytest

from measure import post_settle, post_startup, waves
from measure.waves import MeasureError

CASES = Path(__file__).parent / "cases"


# ---- start-up windows ----------------------------------------------------------

def _table(**offsets):
    """A start-up record whose signals settle at 50 us, then sit at the given offsets."""
    time = np.linspace(0, 1e-3, 1001)
    references = {"idd": 130e-6, "pa_cm": 1.15, "cs_out": 2.38, "bp1_out": 2.51, "column": 1.81}
    table = {"time": time}
    for name, reference in references.items():
        settled = reference + offsets.get(name, 0.0)
        table[name] = np.where(time < 50e-6, 0.0, settled)
        table[f"{name}_ref"] = np.full_like(time, reference)
    return table


def test_clipped_stage_reads_as_not_settled():
    times = post_startup.settle_times(waves.read_table(CASES / "startup_clipped.dat"))
    for name in ("cs_out", "column"):
        seconds, started = times[name]
        assert not started and seconds == pytest.approx(1e-3)
    assert post_startup.slowest(times)[1] == pytest.approx(1e-3)


@pytest.mark.parametrize("name, inside, outside", [
    ("cs_out", 0.008, 0.012), ("bp1_out", -0.008, -0.012), ("column", 0.015, -0.025)])
def test_signal_path_windows_are_absolute(name, inside, outside):
    seconds, started = post_startup.settle_times(_table(**{name: inside}))[name]
    assert started and seconds == pytest.approx(50e-6, abs=1e-6)
    assert not post_startup.settle_times(_table(**{name: outside}))[name][1]


def test_band_pass_off_by_a_share_is_not_settled():
    # 60 mV is within 5% of a 2.5 V output, which once passed a clipped Miller stage
    assert not post_startup.settle_times(_table(bp1_out=0.060))["bp1_out"][1]


def test_supply_current_window_is_a_share():
    assert post_startup.settle_times(_table(idd=5e-6))["idd"][1]
    assert not post_startup.settle_times(_table(idd=-8e-6))["idd"][1]


def test_signal_without_a_window_fails():
    table = _table()
    table["stray"] = table["column"]
    table["stray_ref"] = table["column_ref"]
    with pytest.raises(MeasureError):
        post_startup.settle_times(table)


def test_startup_without_every_watched_signal_fails(tmp_path):
    (tmp_path / "run.log").write_text("Note: Dynamic gmin stepping completed\n")
    names = list(_table())
    rows = zip(*_table().values())
    lines = [" " + " ".join(names)] + [" ".join(f"{value:.6e}" for value in row) for row in rows]
    (tmp_path / "startup.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        post_startup.main(tmp_path)


# ---- settle pulse --------------------------------------------------------------

def _pulse(time, rise, fall, high=1.2):
    return np.where((time >= rise) & (time < fall), high, 0.0)


def test_pulse_edges():
    time = np.linspace(0, 1e-3, 10001)
    held = _pulse(time, 0.0, 0.01e-3) + _pulse(time, 0.2e-3, 0.8e-3)
    assert post_settle.last_release(time, held) == pytest.approx(0.8e-3, abs=2e-7)
    rise, fall = post_settle.last_pulse(time, held)
    assert rise == pytest.approx(0.2e-3, abs=2e-7)
    assert fall == pytest.approx(0.8e-3, abs=2e-7)
    rises, falls = post_settle.edges(time, held)
    assert len(rises) == 1 and len(falls) == 2


@pytest.mark.parametrize("logic", ["none", "held", "release_only"])
def test_pulse_edges_refuse_a_record_without_a_pulse(logic):
    time = np.linspace(0, 1e-3, 10001)
    waves_by_case = {"none": np.zeros_like(time),
                     "held": _pulse(time, 0.5e-3, 2e-3),
                     "release_only": _pulse(time, 0.0, 0.1e-3)}
    with pytest.raises(MeasureError):
        post_settle.last_pulse(time, waves_by_case[logic])


def test_release_needs_settle_low_at_the_end():
    time = np.linspace(0, 1e-3, 10001)
    with pytest.raises(MeasureError):
        post_settle.last_release(time, _pulse(time, 0.5e-3, 2e-3))


def _recovering_channel(tau, gain_after=1000.0, stop=20e-3):
    """Probe and output of a channel blind during a pulse, whose gain then comes back
    from zero with time constant tau to gain_after."""
    time = np.linspace(0, stop, 200001)
    step, release = 6e-3, 6.6e-3
    source = 200e-6 * np.sin(2 * np.pi * 500 * time)
    recovery = 1 - np.exp(-np.maximum(time - release, 0.0) / tau)
    gain = np.where(time < step, 1000.0, gain_after * recovery)
    return time, source, 1.8 + gain * source, step, release


def test_recovery_of_a_slow_channel():
    # A 2 ms window from a after release averages 1 - 0.432 exp(-a/tau), which
    # reaches -1 dB (0.891) at a = 1.38 tau, so the next window start on the
    # 0.25 ms grid is 1.5 ms after release.
    time, source, output, step, release = _recovering_channel(1e-3)
    before, seconds, recovered, _, _ = post_settle.recovery(time, source, output, step, release)
    assert before == pytest.approx(1000.0, rel=1e-3)
    assert recovered and seconds == pytest.approx(1.5e-3, abs=1e-6)


def test_recovery_time_doubles_with_a_slower_channel():
    fast = post_settle.recovery(*_recovering_channel(1e-3))[1]
    slow = post_settle.recovery(*_recovering_channel(2e-3))[1]
    assert slow == pytest.approx(2 * fast, rel=0.3)


@pytest.mark.parametrize("gain_after", [800.0, 1250.0])
def test_gain_off_by_more_than_1_db_either_way_never_recovers(gain_after):
    time, source, output, step, release = _recovering_channel(0.2e-3, gain_after)
    _, seconds, recovered, _, _ = post_settle.recovery(time, source, output, step, release)
    assert not recovered and seconds == pytest.approx(time[-1] - release)


def test_gain_within_1_db_recovers_at_release():
    time, source, output, step, release = _recovering_channel(1e-6, 1100.0)
    _, seconds, recovered, _, _ = post_settle.recovery(time, source, output, step, release)
    assert recovered and seconds == pytest.approx(0.0)


def test_recovery_resolves_a_quarter_millisecond():
    # read off the fit for these two channels; 1.25 ms lies off a 0.5 ms grid
    times = [post_settle.recovery(*_recovering_channel(tau))[1] for tau in (0.4e-3, 0.8e-3)]
    assert times == [pytest.approx(0.5e-3, abs=1e-6), pytest.approx(1.25e-3, abs=1e-6)]


def test_recovery_needs_a_record_before_the_step():
    time, source, output, _, release = _recovering_channel(1e-3)
    with pytest.raises(MeasureError):
        post_settle.recovery(time, source, output, 2e-3, release)


def test_step_time_of_an_offset():
    time = np.linspace(0, 10e-3, 10001)
    offset = np.where(time < 6e-3, 0.0, 10e-3)
    assert post_settle.step_time(time, offset) == pytest.approx(6e-3, abs=2e-6)
    with pytest.raises(MeasureError):
        post_settle.step_time(time, np.zeros_like(time))


def _release_table(q_x1=-2e-15, bp1=-1.7e-3, column=-11e-3, oa=0.4e-3):
    time = np.linspace(0, 1e-3, 10001)
    after = time >= 0.61e-3
    clf = 6e-12
    table = {"time": time, "v(settle)": _pulse(time, 0.0, 0.61e-3),
             "v(xch.bp1_out)": 2.5 + bp1 * after, "v(xch.bp2_out)": 2.5 + 0.0 * time,
             "v(out)": 1.8 + column * after,
             "bp1_lf": -0.03 + (q_x1 / clf) * after, "bp2_lf": -0.03 + 0.0 * time,
             "clf1": np.full_like(time, clf), "clf2": np.full_like(time, clf),
             "sf_coupling": 0.5 + 0.0 * time, "bp1_coupling": -0.7 + 0.0 * time,
             "bp2_coupling": -0.8 + 0.0 * time, "oa_coupling": -2.5 + oa * after}
    return table


def test_release_steps_and_charge():
    steps, charges = post_settle.release_steps(_release_table())
    assert steps["bp1_step"] == pytest.approx(-1.7e-3)
    assert steps["column_step"] == pytest.approx(-11e-3)
    assert steps["oa_coupling_step"] == pytest.approx(0.4e-3)
    assert steps["bp2_step"] == pytest.approx(0.0, abs=1e-12)
    assert charges["bp1_charge"] == pytest.approx(-2e-15)
    assert charges["bp2_charge"] == pytest.approx(0.0, abs=1e-20)


def test_release_steps_refuse_a_missing_column():
    table = _release_table()
    del table["clf1"]
    with pytest.raises(MeasureError):
        post_settle.release_steps(table)


def test_release_steps_need_a_record_after_release():
    table = {name: values[:6500] for name, values in _release_table().items()}
    with pytest.raises(MeasureError):
        post_settle.release_steps(table)
