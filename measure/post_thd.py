# measure/post_thd.py - THD of the column signal
"""THD from thd.dat in $SIGNOFF_DIR, 10 periods of 1 kHz after 10 ms."""

import os
import sys
from pathlib import Path

from .decks import emit_deck_cpu
from .sine import harmonic_distortion
from .waves import MeasureError, column, emit, read_table, require_operating_point


def main(folder):
    require_operating_point(folder)
    emit_deck_cpu(folder)
    table = read_table(Path(folder) / "thd.dat")
    emit("thd_pct", harmonic_distortion(column(table, "time"), column(table, "v(out)"),
                                        1000.0, 0.01, 0.02))


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", sys.argv[1] if len(sys.argv) > 1 else "."))
    except MeasureError as error:
        sys.exit(f"post_thd: {error}")
