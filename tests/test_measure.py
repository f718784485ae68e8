# tests/test_measure.py - known answers for the bench measurements
from pathlib import Path

import numpy as np
import pytest

from measure import loop, settle, sine, waves, worst, post_startup
from measure.waves import MeasureError

CASES = Path(__file__).parent / "cases"


# ---- tables --------------------------------------------------------------------

def test_table_reads_columns():
    table = waves.read_table(CASES / "table_good.dat")
    assert list(table) == ["time", "v(out)", "v(in)"]
    assert waves.column(table, "V(OUT)")[2] == pytest.approx(1.7)


@pytest.mark.parametrize("name", ["table_garbled.dat", "table_short_row.dat",
                                  "table_nan.dat", "missing.dat"])
def test_table_refuses_bad_input(name):
    with pytest.raises(MeasureError):
        waves.read_table(CASES / name)


def test_missing_column_fails():
    table = waves.read_table(CASES / "table_good.dat")
    with pytest.raises(MeasureError):
        waves.column(table, "v(nowhere)")


def test_emit_refuses_nan(capsys):
    waves.emit("gain_db", 60.25)
    assert capsys.readouterr().out == "gain_db = 60.25\n"
    with pytest.raises(MeasureError):
        waves.emit("gain_db", float("nan"))


# ---- tone fits -----------------------------------------------------------------

def test_fit_recovers_three_tones_with_drift():
    time = np.linspace(0, 0.4, 40001)
    signal = (1.2 + 0.05 * time
              + 0.30 * np.sin(2 * np.pi * 500 * time + 0.4)
              + 0.10 * np.sin(2 * np.pi * 30 * time - 1.0)
              + 0.02 * np.sin(2 * np.pi * 2000 * time))
    tones = sine.fit_tones(time, signal, [500, 30, 2000], 0.3, 0.4)
    assert tones[0][0] == pytest.approx(0.30, rel=1e-3)
    assert tones[1][0] == pytest.approx(0.10, rel=1e-3)
    assert tones[2][0] == pytest.approx(0.02, rel=2e-3)
    assert tones[0][1] == pytest.approx(0.4, abs=1e-3)


def test_fit_sees_the_sign_of_a_tone():
    time = np.linspace(0, 0.01, 5001)
    upright = sine.fit_tones(time, np.sin(2 * np.pi * 500 * time), [500], 0, 0.01)[0][1]
    inverted = sine.fit_tones(time, -np.sin(2 * np.pi * 500 * time), [500], 0, 0.01)[0][1]
    assert upright == pytest.approx(0, abs=1e-3)
    assert abs(inverted) == pytest.approx(np.pi, abs=1e-3)


def test_fit_refuses_part_periods_and_outside_windows():
    time = np.linspace(0, 0.01, 1001)
    signal = np.sin(2 * np.pi * 500 * time)
    with pytest.raises(MeasureError):
        sine.fit_tones(time, signal, [500], 0, 0.0051)
    with pytest.raises(MeasureError):
        sine.fit_tones(time, signal, [500], 0.006, 0.012)


def test_thd_of_known_harmonics():
    time = np.linspace(0, 0.02, 20001)
    signal = (np.sin(2 * np.pi * 1000 * time)
              + 0.010 * np.sin(2 * np.pi * 2000 * time)
              - 0.005 * np.cos(2 * np.pi * 3000 * time))
    thd = sine.harmonic_distortion(time, signal, 1000, 0.01, 0.02)
    assert thd == pytest.approx(100 * np.hypot(0.010, 0.005), rel=1e-3)


def test_thd_of_a_pure_tone_is_zero():
    time = np.linspace(0, 0.01, 10001)
    assert sine.harmonic_distortion(time, 0.3 * np.sin(2 * np.pi * 1000 * time),
                                    1000, 0, 0.01) < 1e-4


# ---- settling ------------------------------------------------------------------

def test_settle_of_an_exponential():
    tau = 2e-6
    time = np.linspace(0, 100e-6, 100001)
    rising = np.where(time < 10e-6, 0.0, 1.15 * (1 - np.exp(-(time - 10e-6) / tau)))
    assert settle.settle_time_within(time, rising, 1.15, 0.0575, 10e-6) == pytest.approx(
        tau * np.log(20), rel=2e-3)
    falling = np.where(time < 10e-6, 3.0, 1.15 + 1.85 * np.exp(-(time - 10e-6) / tau))
    assert settle.settle_time_within(time, falling, 1.15, 0.0575, 10e-6) == pytest.approx(
        tau * np.log(1.85 / 0.0575), rel=2e-3)


