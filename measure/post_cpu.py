# ==============================================================================
# measure/post_cpu.py - a plain deck's post, then its CPU time
# ==============================================================================
"""The named post module, or the operating-point check, on $SIGNOFF_DIR, then cpu_s."""

import importlib
import os
import sys

from .decks import emit_deck_cpu
from .waves import MeasureError, require_operating_point


def main(folder, post=None):
    if post:
        importlib.import_module(f"measure.{post}").main(folder)
    else:
        require_operating_point(folder)
    emit_deck_cpu(folder)


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."), sys.argv[1] if len(sys.argv) > 1 else None)
    except MeasureError as error:
        sys.exit(f"post_cpu: {error}")
