# ==============================================================================
# tests/test_model_fit.py - channel model fits on known answers
# ==============================================================================
import math

import numpy as np
import pytest

from measure import decks
from measure.waves import MeasureError
from model import fit

FREQUENCY = np.logspace(-4, 5, 181)


# ------------------------------------------------------------------------------
# Stage responses
# ------------------------------------------------------------------------------
def test_bandpass_poles_and_gain():
    truth = {"gain": 0.98, "f_low": 7.0, "f_high": 9000.0}
    found = fit.fit_stage("bandpass", FREQUENCY, fit.response("bandpass", truth, FREQUENCY))
    for name, value in truth.items():
        assert found[name] == pytest.approx(value, rel=1e-3)


def test_coupling_pole_under_a_shared_path():
    # a flat second path 1e-4 below the peak hides the slope under 2 mHz
    truth = {"gain": 0.96, "f_couple": 0.016}
    measured = fit.response("coupling", truth, FREQUENCY) + 1e-4
    found = fit.fit_stage("coupling", FREQUENCY, measured)
    assert found["f_couple"] == pytest.approx(0.016, rel=0.02)
    assert found["gain"] == pytest.approx(0.96, rel=1e-3)


def test_amplifier_ignores_the_low_end():
    truth = {"gain": 30.0, "f_high": 65e3}
    measured = fit.response("amplifier", truth, FREQUENCY)
    measured[FREQUENCY < 0.1] *= 3
    found = fit.fit_stage("amplifier", FREQUENCY, measured)
    assert found["gain"] == pytest.approx(30.0, rel=1e-3)
    assert found["f_high"] == pytest.approx(65e3, rel=1e-2)


def test_stage_of_the_wrong_kind_fails():
    measured = fit.response("bandpass", {"gain": 1, "f_low": 7, "f_high": 9e3}, FREQUENCY)
    with pytest.raises(MeasureError):
        fit.fit_stage("amplifier", FREQUENCY, measured)


@pytest.mark.parametrize("garble", ["nan", "short", "zero", "kind"])
def test_garbled_stage_fails(garble):
    measured = fit.response("amplifier", {"gain": 30.0, "f_high": 65e3}, FREQUENCY)
    frequency, kind = FREQUENCY, "amplifier"
    if garble == "nan":
        measured[40] = np.nan
    elif garble == "short":
        frequency, measured = frequency[:5], measured[:5]
    elif garble == "zero":
        measured = measured * 0
    else:
        kind = "follower"
    with pytest.raises(MeasureError):
        fit.fit_stage(kind, frequency, measured)


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------
def test_noise_terms():
    frequency = np.logspace(math.log10(30), math.log10(2000), 40)
    density = np.sqrt(5e-16 + 1.2e-12 / frequency)
    found = fit.fit_noise(frequency, density)
    assert found["white"] == pytest.approx(5e-16, rel=1e-3)
    assert found["flicker"] == pytest.approx(1.2e-12, rel=1e-3)
    assert fit.band_noise(found["white"], found["flicker"]) == pytest.approx(
        math.sqrt(5e-16 * 1970 + 1.2e-12 * math.log(2000 / 30)), rel=1e-3)


@pytest.mark.parametrize("bad", [-1e-8, 0.0, np.inf])
def test_bad_noise_fails(bad):
    frequency = np.logspace(1.5, 3.3, 10)
    density = np.full(10, 3e-8)
    density[3] = bad
    with pytest.raises(MeasureError):
        fit.fit_noise(frequency, density)


# ------------------------------------------------------------------------------
# Compression
# ------------------------------------------------------------------------------
TRUTH = {"vc_mid": 0.001, "vc2": 0.11, "vck": 0.021, "n_comp": 12.0}


def swept(truth=TRUTH):
    offset = np.linspace(-0.03, 0.03, 121)
    dense = np.linspace(-0.03, 0.03, 12001)
    slope = 30 * fit.compression(truth, dense)
    output = np.interp(offset, dense, np.cumsum(slope) * (dense[1] - dense[0]))
    return offset, output