def test_settle_refuses_a_record_that_ends_outside():
    time = np.linspace(0, 1e-3, 1001)
    with pytest.raises(MeasureError):
        settle.settle_time_within(time, np.full_like(time, 3.0), 1.15, 0.0575, 0)


@pytest.mark.parametrize("order", [("pa_cm", "idd"), ("idd", "pa_cm")])
def test_startup_slowest_in_both_orders(order):
    times = {"pa_cm": (190e-6, True), "idd": (50e-6, True)}
    assert post_startup.slowest({name: times[name] for name in order}) == ("pa_cm", 190e-6)


# ---- loop gain -----------------------------------------------------------------

def injections(true_gain, ratio):
    """Raw probe readings for a loop T = K/(1 + r) with r = Zo/ZL."""
    forward = true_gain * (1 + ratio)
    voltage_gain = forward + ratio
    current_gain = (1 + forward) / ratio
    v_load = -1 / (1 + voltage_gain)
    v_driver = voltage_gain / (1 + voltage_gain)
    i_driver = current_gain / (1 + current_gain)
    return v_driver, v_load, i_driver


def test_loop_gain_from_double_injection():
    frequency = np.logspace(0, 8, 801)
    s = 2j * np.pi * frequency
    true_gain = 1000 / ((1 + s / (2 * np.pi * 100)) * (1 + s / (2 * np.pi * 1e6)))
    ratio = 0.3 * (1 + s / (2 * np.pi * 1e5))
    measured = loop.loop_gain(*injections(true_gain, ratio))
    assert np.allclose(measured, true_gain, rtol=1e-9)


def test_phase_margin_of_two_poles():
    frequency = np.logspace(0, 8, 4001)
    s = 2j * np.pi * frequency
    gain = 1000 / ((1 + s / (2 * np.pi * 100)) * (1 + s / (2 * np.pi * 1e6)))
    unity = 1e5 * np.sqrt(np.sqrt(1 + 4e-4) / 2 + 0.5) * 0.999  # close to 100 kHz
    expected = 180 - 90 - np.degrees(np.arctan(1e5 / 1e6))
    assert loop.phase_margin(frequency, gain) == pytest.approx(expected, abs=0.3)
    assert loop.crossing_frequency(frequency, gain) == pytest.approx(unity, rel=0.01)


def test_phase_margin_takes_the_upper_crossing():
    frequency = np.logspace(-1, 8, 4001)
    s = 2j * np.pi * frequency
    # band-pass loop: rises through unity near 1 Hz, falls through it near 1 MHz
    gain = (300 * (s / (2 * np.pi * 0.01)) / (1 + s / (2 * np.pi * 0.01))
            / (1 + s / (2 * np.pi * 3e3)) / (1 + s / (2 * np.pi * 3e6)))
    margin = loop.phase_margin(frequency, gain)
    crossing = loop.crossing_frequency(frequency, gain)
    assert crossing > 1e5
    exact = 180 + np.degrees(np.angle(
        300 / (1 + 2j * np.pi * crossing / (2 * np.pi * 3e3))
        / (1 + 2j * np.pi * crossing / (2 * np.pi * 3e6))))
    assert margin == pytest.approx(exact, abs=0.5)
    assert 40 < margin < 80


def test_phase_margin_refuses_a_loop_that_never_falls_through_unity():
    frequency = np.logspace(0, 6, 61)
    with pytest.raises(MeasureError):
        loop.phase_margin(frequency, np.full(frequency.size, 0.5 + 0j))


# ---- worst picks ---------------------------------------------------------------

@pytest.mark.parametrize("values", [{"mp1": 0.31, "mn3": 0.12}, {"mn3": 0.12, "mp1": 0.31}])
def test_least_in_both_orders(values):
    assert worst.least(values) == ("mn3", 0.12)


@pytest.mark.parametrize("values", [{"a": 1.0, "b": 3.0, "c": 2.0}, {"c": 2.0, "b": 3.0, "a": 1.0}])
def test_largest_in_both_orders(values):
    assert worst.largest(values, 2) == [("b", 3.0), ("c", 2.0)]


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        worst.least({})


def test_complex_columns_pair_up():
    table = waves.read_table(CASES / "table_complex.dat")
    response = waves.complex_column(table, "response")
    assert response[2] == pytest.approx(0.717246563 - 0.450650917j)


