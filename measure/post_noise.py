# measure/post_noise.py - noise contributions by block and device
"""Reads noise_parts.txt (ngspice 'print all' of the integrated noise) in $SIGNOFF_DIR."""

import math
import os
import sys
from pathlib import Path

from .decks import emit_deck_cpu
from .waves import MeasureError, emit, require_operating_point
from .worst import largest

BLOCKS = {"pa": "xch.xpa.", "sfcs": "xch.xsf.", "bp1": "xch.xbp1.", "bp2": "xch.xbp2.",
          "oa": "xch.xoa.", "csw": "xch.xsw."}
TOTAL = "inoise_total"


def read_parts(path):
    """{name: volts rms} of every input-referred total in the file."""
    parts = {}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        name, separator, value = line.rpartition(" = ")
        if not separator:
            raise MeasureError(f"{path}:{number}: no ' = ' in {line!r}")
        try:
            parts[name.strip()] = float(value)
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error
    if TOTAL not in parts:
        raise MeasureError(f"{path}: no {TOTAL}")
    return parts


def device_totals(parts):
    """Each device's own total, without its sub-sources, by instance path."""
    names = [name for name in parts if name.startswith(TOTAL + "_")]
    devices = {}
    for name in names:
        is_part = any(name != other and name.startswith(other) and name[len(other)] in "_ "
                      for other in names)
        if not is_part:
            devices[name[len(TOTAL) + 1:]] = parts[name]
    if not devices:
        raise MeasureError("no device contributions")
    return devices


def main(folder):
    require_operating_point(folder)
    emit_deck_cpu(folder)
    parts = read_parts(Path(folder) / "noise_parts.txt")
    devices = device_totals(parts)
    for block, prefix in BLOCKS.items():
        power = sum(value ** 2 for name, value in devices.items() if prefix in name)
        emit(f"{block}_uv", 1e6 * math.sqrt(power))
    for name, value in largest(devices, 5):
        print(f"contributor {name}: {1e6 * value:.3f} uV rms")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", sys.argv[1] if len(sys.argv) > 1 else "."))
    except MeasureError as error:
        sys.exit(f"post_noise: {error}")
