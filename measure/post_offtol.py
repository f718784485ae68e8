# measure/post_offtol.py - electrode offset tolerance
"""Offsets at which the 500 Hz gain has dropped by 5%, from the offset-tolerance table."""

from pathlib import Path

import numpy as np

from .waves import MeasureError, emit

DROP = 0.05


def read_gains(path):
    """{offset: gain} from the bench's two-column text file."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not lines or lines[0].split() != ["offset_v", "gain_vv"]:
        raise MeasureError(f"{path}: no header line")
    gains = {}
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        try:
            offset, gain = (float(field) for field in fields)
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: unreadable line {line!r}") from error
        if not (np.isfinite(offset) and np.isfinite(gain)) or gain <= 0:
            raise MeasureError(f"{path}:{number}: bad values {line!r}")
        gains[offset] = gain
    if 0.0 not in gains:
        raise MeasureError(f"{path}: no gain at zero offset")
    return gains


def tolerance(gains, sign):
    """Offset of the given sign (+1 or -1) where the drop first reaches DROP.

    Linear interpolation between grid points; None if the grid's last point
    is still inside the band, so the caller reports the grid's end instead.
    """
    reference = gains[0.0]
    offsets = sorted((offset for offset in gains if offset * sign > 0), key=abs)
    if not offsets:
        raise MeasureError("no offsets of that polarity")
    previous_offset, previous_drop = 0.0, 0.0
    for offset in offsets:
        drop = 1 - gains[offset] / reference
        if drop >= DROP:
            share = (DROP - previous_drop) / (drop - previous_drop)
            return previous_offset + share * (offset - previous_offset)
        previous_offset, previous_drop = offset, drop
    return None


def report(path):
    """Print both tolerances and the drops at 10 mV from the bench's table."""
    gains = read_gains(path)
    for name, sign in (("pos", 1), ("neg", -1)):
        found = tolerance(gains, sign)
        if found is None:
            edge = max(abs(offset) for offset in gains if offset * sign > 0)
            emit(f"beyond_{name}_mv", edge * 1e3)
            found = sign * edge
        emit(f"offset_{name}_mv", found * 1e3)
    for offset in (-0.01, 0.01):
        if offset in gains:
            emit(f"drop_{'pos' if offset > 0 else 'neg'}10_pct", 100 * (1 - gains[offset] / gains[0.0]))
