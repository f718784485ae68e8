# ==============================================================================
# measure/post_panoise.py - integrated input noise of the preamplifier
# ==============================================================================
import os
import sys

from .decks import emit_deck_cpu
from .post_noise import TOTAL, read_parts
from .waves import MeasureError, emit, require_operating_point


def main(folder):
    require_operating_point(folder)
    parts = read_parts(os.path.join(folder, "panoise_total.txt"))
    emit("vn_uv", parts[TOTAL] * 1e6)
    emit_deck_cpu(folder)


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", sys.argv[1] if len(sys.argv) > 1 else "."))
    except MeasureError as error:
        sys.exit(f"post_panoise: {error}")
