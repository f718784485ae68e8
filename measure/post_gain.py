# measure/post_gain.py - figures of the gain bench
"""Midband gain, band flatness and each stage's gain from gain.dat in $SIGNOFF_DIR."""

import math
import os
import sys
from pathlib import Path

from .decks import emit_deck_cpu
from .sine import fit_tones
from .waves import MeasureError, column, emit, read_table, require_operating_point

TONES = [500.0, 30.0, 2000.0]
WINDOW = (0.3, 0.4)
STAGES = [("electrode", "src", "vin"), ("pa", "vin", "v(xch.pa_out)"),
          ("sfcs", "v(xch.pa_out)", "v(xch.cs_out)"), ("bp1", "v(xch.cs_out)", "v(xch.bp1_out)"),
          ("bp2", "v(xch.bp1_out)", "v(xch.bp2_out)"), ("oa", "v(xch.bp2_out)", "v(xch.oa_out)"),
          ("csw", "v(xch.oa_out)", "v(out)")]


def tones_of(table, name):
    return fit_tones(column(table, "time"), column(table, name), TONES, *WINDOW)


def main(folder):
    require_operating_point(folder)
    emit_deck_cpu(folder)
    table = read_table(Path(folder) / "gain.dat")
    source = tones_of(table, "src")
    output = tones_of(table, "v(out)")
    gains = [out[0] / src[0] for out, src in zip(output, source)]
    if min(gains) <= 0:
        raise MeasureError("no output tone")

    midband_db = 20 * math.log10(gains[0])
    emit("gain_db", midband_db)
    emit("flat_30hz_db", 20 * math.log10(gains[1]) - midband_db)
    emit("flat_2khz_db", 20 * math.log10(gains[2]) - midband_db)

    for stage, before, after in STAGES:
        emit(f"{stage}_gain", tones_of(table, after)[0][0] / tones_of(table, before)[0][0])


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", sys.argv[1] if len(sys.argv) > 1 else "."))
    except MeasureError as error:
        sys.exit(f"post_gain: {error}")
