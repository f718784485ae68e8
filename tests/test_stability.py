# ==============================================================================
# tests/test_stability.py - common-mode loop breaks by net
# ==============================================================================
import pytest

from measure import stability
from measure.waves import MeasureError

CELLS = """.subckt preamp inp inn out vdd vss ipre short
X12 stp cmdrive dp vss sg13_hv_nmos w=2e-05 l=10u ng=2
X13 out cmdrive stn vss sg13_hv_nmos w=2e-05 l=10u ng=2
X14 cmdrive cml scmo vss sg13_hv_nmos w=1e-05 l=10u ng=1
XRz cmdrive cz vss rhigh w=1u l=201.7u b=0
.ends
.subckt outamp in out clamp vdd vss iout
XMNed ediode ediode rned vss sg13_hv_nmos w=16u l=4u ng=2
XMNsa draina ediode rna vss sg13_hv_nmos w=48u l=4u ng=6
XMNsb drainb ediode rnb vss sg13_hv_nmos w=48u l=4u ng=6
.ends outamp
"""


def test_steered_sinks_move_to_their_own_gate_net():
    lines = stability.break_loops(CELLS).splitlines()
    assert "X12 stp cmtrim dp vss sg13_hv_nmos w=2e-05 l=10u ng=2" in lines
    assert "X13 out cmtrim stn vss sg13_hv_nmos w=2e-05 l=10u ng=2" in lines
    assert "XMNsa draina edtrim rna vss sg13_hv_nmos w=48u l=4u ng=6" in lines
    assert "X14 cmdrive cml scmo vss sg13_hv_nmos w=1e-05 l=10u ng=1" in lines
    assert "XMNed ediode ediode rned vss sg13_hv_nmos w=16u l=4u ng=2" in lines


def test_each_block_gets_its_probe_inside():
    lines = stability.break_loops(CELLS).splitlines()
    assert lines[lines.index("Vcmbreak cmdrive cmtrim 0") + 1] == ".ends"
    assert lines[lines.index("Vedbreak ediode edtrim 0") + 1] == ".ends outamp"


def test_a_block_without_its_sinks_fails():
    with pytest.raises(MeasureError, match="preamp"):
        stability.break_loops(CELLS.replace("cmdrive dp", "cmdrive dq").replace("out cmdrive", "o2 cmdrive"))
