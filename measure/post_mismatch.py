# measure/post_mismatch.py - gain and lower cut-off of one mismatch sample
"""Reads mismatch_tran.dat and mismatch_ac.dat in $SIGNOFF_DIR."""

import os
import sys
from pathlib import Path

import numpy as np

from .sine import amplitude
from .waves import MeasureError, column, complex_column, emit, read_table, require_operating_point

TONE = 500.0
WINDOW = (0.01, 0.02)
STAGES = [("pa", "vin", "v(xch.pa_out)"), ("sfcs", "v(xch.pa_out)", "v(xch.cs_out)"),
          ("bp1", "v(xch.cs_out)", "v(xch.bp1_out)"), ("bp2", "v(xch.bp1_out)", "v(xch.bp2_out)"),
          ("oa", "v(xch.bp2_out)", "v(xch.oa_out)")]


def lower_cutoff(frequency, response, reference=TONE):
    """Highest frequency below reference where |H| is 3 dB under |H(reference)|."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(response))
    if frequency[0] >= reference or frequency[-1] <= reference:
        raise MeasureError("sweep does not span the reference frequency")
    level = np.interp(np.log10(reference), np.log10(frequency), magnitude) / np.sqrt(2)
    below = np.nonzero((frequency < reference) & (magnitude < level))[0]
    if below.size == 0:
        raise MeasureError("no lower cut-off inside the sweep")
    index = below[-1]
    low, high = magnitude[index], magnitude[index + 1]
    share = (level - low) / (high - low)
    logf = np.log10(frequency[index]) + share * np.log10(frequency[index + 1] / frequency[index])
    return float(10 ** logf)


def figures(folder):
    """Print the sample's gains and lower cut-off from its two tables."""
    folder = Path(folder)
    table = read_table(folder / "mismatch_tran.dat")
    time = column(table, "time")
    source = amplitude(time, column(table, "src"), TONE, *WINDOW)
    if source <= 0:
        raise MeasureError("no source tone")
    emit("gain_vv", amplitude(time, column(table, "v(out)"), TONE, *WINDOW) / source)
    for stage, before, after in STAGES:
        ahead = amplitude(time, column(table, before), TONE, *WINDOW)
        if ahead <= 0:
            raise MeasureError(f"no tone ahead of {stage}")
        emit(f"{stage}_gain", amplitude(time, column(table, after), TONE, *WINDOW) / ahead)

    sweep = read_table(folder / "mismatch_ac.dat")
    emit("f_low_hz", lower_cutoff(column(sweep, "frequency"), complex_column(sweep, "response")))


def main(folder):
    require_operating_point(folder)
    figures(folder)


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", sys.argv[1] if len(sys.argv) > 1 else "."))
    except MeasureError as error:
        sys.exit(f"post_mismatch: {error}")
