# measure/post_bpswing.py - THD of one band-pass stage at full swing
"""THD and output amplitude from bpswing.dat in $SIGNOFF_DIR, ten periods after 2 ms."""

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
    emit_deck_cpu(folder)
    table = read_table(Path(folder) / "bpswing.dat")
    time, output = column(table, "time"), column(table, "v(out)")
    emit("out_peak_v", amplitude(time, output, TONE, *WINDOW))
    emit("thd_pct", harmonic_distortion(time, output, TONE, *WINDOW))


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", sys.argv[1] if len(sys.argv) > 1 else "."))
    except MeasureError as error:
        sys.exit(f"post_bpswing: {error}")
