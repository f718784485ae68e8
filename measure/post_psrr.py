# measure/post_psrr.py - input-referred supply rejection and each stage's share
"""Figures of the psrr bench from psrr.dat in $SIGNOFF_DIR."""

import cmath
import math
import os
import sys
from pathlib import Path

from .decks import emit_deck_cpu
from .sine import fit_tones
from .waves import MeasureError, column, emit, read_table, require_operating_point

# each ripple tone on vdd with the signal tone beside it
PAIRS = {"100hz": (100.0, 110.0), "1khz": (1000.0, 1100.0)}
WINDOW = (0.1, 0.2)
NODES = [("pa", "v(xch.pa_out)"), ("sfcs", "v(xch.cs_out)"), ("bp1", "v(xch.bp1_out)"),
         ("bp2", "v(xch.bp2_out)"), ("oa", "v(xch.oa_out)"), ("csw", "v(out)")]


def phasors(table, name):
    """Complex amplitude of every ripple and signal tone on one column."""
    tones = [frequency for pair in PAIRS.values() for frequency in pair]
    fitted = fit_tones(column(table, "time"), column(table, name), tones, *WINDOW)
    return {frequency: cmath.rect(size, phase) for frequency, (size, phase) in zip(tones, fitted)}


def rejection(table):
    """{label: (psrr_db, [(stage, ripple_v, own_db)])} for every ripple tone.

    A stage's own ripple is what its output carries beyond the ripple it passes on from its
    input, taken with the stage's gain at the signal tone beside the ripple. It is referred to
    the electrode by the gain from the source to that stage's output.
    """
    source = phasors(table, "src")
    supply = phasors(table, "v(vdd)")
    nodes = [(stage, phasors(table, name)) for stage, name in NODES]
    result = {}
    for label, (ripple, signal) in PAIRS.items():
        if abs(source[signal]) <= 0 or abs(supply[ripple]) <= 0:
            raise MeasureError(f"no source or supply tone at {label}")
        stages = []
        before_ripple, before_signal = 0j, source[signal]
        for stage, tones in nodes:
            if abs(tones[signal]) <= 0:
                raise MeasureError(f"no signal at the {stage} output")
            own = tones[ripple] - tones[signal] / before_signal * before_ripple
            referred = abs(own) / abs(tones[signal] / source[signal])
            if referred <= 0:
                raise MeasureError(f"no ripple at all at the {stage} output at {label}")
            stages.append((stage, abs(tones[ripple]), 20 * math.log10(abs(supply[ripple]) / referred)))
            before_ripple, before_signal = tones[ripple], tones[signal]
        gain = abs(nodes[-1][1][signal] / source[signal])
        output = abs(nodes[-1][1][ripple])
        if output <= 0:
            raise MeasureError(f"no ripple at the column at {label}")
        result[label] = (20 * math.log10(gain * abs(supply[ripple]) / output), stages)
    return result


def main(folder):
    require_operating_point(folder)
    emit_deck_cpu(folder)
    table = read_table(Path(folder) / "psrr.dat")
    for label, (psrr_db, stages) in rejection(table).items():
        emit(f"psrr_{label}_db", psrr_db)
        for stage, ripple, own_db in stages:
            emit(f"{stage}_ripple_uv_{label}", ripple * 1e6)
            emit(f"{stage}_psrr_db_{label}", own_db)


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", sys.argv[1] if len(sys.argv) > 1 else "."))
    except MeasureError as error:
        sys.exit(f"post_psrr: {error}")
