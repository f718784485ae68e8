# measure/post_op.py - operating-point check for benches without their own post
"""Fails a run in $SIGNOFF_DIR whose operating point fell back to a transient op, and prints its CPU time."""

import os
import sys

from .decks import emit_deck_cpu
from .waves import MeasureError, require_operating_point

if __name__ == "__main__":
    try:
        folder = os.environ.get("SIGNOFF_DIR", sys.argv[1] if len(sys.argv) > 1 else ".")
        require_operating_point(folder)
        emit_deck_cpu(folder)
    except MeasureError as error:
        sys.exit(f"post_op: {error}")
