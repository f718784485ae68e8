# ==============================================================================
# tests/test_record_run.py - record bench deck and its repeated runs
# ==============================================================================
import pytest

from measure import record_run
from measure.waves import MeasureError

STOPPED_LOG = """Doing analysis at TEMP = 27.000000
doAnalyses: TRAN:  Timestep too small; time = 0.00260705, timestep = 2.5e-19: trouble with node "vdd"
tran simulation(s) aborted
"""
CLEAN_LOG = """Doing analysis at TEMP = 27.000000
Total analysis time (seconds) = 180.1
"""


def source(tmp_path, body):
    path = tmp_path / "record.spice"
    path.write_text("* record.spice - test deck\n" + body)
    return path


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------
def test_deck_takes_the_corner_cells_and_the_delay(tmp_path):
    path = source(tmp_path, ".include $ROOT/benches/fixture.spice\n"
                            ".model sequencer d_cosim sim_args=[\"$ROOT/build/x.vvp\"]\n+ delay=1.1u\n")
    text = record_run.deck("/corner/header.spice", "/corner/netlist.spice", "1.2u", path)
    lines = text.splitlines()
    assert lines[0] == "* record.spice - test deck"
    assert ".include /corner/header.spice" in lines
    assert ".include /corner/netlist.spice" in lines
    assert "$ROOT" not in text
    assert "benches/fixture.spice" not in text
    assert "+ delay=1.2u" in lines
    assert "delay=1.1u" not in text


def test_deck_names_the_sequencer_by_its_link(tmp_path):
    path = source(tmp_path, ".model sequencer d_cosim sim_args=[\"$ROOT/build/colseq_cosim.vvp\"]\n"
                            "+ delay=1.1u\n")
    text = record_run.deck("h.spice", "n.spice", "1.1u", path)
    assert 'sim_args=["./colseq_cosim.vvp"]' in text


def test_link_sequencer_needs_the_compiled_file(tmp_path, monkeypatch):
    monkeypatch.setattr(record_run, "SEQUENCER", "$ROOT/build/missing.vvp")
    with pytest.raises(MeasureError, match="no compiled sequencer"):
        record_run.link_sequencer(tmp_path)


def test_link_sequencer_links_into_the_folder(tmp_path, monkeypatch):
    (tmp_path / "build").mkdir()
    (tmp_path / "run").mkdir()
    target = tmp_path / "build" / "built.vvp"
    target.write_text("#! vvp\n")
    monkeypatch.setattr(record_run, "SEQUENCER", str(target))
    record_run.link_sequencer(tmp_path / "run")
    link = tmp_path / "run" / "built.vvp"
    assert link.is_symlink()
    assert link.resolve() == target.resolve()


@pytest.mark.parametrize("body", ["* no delay\n", "+ delay=1.1u\n+ delay=1.1u\n"])
def test_deck_needs_one_delay(tmp_path, body):
    with pytest.raises(MeasureError):
        record_run.deck("h.spice", "n.spice", "1.1u", source(tmp_path, body))


def test_the_product_deck_has_its_delay():
    text = record_run.deck("h.spice", "n.spice", "1.3u")
    assert "delay=1.3u" in text
    assert "colseq_cosim.vvp" in text


# ---------------------------------------------------------------------------
# Repeated runs
# ---------------------------------------------------------------------------
def test_stopped_reads_the_log():
    assert record_run.stopped(STOPPED_LOG)
    assert not record_run.stopped(CLEAN_LOG)


def fake_simulate(log, error=None):
    def simulate(folder, deck, product):
        (folder / "run.log").write_text(log)
        if error:
            raise MeasureError(error)
        (folder / product).write_text("time\n")
    return simulate


@pytest.mark.parametrize("log, error, ends", [
    (CLEAN_LOG, None, True),
    (STOPPED_LOG, None, False),
    (STOPPED_LOG, "run.sp: Error: tran simulation(s) aborted", False),
])
def test_run_tells_a_stopped_run(tmp_path, monkeypatch, log, error, ends):
    monkeypatch.setattr(record_run, "simulate", fake_simulate(log, error))
    assert record_run.run(tmp_path, "* deck\n") is ends


def test_run_refuses_a_sequencer_that_did_not_load(tmp_path, monkeypatch):
    log = "x.vvp: Unable to open input file.\n" \
          "Warning: mismatched XSPICE/co-simulator output counts: 4/0.\n" + CLEAN_LOG
    monkeypatch.setattr(record_run, "simulate", fake_simulate(log))
    with pytest.raises(MeasureError, match="did not load"):
        record_run.run(tmp_path, "* deck\n")


def test_run_passes_other_failures_on(tmp_path, monkeypatch):
    monkeypatch.setattr(record_run, "simulate", fake_simulate(CLEAN_LOG, "run.sp: no record.dat"))
    with pytest.raises(MeasureError):
        record_run.run(tmp_path, "* deck\n")


def test_every_run_stopped_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", "h.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "n.spice")
    monkeypatch.setattr(record_run, "simulate", fake_simulate(STOPPED_LOG))
    sequencer = tmp_path / "build" / "colseq_cosim.vvp"
    sequencer.parent.mkdir()
    sequencer.write_text("#! vvp\n")
    monkeypatch.setattr(record_run, "SEQUENCER", str(sequencer))
    with pytest.raises(MeasureError, match="every run stopped"):
        record_run.main()
    assert {path.name for path in tmp_path.glob("stopped_*.log")} == \
        {f"stopped_{number}.log" for number in range(1, len(record_run.DELAYS) + 1)}
