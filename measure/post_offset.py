# measure/post_offset.py - gain drop under electrode offset
"""Gain from offset_on.dat against offset_off.dat, both in $SIGNOFF_DIR."""

import os
import sys
from pathlib import Path

from .decks import emit_deck_cpu
from .sine import amplitude
from .waves import MeasureError, column, emit, read_table, require_operating_point

TONE = 500.0
WINDOW = (0.01, 0.02)


def gain(path):
    table = read_table(path)
    time = column(table, "time")
    source = amplitude(time, column(table, "src"), TONE, *WINDOW)
    if source <= 0:
        raise MeasureError(f"{path}: no source tone")
    return amplitude(time, column(table, "v(out)"), TONE, *WINDOW) / source


def main(folder):
    require_operating_point(folder)
    emit_deck_cpu(folder)
    folder = Path(folder)
    with_offset = gain(folder / "offset_on.dat")
    without = gain(folder / "offset_off.dat")
    emit("gain_offset_vv", with_offset)
    emit("gain_zero_vv", without)
    emit("drop_pct", 100.0 * (1.0 - with_offset / without))


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", sys.argv[1] if len(sys.argv) > 1 else "."))
    except MeasureError as error:
        sys.exit(f"post_offset: {error}")
