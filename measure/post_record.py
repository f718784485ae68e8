# measure/post_record.py - gain from the column samples
"""Samples v(out) at the end of this channel's windows in record.dat ($SIGNOFF_DIR)."""

import math
import os
import sys
from pathlib import Path

from .record import sampled_amplitude, window_samples
from .sine import amplitude
from .waves import MeasureError, column, emit, read_table, require_operating_point

FRAME = 50e-6
SLOT = FRAME / 65
GAP, EDGE = 20e-9, 5e-9
WINDOW_END = SLOT - EDGE
FIRST, COUNT = 20, 40
TONE = 1000.0


def main(folder):
    require_operating_point(folder)
    table = read_table(Path(folder) / "record.dat")
    time = column(table, "time")
    instants, samples = window_samples(time, column(table, "v(out)"),
                                       WINDOW_END + FIRST * FRAME, FRAME, COUNT)
    source = amplitude(time, column(table, "src"), TONE, instants[0], instants[0] + 2e-3)
    if source <= 0:
        raise MeasureError("no source tone")
    gain = sampled_amplitude(instants, samples, TONE) / source
    emit("gain_db", 20 * math.log10(gain))
    emit("samples", float(COUNT))


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", sys.argv[1] if len(sys.argv) > 1 else "."))
    except MeasureError as error:
        sys.exit(f"post_record: {error}")
