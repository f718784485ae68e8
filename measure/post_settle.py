# measure/post_settle.py - offset-step recovery and the steps left at release
"""Figures of the settle bench from settle_release.dat and settle_step.dat in $SIGNOFF_DIR."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from .decks import emit_deck_cpu
from .sine import amplitude
from .waves import MeasureError, column, emit, read_table, require_operating_point

TONE = 500.0
PERIOD = 1 / TONE
WINDOW = PERIOD
HOP = 0.25e-3
TOLERANCE_DB = 1.0
BEFORE_RELEASE = 1e-6
AFTER_INJECTION = 5e-6
AFTER_STAGES = 100e-6


def edges(time, logic):
    """(rises, falls) of a logic waveform, at half its high level.

    The record may start high, as settle is held through the operating point, but must
    end low.
    """
    time = np.asarray(time, dtype=float)
    logic = np.asarray(logic, dtype=float)
    if logic.max() <= 0:
        raise MeasureError("settle is never asserted in the record")
    high = logic > 0.5 * logic.max()
    if high[-1]:
        raise MeasureError("settle is still asserted at the end of the record")
    changes = np.nonzero(np.diff(high.astype(int)))[0]
    rises = [float(time[index + 1]) for index in changes if not high[index]]
    falls = [float(time[index + 1]) for index in changes if high[index]]
    return rises, falls


def last_release(time, logic):
    """Instant of the last release of settle."""
    _, falls = edges(time, logic)
    return falls[-1]


def last_pulse(time, logic):
    """(rise, fall) of the last whole settle pulse in the record."""
    rises, falls = edges(time, logic)
    if not rises or rises[-1] > falls[-1]:
        raise MeasureError("no whole settle pulse in the record")
    return rises[-1], falls[-1]


def step_time(time, offset):
    """Instant at which the electrode offset passes half its final value."""
    offset = np.asarray(offset, dtype=float)
    final = offset[-1]
    if abs(final) <= 0:
        raise MeasureError("no electrode-offset step")
    after = np.nonzero(np.abs(offset) > 0.5 * abs(final))[0]
    return float(np.asarray(time)[after[0]])


def gain(time, source, output, start, stop):
    tone = amplitude(time, source, TONE, start, stop)
    if tone <= 0:
        raise MeasureError("no probe tone at the source")
    return amplitude(time, output, TONE, start, stop) / tone


def recovery(time, source, output, step, release):
    """(gain before the step, recovery in s after release, recovered, window starts, gains).

    Each gain is fitted over one window of whole periods, and the windows start every
    0.25 ms from release on. The channel counts as recovered from the start of the first
    window from which every later window is within 1 dB of the gain before the step, so
    the figure resolves 0.25 ms. A channel still outside in the last window has not
    recovered, and its time is the whole record after release.
    """
    time = np.asarray(time, dtype=float)
    start = step - 2 * WINDOW
    if start < time[0]:
        raise MeasureError("the record holds too little before the step")
    before = gain(time, source, output, start, step)
    starts = release + np.arange(0.0, time[-1] - release - WINDOW + 1e-9, HOP)
    if starts.size < 2:
        raise MeasureError("the record holds too little after release")
    change = np.array([20 * math.log10(gain(time, source, output, begin, begin + WINDOW) / before)
                       for begin in starts])
    outside = np.abs(change) > TOLERANCE_DB
    if outside[-1]:
        return before, float(time[-1] - release), False, starts, change
    late = np.nonzero(outside)[0]
    recovered_at = starts[0] if late.size == 0 else starts[late[-1] + 1]
    return before, float(recovered_at - release), True, starts, change


def release_steps(table):
    """Steps at release, in volts, and the charge on each Miller input, in coulombs."""
    time = column(table, "time")
    fall = last_release(time, column(table, "v(settle)"))
    if fall + AFTER_STAGES > time[-1]:
        raise MeasureError("the record ends too soon after release")

    def step(name, after):
        signal = column(table, name)
        return float(np.interp(fall + after, time, signal) - np.interp(fall - BEFORE_RELEASE, time, signal))

    steps = {
        "bp1_step": step("v(xch.bp1_out)", AFTER_STAGES),
        "bp2_step": step("v(xch.bp2_out)", AFTER_STAGES),
        "column_step": step("v(out)", AFTER_STAGES),
        "sf_coupling_step": step("sf_coupling", AFTER_INJECTION),
        "bp1_coupling_step": step("bp1_coupling", AFTER_INJECTION),
        "bp2_coupling_step": step("bp2_coupling", AFTER_INJECTION),
        "oa_coupling_step": step("oa_coupling", AFTER_INJECTION),
    }
    charges = {
        "bp1_charge": step("bp1_lf", AFTER_INJECTION) * float(column(table, "clf1")[0]),
        "bp2_charge": step("bp2_lf", AFTER_INJECTION) * float(column(table, "clf2")[0]),
    }
    return steps, charges


def main(folder):
    require_operating_point(folder)
    emit_deck_cpu(folder)
    folder = Path(folder)

    steps, charges = release_steps(read_table(folder / "settle_release.dat"))
    for name, volts in steps.items():
        emit(f"{name}_mv", volts * 1e3)
    for name, coulombs in charges.items():
        emit(f"{name}_fc", coulombs * 1e15)

    table = read_table(folder / "settle_step.dat")
    time = column(table, "time")
    rise, release = last_pulse(time, column(table, "v(settle)"))
    step = step_time(time, column(table, "offset"))
    if step >= rise:
        raise MeasureError("the settle pulse starts before the offset step")
    before, seconds, recovered, starts, change = recovery(
        time, column(table, "src"), column(table, "v(out)"), step, release)
    for stage in ("bp1", "bp2"):
        output = column(table, f"v(xch.{stage}_out)")
        residual = np.interp(release - BEFORE_RELEASE, time, output) - output[0]
        emit(f"{stage}_residual_mv", float(residual) * 1e3)
    emit("gain_before_db", 20 * math.log10(before))
    emit("change_10ms_db", float(np.interp(release + 10e-3, starts, change)))
    emit("recovered", 1.0 if recovered else 0.0)
    emit("recovery_ms", seconds * 1e3)


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", sys.argv[1] if len(sys.argv) > 1 else "."))
    except MeasureError as error:
        sys.exit(f"post_settle: {error}")