def test_compression_drop_at_ten_millivolts():
    found = fit.fit_compression(*swept())
    for offset in (-0.01, 0.01, 0.015):
        expected = 1 - fit.compression(TRUTH, offset) / fit.compression(TRUTH, TRUTH["vc_mid"])
        got = 1 - fit.compression(found, offset) / fit.compression(found, found["vc_mid"])
        assert got == pytest.approx(expected, rel=0.05)
    assert found["gain"] == pytest.approx(30, rel=1e-3)


@pytest.mark.parametrize("middle", [0.002, -0.002])
def test_drop_points_follow_the_centre(middle):
    values = dict(TRUTH, vc_mid=middle)
    positive = fit.offset_at_drop(values, 0.05, +1)
    negative = fit.offset_at_drop(values, 0.05, -1)
    assert positive > 0 > negative
    assert positive + negative == pytest.approx(2 * middle, abs=1e-6)


def test_falling_output_gives_the_same_law():
    offset, output = swept()
    rising = fit.fit_compression(offset, output)
    falling = fit.fit_compression(offset, -output)
    assert falling["vck"] == pytest.approx(rising["vck"], rel=1e-6)


@pytest.mark.parametrize("garble", ["order", "narrow", "nan"])
def test_garbled_sweep_fails(garble):
    offset, output = swept()
    if garble == "order":
        offset = offset[::-1]
    elif garble == "narrow":
        keep = np.abs(offset) < 0.008
        offset, output = offset[keep], output[keep]
    else:
        output[7] = np.nan
    with pytest.raises(MeasureError):
        fit.fit_compression(offset, output)


# ------------------------------------------------------------------------------
# Input, levels and swings
# ------------------------------------------------------------------------------
def test_input_capacitance():
    frequency = np.logspace(0, 4, 41)
    current = -2j * np.pi * frequency * 5.4e-12
    assert fit.input_capacitance(frequency, current) == pytest.approx(5.4e-12, rel=1e-3)
    with pytest.raises(MeasureError):
        fit.input_capacitance(frequency, np.full(41, 1e-6 + 0j))


@pytest.mark.parametrize("levels", [[2.5, 2.2], [2.2, 2.5]])
def test_shared_headroom_takes_the_least_either_order(levels):
    up, down = fit.shared_headroom(levels, 3.3)
    assert up == pytest.approx(3.3 - 0.3 - 2.5)
    assert down == pytest.approx(2.2 - 0.3)


def test_rest_level_at_a_rail_fails():
    with pytest.raises(MeasureError):
        fit.headroom(3.1, 3.3)


def test_levels_and_starting_point(tmp_path):
    path = tmp_path / "op.txt"
    nodes = {"xch.cs_out": 1.89, "xch.bp1_out": 2.51, "xch.bp2_out": 2.50,
             "xch.oa_out": 1.9, "out": 1.81}
    inner = [f"xch.xpa.n{index} = 1.0" for index in range(12)]
    path.write_text("\n".join([f"{name} = {value}" for name, value in nodes.items()] + inner
                              + ["n.xch.xbp1.x0.nsg13_hv_pmos#bi = 3.3", "vsig#branch = 0"]))
    levels, _ = fit.read_levels(path)
    assert levels["bp1"] == 2.51 and levels["out"] == 1.81
    lines = decks.nodesets(path).splitlines()
    assert ".nodeset v(xch.cs_out)=1.89" in lines
    assert not any("#" in line for line in lines)


@pytest.mark.parametrize("text", ["xch.cs_out = 1.89\n", "xch.cs_out = high\n"])
def test_missing_or_garbled_levels_fail(tmp_path, text):
    path = tmp_path / "op.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        fit.read_levels(path)
    with pytest.raises(MeasureError):
        fit.read_levels(tmp_path / "absent.txt")


def test_integrated_noise_of_a_flat_density():
    frequency = np.logspace(math.log10(30), math.log10(2000), 61)
    assert fit.integrated_noise(frequency, np.full(61, 20e-9)) == pytest.approx(
        20e-9 * math.sqrt(1970), rel=1e-6)
    with pytest.raises(MeasureError):
        fit.integrated_noise(frequency[frequency < 1000], np.full(61, 20e-9)[frequency < 1000])
