# ==============================================================================
# tests/test_mismatch.py - mismatch command bench steps and figures
# ==============================================================================
import os
import stat

import numpy as np
import pytest

from measure import decks, mismatch, post_mismatch
from measure.waves import MeasureError

STAGE_GAINS = {"pa": 30.0, "sfcs": 9.5, "bp1": 0.98, "bp2": 0.99, "oa": 4.0}


def write_tables(folder, source=200e-6, sweep_scale=1.0):
    time = np.linspace(0, 0.02, 4001)
    tone = np.sin(2 * np.pi * 500 * time)
    columns = {"src": source * tone, "vin": 0.9 * source * tone}
    level = columns["vin"]
    for (stage, _, after), sign in zip(post_mismatch.STAGES, [-1, 1, -1, 1, 1]):
        level = sign * STAGE_GAINS[stage] * level
        columns[after] = 1.5 + level
    columns["v(out)"] = columns["v(xch.oa_out)"]
    rows = np.column_stack([time] + list(columns.values()))
    np.savetxt(folder / "mismatch_tran.dat", rows, header=" ".join(["time", *columns]),
               comments="")

    frequency = np.logspace(-2, np.log10(5e3), 229)
    s = 2j * np.pi * frequency
    response = sweep_scale * 1000 * (s / (2 * np.pi * 12)) / (1 + s / (2 * np.pi * 12))
    sweep = np.column_stack([frequency, response.real, response.imag])
    np.savetxt(folder / "mismatch_ac.dat", sweep, header="frequency response response",
               comments="")


def printed(text):
    return {name: float(value) for name, _, value in
            (line.partition(" = ") for line in text.splitlines())}


# ---- figures -------------------------------------------------------------------

def test_figures_of_a_known_chain(tmp_path, capsys):
    write_tables(tmp_path)
    post_mismatch.figures(tmp_path)
    values = printed(capsys.readouterr().out)
    chain = 0.9 * np.prod(list(STAGE_GAINS.values()))
    assert values["gain_vv"] == pytest.approx(chain, rel=1e-3)
    for stage, gain in STAGE_GAINS.items():
        assert values[f"{stage}_gain"] == pytest.approx(gain, rel=1e-3)
    assert values["f_low_hz"] == pytest.approx(12, rel=0.02)


@pytest.mark.parametrize("name", ["mismatch_tran.dat", "mismatch_ac.dat"])
def test_missing_table_fails(tmp_path, name):
    write_tables(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(MeasureError):
        post_mismatch.figures(tmp_path)


def test_garbled_table_fails(tmp_path):
    write_tables(tmp_path)
    path = tmp_path / "mismatch_tran.dat"
    path.write_text(path.read_text().replace("e-", "x-", 1))
    with pytest.raises(MeasureError):
        post_mismatch.figures(tmp_path)


def test_silent_source_fails(tmp_path):
    write_tables(tmp_path, source=0.0)
    with pytest.raises(MeasureError):
        post_mismatch.figures(tmp_path)


def test_agreeing_analyses_pass(tmp_path):
    write_tables(tmp_path)
    mismatch.check_agreement(tmp_path)


@pytest.mark.parametrize("scale", [1 / 6, 6.0, 0.97, 1.03])
def test_disagreeing_analyses_fail(tmp_path, scale):
    write_tables(tmp_path, sweep_scale=scale)
    with pytest.raises(MeasureError):
        mismatch.check_agreement(tmp_path)


def test_agreement_needs_a_source_tone(tmp_path):
    write_tables(tmp_path, source=0.0)
    with pytest.raises(MeasureError):
        mismatch.check_agreement(tmp_path)


# ---- decks ---------------------------------------------------------------------

def test_pinned_nodes_get_no_nodeset(tmp_path):
    path = tmp_path / "op.txt"
    inner = [f"xch.xbp1.n{index} = 2.1" for index in range(12)]
    path.write_text("\n".join(["bath_rec = 1.3", "xipre.sense = 0", "xch.cs_out = 1.89",
                               "vset#branch = 0"] + inner))
    lines = decks.nodesets(path, skip=mismatch.PINNED).splitlines()
    assert ".nodeset v(xch.cs_out)=1.89" in lines
    assert not any("bath_rec" in line or "xipre" in line for line in lines)
    assert ".nodeset v(bath_rec)=1.3" in decks.nodesets(path).splitlines()


def test_step_deck_is_filled(tmp_path):
    deck = mismatch.write_step(tmp_path, "held", {"FIXTURE": "* fixture", "OPTIONS": ".options klu",
                                                  "NODESET": "", "CONTROL": "op"})
    text = deck.read_text()
    assert ".options klu" in text and "\nop\n" in text
    with pytest.raises(MeasureError):
        mismatch.write_step(tmp_path, "held", {"FIXTURE": "", "OPTIONS": "", "NODESET": ""})


# ---- runs ----------------------------------------------------------------------

def fake_ngspice(tmp_path, monkeypatch, log, code=0, product="out.dat"):
    tool = tmp_path / "bin" / "ngspice"
    tool.parent.mkdir()
    tool.write_text(f"#!/bin/sh\nprintf '%s\\n' '{log}'\n"
                    + (f"touch {product}\n" if product else "") + f"exit {code}\n")
    tool.chmod(tool.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{tool.parent}{os.pathsep}{os.environ['PATH']}")
    deck = tmp_path / "step.spice"
    deck.write_text("* step\n.end\n")
    return deck


def test_clean_run_passes(tmp_path, monkeypatch):
    deck = fake_ngspice(tmp_path, monkeypatch, "No. of Data Rows : 1")
    decks.simulate(tmp_path, deck, "out.dat")


@pytest.mark.parametrize("log, code, product", [
    ("Note: Transient op started", 0, "out.dat"),
    ("Error: no such vector src", 0, "out.dat"),
    ("No. of Data Rows : 1", 1, "out.dat"),
    ("No. of Data Rows : 1", 0, None),
])
def test_failed_run_is_refused(tmp_path, monkeypatch, log, code, product):
    deck = fake_ngspice(tmp_path, monkeypatch, log, code, product)
    with pytest.raises(MeasureError):
        decks.simulate(tmp_path, deck, "out.dat")


def test_incomplete_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", "/nonexistent")
    with pytest.raises(MeasureError):
        mismatch.main()