def test_lower_cutoff_of_a_band_pass():
    from measure.post_mismatch import lower_cutoff

    frequency = np.logspace(np.log10(0.5), np.log10(5e3), 161)
    s = 2j * np.pi * frequency
    response = 1000 * (s / (2 * np.pi * 6)) / (1 + s / (2 * np.pi * 6)) / (1 + s / (2 * np.pi * 4e3))
    assert lower_cutoff(frequency, response) == pytest.approx(6.0, rel=0.02)
    with pytest.raises(MeasureError):
        lower_cutoff(frequency[frequency > 20], response[frequency > 20])


def _startup_table(late_fall):
    time = np.linspace(0, 1e-3, 2001)
    idd = 150e-6 * (1 - np.exp(-time / 20e-6))
    common_mode = np.where(time < late_fall, 3.0, 1.15)
    return {"time": time, "idd": idd, "idd_ref": np.full_like(time, 150e-6),
            "pa_cm": common_mode, "pa_cm_ref": np.full_like(time, 1.15)}


def test_startup_takes_the_slowest_signal():
    times = post_startup.settle_times(_startup_table(late_fall=200e-6))
    seconds, settled = times["pa_cm"]
    assert settled and seconds == pytest.approx(200e-6, abs=1e-6)
    assert times["idd"][0] == pytest.approx(20e-6 * np.log(20), rel=0.02)


def test_startup_in_a_wrong_state_is_unstarted():
    table = _startup_table(late_fall=2e-3)
    seconds, settled = post_startup.settle_times(table)["pa_cm"]
    assert not settled and seconds == pytest.approx(1e-3)


def test_startup_without_reference_fails():
    table = _startup_table(late_fall=200e-6)
    del table["pa_cm_ref"]
    with pytest.raises(MeasureError):
        post_startup.settle_times(table)


def test_operating_point_fallback_is_refused(tmp_path):
    (tmp_path / "run.log").write_text("Note: Transient op started\nNote: Transient op finished successfully\n")
    with pytest.raises(MeasureError):
        waves.require_operating_point(tmp_path)


def test_operating_point_found_by_stepping_passes(tmp_path):
    (tmp_path / "run.log").write_text("Note: Starting source stepping\nNote: Source stepping completed\n")
    waves.require_operating_point(tmp_path)


def test_missing_run_log_fails(tmp_path):
    with pytest.raises(MeasureError):
        waves.require_operating_point(tmp_path)


# ---- extracted wiring capacitance ----------------------------------------------

EXTRACTED = ["* bandpass, extracted by Magic",
             ".subckt bandpass in out x y",
             "X0 out x tail tail sg13_hv_nmos w=10u l=10u",
             "Cw0 vss x 4e-14",
             "Cw1 x y 6e-15",
             "C2 out x 2.5fF",
             "Cw3 y vss 1e-14",
             "Cw4 x x 1e-12",
             ".ends bandpass"]


@pytest.mark.parametrize("order", [1, -1])
def test_wirecap_sums_each_input(order):
    from measure.wirecap import net_capacitance
    totals = net_capacitance(EXTRACTED[::order], ["x", "y"])
    assert totals["x"] == pytest.approx(48.5e-15)
    assert totals["y"] == pytest.approx(16e-15)


@pytest.mark.parametrize("order", [1, -1])
def test_wirecap_leaves_out_and_picks_nets(order):
    from measure.wirecap import net_capacitance
    totals = net_capacitance(EXTRACTED[::order], ["x~vss", "x~vss~out", "x:y", "y:x"])
    assert totals["x~vss"] == pytest.approx(8.5e-15)
    assert totals["x~vss~out"] == pytest.approx(6e-15)
    assert totals["x:y"] == pytest.approx(6e-15)
    assert totals["y:x"] == pytest.approx(6e-15)


@pytest.mark.parametrize("lines", [EXTRACTED[:3], EXTRACTED + ["Cw9 x vss 1.5q"], EXTRACTED + ["Cw9 x vss"]])
def test_wirecap_refuses_missing_or_garbled_cards(lines):
    from measure.wirecap import net_capacitance
    with pytest.raises(MeasureError):
        net_capacitance(lines, ["x", "y"])


@pytest.mark.parametrize("query", ["x:", "x~", ":y", "x:y~vss", "out:clamp"])
def test_wirecap_refuses_garbled_or_empty_queries(query):
    from measure.wirecap import net_capacitance
    with pytest.raises(MeasureError):
        net_capacitance(EXTRACTED, [query])


def test_wirecap_command_fails_without_netlist(monkeypatch):
    from measure.wirecap import main
    monkeypatch.setenv("SIGNOFF_NETLIST", "/nonexistent/netlist.spice")
    with pytest.raises(MeasureError):
        main(["cx=x"])
    with pytest.raises(MeasureError):
        main([])
