# measure/post_record.py - gain from the column samples
"""Samples v(out) at the end of this channel's windows in record.dat ($SIGNOFF_DIR)."""

import math
import os
import sys
from pathlib import Path

from .record import analysis_seconds, release, sampled_amplitude, samples_before, window_ends
from .sine import amplitude
from .waves import MeasureError, column, emit, read_table, require_operating_point

FRAME = 50e-6
RECOVERY = 1e-3
BEFORE = 10e-9
COUNT = 40
TONE = 1000.0


def main(folder):
    require_operating_point(folder)
    try:
        log = (Path(folder) / "run.log").read_text()
    except OSError as error:
        raise MeasureError(f"cannot read the run's log: {error}") from error
    table = read_table(Path(folder) / "record.dat")
    time = column(table, "time")

    # windows from the sequencer's own select, once the channel has recovered from settle
    released = release(time, column(table, "v(settle)"))
    ends = window_ends(time, column(table, "v(sel)"), released + RECOVERY, COUNT, FRAME)
    instants, samples = samples_before(time, column(table, "v(out)"), ends, BEFORE)

    source = amplitude(time, column(table, "src"), TONE, instants[0], instants[0] + 2e-3)
    if source <= 0:
        raise MeasureError("no source tone")
    gain = sampled_amplitude(instants, samples, TONE) / source
    emit("gain_db", 20 * math.log10(gain))
    emit("samples", float(COUNT))
    emit("settle_ms", released * 1e3)
    emit("cpu_s", analysis_seconds(log))


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", sys.argv[1] if len(sys.argv) > 1 else "."))
    except MeasureError as error:
        sys.exit(f"post_record: {error}")
