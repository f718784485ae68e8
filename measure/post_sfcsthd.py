# ==============================================================================
# measure/post_sfcsthd.py - THD and gain of the follower and CS stage
# ==============================================================================
import os
import sys
from pathlib import Path

from .decks import emit_deck_cpu
from .sine import amplitude, harmonic_distortion
from .waves import MeasureError, column, emit, read_table, require_operating_point

TONE = 1000.0
WINDOW = (0.002, 0.012)


def main(folder):
    require_operating_point(folder)
    table = read_table(Path(folder) / "sfcsthd.dat")
    time, stage_in, stage_out = column(table, "time"), column(table, "v(in)"), column(table, "v(out)")
    emit("out_peak_v", amplitude(time, stage_out, TONE, *WINDOW))
    emit("g_vv", amplitude(time, stage_out, TONE, *WINDOW) / amplitude(time, stage_in, TONE, *WINDOW))
    emit("thd_pct", harmonic_distortion(time, stage_out, TONE, *WINDOW))
    emit_deck_cpu(folder)


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", sys.argv[1] if len(sys.argv) > 1 else "."))
    except MeasureError as error:
        sys.exit(f"post_sfcsthd: {error}")
