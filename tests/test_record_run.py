# ==============================================================================
# tests/test_record_run.py - record deck and the sequencer's vectors
# ==============================================================================
import subprocess

import pytest

from measure import record_run
from measure.waves import MeasureError


def source(tmp_path, body):
    path = tmp_path / "record.spice"
    path.write_text("* record.spice - test deck\n" + body)
    return path


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------
def test_deck_takes_the_corner_cells(tmp_path):
    path = source(tmp_path, ".include $ROOT/benches/fixture.spice\n.include sequencer.spice\n")
    text = record_run.deck("/corner/header.spice", "/corner/netlist.spice", path)
    lines = text.splitlines()
    assert lines[0] == "* record.spice - test deck"
    assert ".include /corner/header.spice" in lines
    assert ".include /corner/netlist.spice" in lines
    assert "$ROOT" not in text
    assert "benches/fixture.spice" not in text


def test_deck_must_include_the_sources(tmp_path):
    with pytest.raises(MeasureError, match="not included"):
        record_run.deck("h.spice", "n.spice", source(tmp_path, ".include other.spice\n"))


def test_the_product_deck_has_no_event_device():
    text = record_run.deck("h.spice", "n.spice")
    assert ".include sequencer.spice" in text
    assert not [line for line in text.splitlines() if line.startswith("A")]


# ---------------------------------------------------------------------------
# Vectors
# ---------------------------------------------------------------------------
def test_changes_keep_the_last_state_at_each_time():
    steps = record_run.changes("0.000 0001\n0.000 0001\n5384.615 0101\n5384.615 0100\n")
    assert steps == [(0.0, "0001"), (pytest.approx(5.384615e-6), "0100")]


@pytest.mark.parametrize("text", ["", "5.0 0001\n", "0.0 001\n", "0.0 00x1\n", "0.0\n", "zero 0001\n"])
def test_changes_refuse_bad_lines(text):
    with pytest.raises(MeasureError):
        record_run.changes(text)


def test_sources_ramp_each_change():
    lines = record_run.sources([(0.0, "0001"), (5.384615e-6, "0101"), (6.053846e-6, "1001")]).splitlines()
    assert lines[0] == "Vsettleq settle_q 0 pwl(0 {vddl} 6.053846e-06 {vddl} 6.058846e-06 0)"
    assert lines[1] == "Vselq    sel_q    0 pwl(0 0 5.384615e-06 0 5.389615e-06 {vddl} 6.053846e-06 {vddl} 6.058846e-06 0)"
    assert lines[2] == "Vnselq   nsel_q   0 pwl(0 0)"
    assert lines[3] == "Vshortq  short_q  0 pwl(0 {vddl})"


def test_sources_refuse_a_change_inside_a_ramp():
    with pytest.raises(MeasureError, match="twice"):
        record_run.sources([(0.0, "0000"), (1e-6, "0100"), (1.002e-6, "0000")])


def test_sequence_needs_the_compiled_bench(tmp_path, monkeypatch):
    monkeypatch.setattr(record_run, "SEQUENCER", tmp_path / "missing.vvp")
    with pytest.raises(MeasureError, match="no compiled sequencer"):
        record_run.sequence(tmp_path)


def test_sequencer_bench_gives_the_frame(tmp_path):
    """The compiled bench, as make builds it: settle held for the first frame,
    then this channel's window once a frame, 669 ns long."""
    built = tmp_path / "record.vvp"
    root = record_run.ROOT
    subprocess.run(["iverilog", "-g2012", "-o", str(built), "-s", "colseq_record",
                    str(root / "benches" / "colseq_record.sv"), str(root / "rtl" / "colseq.sv")], check=True)
    raw = tmp_path / "raw.txt"
    subprocess.run(["vvp", "-n", str(built), f"+vectors={raw}", "+stop_ns=150000"], check=True,
                   capture_output=True)
    steps = record_run.changes(raw.read_text())
    assert steps[0] == (0.0, "0001")
    rises = [seconds for (seconds, bits), (_, before) in zip(steps[1:], steps) if bits[1] == "1" and before[1] == "0"]
    falls = [seconds for (seconds, bits), (_, before) in zip(steps[1:], steps) if bits[1] == "0" and before[1] == "1"]
    assert len(rises) == 3 and len(falls) == 3
    assert [b - a for a, b in zip(rises, rises[1:])] == [pytest.approx(50e-6)] * 2
    assert [f - r for r, f in zip(rises, falls)] == [pytest.approx(669.231e-9, abs=1e-12)] * 3
    settle_released = [seconds for seconds, bits in steps if bits[0] == "1"]
    assert settle_released and 50e-6 < settle_released[0] < 60e-6
