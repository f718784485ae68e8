# measure/post_op.py - operating-point check for benches without their own post
"""Fails a run in $SIGNOFF_DIR whose operating point fell back to a transient op."""

import os
import sys

from .waves import MeasureError, require_operating_point

if __name__ == "__main__":
    try:
        require_operating_point(os.environ.get("SIGNOFF_DIR", sys.argv[1] if len(sys.argv) > 1 else "."))
    except MeasureError as error:
        sys.exit(f"post_op: {error}")
