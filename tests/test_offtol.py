# tests/test_offtol.py - offset tolerance interpolation
import pytest

from measure import post_offtol
from measure.waves import MeasureError


def write(tmp_path, rows, header="offset_v gain_vv"):
    path = tmp_path / "offtol.txt"
    path.write_text("\n".join([header] + [f"{offset} {gain}" for offset, gain in rows]) + "\n")
    return path


def test_crossing_is_interpolated(tmp_path):
    # drop of 2% at 10 mV and 8% at 20 mV: 5% lies exactly half way
    rows = [(0, 1000), (0.01, 980), (0.02, 920), (-0.01, 990), (-0.02, 900)]
    gains = post_offtol.read_gains(write(tmp_path, rows))
    assert post_offtol.tolerance(gains, 1) == pytest.approx(0.015)
    # 1% at -10 mV and 10% at -20 mV: 5% at -14.44 mV
    assert post_offtol.tolerance(gains, -1) == pytest.approx(-0.01 - 0.01 * 4 / 9)


def test_grid_order_does_not_matter(tmp_path):
    rows = [(0.02, 920), (-0.02, 900), (0, 1000), (0.01, 980), (-0.01, 990)]
    gains = post_offtol.read_gains(write(tmp_path, rows))
    assert post_offtol.tolerance(gains, 1) == pytest.approx(0.015)


def test_gain_rise_is_no_drop(tmp_path):
    rows = [(0, 1000), (0.01, 1010), (0.02, 1020), (-0.01, 1000)]
    gains = post_offtol.read_gains(write(tmp_path, rows))
    assert post_offtol.tolerance(gains, 1) is None


@pytest.mark.parametrize("rows, header", [
    ([(0.01, 980)], "offset_v gain_vv"),
    ([(0, 1000), (0.01, "nan")], "offset_v gain_vv"),
    ([(0, 1000), (0.01, -3)], "offset_v gain_vv"),
    ([(0, 1000)], "offset gain"),
])
def test_bad_input_fails(tmp_path, rows, header):
    with pytest.raises(MeasureError):
        post_offtol.read_gains(write(tmp_path, rows, header))


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "offtol.txt"
    path.write_text("offset_v gain_vv\n0 1000\n0.01 98o\n")
    with pytest.raises(MeasureError):
        post_offtol.read_gains(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        post_offtol.read_gains(tmp_path / "none.txt")
