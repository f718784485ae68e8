# tests/test_record.py - known answers for the record bench measurement
import math

import numpy as np
import pytest

from measure import post_record, record
from measure.waves import MeasureError

FRAME, SLOT, HIGH, EDGE = 50e-6, 50e-6 / 65, 100e-9, 5e-9
RELEASE = 0.6e-3


def ramp(time, rise, fall, level=1.2):
    """A logic pulse with EDGE-long linear edges, rising at rise and falling at fall."""
    up = np.clip((time - rise) / EDGE, 0, 1)
    down = np.clip((time - fall) / EDGE, 0, 1)
    return level * (up - down)


def bench_record(stop=3.7e-3, gain=1000.0, phase=0.3):
    """A record as the bench writes it: settle until RELEASE, one window a frame."""
    time = np.arange(0, stop, 2e-9)
    settle = 1.2 - ramp(time, RELEASE, np.inf)
    phase = (time - 5.39e-6) % FRAME
    select = np.where(time > 5e-6, ramp(phase, 0, SLOT - HIGH), 0)
    source = 250e-6 * np.sin(2 * np.pi * 1000 * time + phase)
    column = np.where(select > 0.6, 1.3 + gain * source, 1.8)
    return time, source, column, select, settle


# ---- edges and windows -----------------------------------------------------------

def test_falling_edge_of_a_ramp():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    wave = np.array([1.0, 1.0, 0.0, 0.0])
    assert record.falling_edges(time, wave, 0.25) == pytest.approx([1.75])
    assert record.falling_edges(time, wave[::-1], 0.25).size == 0


def test_windows_follow_the_select_after_the_start():
    time, _, _, select, _ = bench_record()
    ends = record.window_ends(time, select, 1.6e-3, 40, FRAME)
    assert ends.size == 40
    assert ends[0] == pytest.approx(5.39e-6 + 32 * FRAME + SLOT - HIGH + EDGE / 2, abs=1e-9)


def test_a_missing_window_fails():
    time, _, _, select, _ = bench_record()
    select[(time > 2.0e-3) & (time < 2.0e-3 + FRAME)] = 0
    with pytest.raises(MeasureError):
        record.window_ends(time, select, 1.6e-3, 40, FRAME)


def test_too_short_a_record_fails():
    time, _, _, select, _ = bench_record(stop=3.0e-3)
    with pytest.raises(MeasureError):
        record.window_ends(time, select, 1.6e-3, 40, FRAME)


def test_select_that_never_switches_fails():
    time = np.linspace(0, 1e-3, 1001)
    with pytest.raises(MeasureError):
        record.window_ends(time, np.full(time.size, 1.2), 0, 4, FRAME)


def test_settle_release_is_found():
    time, _, _, _, settle = bench_record()
    assert record.release(time, settle) == pytest.approx(RELEASE + EDGE / 2, abs=1e-10)


@pytest.mark.parametrize("falls", [0, 2])
def test_settle_must_fall_exactly_once(falls):
    time = np.linspace(0, 1e-3, 10001)
    settle = np.full(time.size, 1.2)
    if falls == 0:
        settle[0] = 0
    else:
        settle[(time > 0.2e-3) & (time < 0.3e-3)] = 0
        settle[time > 0.6e-3] = 0
    with pytest.raises(MeasureError):
        record.release(time, settle)


def test_samples_outside_the_record_fail():
    time = np.linspace(0, 1e-3, 1001)
    with pytest.raises(MeasureError):
        record.samples_before(time, time, [0.5e-3, 1.2e-3], 10e-9)


# ---- tone ------------------------------------------------------------------------

def test_samples_at_window_ends_recover_the_tone():
    time, source, column, select, _ = bench_record()
    ends = record.window_ends(time, select, 1.6e-3, 40, FRAME)
    instants, samples = record.samples_before(time, column, ends, 10e-9)
    assert np.all(np.interp(instants, time, select) > 1.1)
    assert record.sampled_amplitude(instants, samples, 1000) == pytest.approx(0.25, rel=1e-3)


def test_few_samples_fail():
    instants = np.arange(5) * FRAME
    with pytest.raises(MeasureError):
        record.sampled_amplitude(instants, np.sin(instants), 1000)


# ---- run time --------------------------------------------------------------------

def test_analysis_time_is_read():
    assert record.analysis_seconds("x\nTotal analysis time (seconds) = 212.5\n") == 212.5


@pytest.mark.parametrize("log", ["no statistics\n",
                                 "Total analysis time (seconds) = 1\nTotal analysis time (seconds) = 2\n",
                                 "Total analysis time (seconds) = soon\n"])
def test_missing_or_garbled_analysis_time_fails(log):
    with pytest.raises(MeasureError):
        record.analysis_seconds(log)


# ---- whole measurement -----------------------------------------------------------

def write_run(folder, gain=1000.0, log="Total analysis time (seconds) = 212.5\n"):
    time, source, column, select, settle = bench_record(gain=gain)
    keep = slice(None, None, 5)
    rows = np.column_stack([time, source, column, select, settle])[keep]
    np.savetxt(folder / "record.dat", rows, header="time src v(out) v(sel) v(settle)", comments="")
    (folder / "run.log").write_text(log)


@pytest.mark.parametrize("gain", [1000.0, -500.0])
def test_gain_is_printed(tmp_path, capsys, gain):
    write_run(tmp_path, gain=gain)
    post_record.main(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if " = " in line)
    assert float(printed["gain_db"]) == pytest.approx(20 * math.log10(abs(gain)), abs=0.05)
    assert float(printed["cpu_s"]) == 212.5
    assert float(printed["settle_ms"]) == pytest.approx(0.6, abs=1e-3)


def test_transient_op_fallback_fails(tmp_path):
    write_run(tmp_path, log="Transient op started\nTotal analysis time (seconds) = 1\n")
    with pytest.raises(MeasureError):
        post_record.main(tmp_path)


def test_missing_record_fails(tmp_path):
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 1\n")
    with pytest.raises(MeasureError):
        post_record.main(tmp_path)


def test_garbled_record_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "record.dat").write_text("time src v(out) v(sel) v(settle)\n0 0 0 0 0\n1 x 0 0 0\n")
    with pytest.raises(MeasureError):
        post_record.main(tmp_path)
