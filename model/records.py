# ==============================================================================
# model/records.py - long records on the fitted channel model
# ==============================================================================
import math
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from measure.sine import amplitude
from measure.waves import MeasureError, column, read_table

from .bench import ROOT, simulate, write_deck

# ------------------------------------------------------------------------------
# Offset step
# ------------------------------------------------------------------------------
TONE = 500.0
PERIODS = 2
STEP_AT = 0.5
STEP_STOP = 10.0
OFFSET = 0.01
PULSE_DELAY = 1e-3
PULSE = 600e-6
EDGE = 5e-9


def windowed_gain(time_axis, source, output, start, stop):
    """500 Hz gain in dB over windows of whole periods, one period apart: (window ends, gains)."""
    length = PERIODS / TONE
    ends, gains = [], []
    begin = start
    while begin + length <= stop + 1e-12:
        into = amplitude(time_axis, source, TONE, begin, begin + length)
        out = amplitude(time_axis, output, TONE, begin, begin + length)
        if into <= 0:
            raise MeasureError("no probe tone at the input")
        ends.append(begin + length)
        gains.append(20 * math.log10(max(out, 1e-12) / into))
        begin += 1 / TONE
    if len(gains) < 2:
        raise MeasureError("record too short for its windows")
    return np.array(ends), np.array(gains)


def recovery_time(ends, gains, reference, since, tolerance=1.0):
    """Time after since until the gain is back within tolerance dB and stays there.

    None when it never comes back within the record.
    """
    after = ends > since
    if not after.any():
        raise MeasureError("no windows after the event")
    outside = np.abs(gains[after] - reference) > tolerance
    if not outside.any():
        return float(ends[after][0] - since)
    last = np.nonzero(outside)[0][-1]
    if last + 1 >= outside.size:
        return None
    return float(ends[after][last + 1] - since)


def settle_pwl(pulse):
    # the fixture's 10 us pulse at the start, and optionally one request pulse
    points = [(0, "vddl"), (10e-6, "vddl"), (10e-6 + EDGE, 0)]
    if pulse:
        begin = STEP_AT + PULSE_DELAY
        points += [(begin, 0), (begin + EDGE, "vddl"), (begin + PULSE, "vddl"),
                   (begin + PULSE + EDGE, 0)]
    return " ".join(f"{moment:.9g} {level if level == 0 else '{vddl}'}"
                    for moment, level in points)


def offset_step(folder, card, osdi, report):
    for name, pulse in (("step_plain", False), ("step_settle", True)):
        values = {"ROOT": ROOT, "CARD": card, "OSDI": osdi, "NAME": name,
                  "SETTLE": settle_pwl(pulse), "STEP": STEP_AT, "STEPEND": STEP_AT + 1e-6,
                  "OFFSET": OFFSET, "STOP": STEP_STOP}
        deck = write_deck(folder, "record_step.spice", values)
        (folder / deck.name).rename(folder / f"{name}.spice")
        simulate(folder, folder / f"{name}.spice", f"{name}.dat")
        table = read_table(folder / f"{name}.dat")
        ends, gains = windowed_gain(column(table, "time"), column(table, "src"),
                                    column(table, "v(out)"), 0.2, STEP_STOP)
        np.savetxt(folder / f"{name}_gain.txt", np.column_stack([ends, gains]),
                   header="window_end_s gain_db", fmt="%.6g")
        reference = float(np.mean(gains[(ends > 0.3) & (ends <= STEP_AT)]))
        since = STEP_AT + PULSE_DELAY + PULSE if pulse else STEP_AT
        recovered = recovery_time(ends, gains, reference, since)
        label = "after the settle pulse" if pulse else "after the step"
        excursion = gains[ends > STEP_AT] - reference
        worst = float(excursion[np.argmax(np.abs(excursion))])
        if recovered is None:
            report(f"{name}: gain before the step {reference:.2f} dB, largest excursion {worst:+.1f} dB, "
                   f"not back within 1 dB by {STEP_STOP - since:.2f} s {label}")
        else:
            report(f"{name}: gain before the step {reference:.2f} dB, largest excursion {worst:+.1f} dB, "
                   f"back within 1 dB {1e3 * recovered:.1f} ms {label}")


# ------------------------------------------------------------------------------
# Spike train
# ------------------------------------------------------------------------------
SEED = 20240
SPIKE_STOP = 10.0
SAMPLE = 20e-6
SPIKES = (50e-6, 500e-6)
SPIKE_GAP = 0.05


def spike_shape(time_axis):
    """Biphasic spike of unit peak-to-peak: a sharp trough then a broader peak."""
    trough = -np.exp(-0.5 * (time_axis / 0.15e-3) ** 2)
    peak = 0.45 * np.exp(-0.5 * ((time_axis - 0.55e-3) / 0.3e-3) ** 2)
    shape = trough + peak
    return shape / (shape.max() - shape.min())


def input_noise(count, step, white, flicker, generator):
    """Gaussian noise with one-sided density white + flicker/f, flat below 0.1 Hz."""
    spectrum = np.fft.rfft(generator.standard_normal(count))
    frequency = np.fft.rfftfreq(count, step)
    density = white + flicker / np.maximum(frequency, 0.1)
    spectrum *= np.sqrt(density / (2 * step))
    spectrum[0] = 0
    return np.fft.irfft(spectrum, count)


def band_rms(signal, step, low=30.0, high=2000.0):
    spectrum = np.fft.rfft(signal)
    frequency = np.fft.rfftfreq(signal.size, step)
    inside = (frequency >= low) & (frequency <= high)
    return math.sqrt(2 * np.sum(np.abs(spectrum[inside]) ** 2)) / signal.size


def spike_train(folder, card, osdi, values, midband_db, report):
    generator = np.random.default_rng(SEED)
    time_axis = np.arange(0, SPIKE_STOP, SAMPLE)
    times = np.arange(0.2, SPIKE_STOP - 0.05, SPIKE_GAP)
    times = times + generator.uniform(0, 0.02, times.size)
    heights = generator.uniform(*SPIKES, times.size)
    clean = np.zeros_like(time_axis)
    for moment, height in zip(times, heights):
        near = (time_axis > moment - 1e-3) & (time_axis < moment + 2e-3)
        clean[near] += height * spike_shape(time_axis[near] - moment)
    noise = input_noise(time_axis.size, SAMPLE, values["sv_white"], values["sv_flick"], generator)
    np.savetxt(folder / "stimulus.txt", np.column_stack([time_axis, clean + noise]), fmt="%.9g")
    report(f"spikes: {times.size} spikes of {SPIKES[0] * 1e6:.0f} to {SPIKES[1] * 1e6:.0f} uV, "
           f"seed {SEED}; input noise {1e6 * band_rms(noise, SAMPLE):.2f} uV rms in 30 Hz to 2 kHz "
           f"against {1e6 * math.sqrt(values['sv_white'] * 1970 + values['sv_flick'] * math.log(2000 / 30)):.2f} uV fitted")

    deck = write_deck(folder, "record_spikes.spice", {"ROOT": ROOT, "CARD": card, "OSDI": osdi,
                                                      "STIMULUS": folder / "stimulus.txt",
                                                      "STOP": SPIKE_STOP})
    simulate(folder, deck, "spikes.dat")
    table = read_table(folder / "spikes.dat")
    output = np.interp(time_axis, column(table, "time"), column(table, "v(out)"))

    # Each spike is read as peak-to-peak at the column against the same
    # spike alone through the same filter, from a noise-free rerun of the
    # shape, so the ratio holds the noise scatter and the model's error.
    reference = read_reference(folder, card, osdi, time_axis, clean)
    ratios = []
    for moment, height in zip(times, heights):
        near = (time_axis > moment - 0.5e-3) & (time_axis < moment + 3e-3)
        measured = np.ptp(output[near])
        expected = np.ptp(reference[near])
        ratios.append(measured / expected)
    ratios = np.array(ratios)
    spike_gain = np.median([np.ptp(reference[(time_axis > t - 0.5e-3) & (time_axis < t + 3e-3)]) / h
                            for t, h in zip(times, heights)])
    np.savetxt(folder / "spikes_read.txt", np.column_stack([times, heights, ratios]),
               header="time_s amplitude_v ratio_to_noise_free", fmt="%.6g")
    report(f"spikes: peak-to-peak gain for this spike shape {20 * math.log10(spike_gain):.2f} dB "
           f"against {midband_db:.2f} dB for the product of the stage gains; with noise, read amplitude / noise-free "
           f"amplitude median {np.median(ratios):.4f}, scatter (sigma) {np.std(ratios):.4f}, "
           f"worst {np.max(np.abs(ratios - 1)):.3f}; at 50 to 100 uV sigma "
           f"{np.std(ratios[heights < 100e-6]):.4f}")


def read_reference(folder, card, osdi, time_axis, clean):
    np.savetxt(folder / "stimulus_clean.txt", np.column_stack([time_axis, clean]), fmt="%.9g")
    deck = write_deck(folder, "record_spikes.spice", {"ROOT": ROOT, "CARD": card, "OSDI": osdi,
                                                      "STIMULUS": folder / "stimulus_clean.txt",
                                                      "STOP": SPIKE_STOP})
    text = deck.read_text().replace("spikes.dat", "spikes_clean.dat")
    clean_deck = folder / "record_spikes_clean.spice"
    clean_deck.write_text(text)
    simulate(folder, clean_deck, "spikes_clean.dat")
    table = read_table(folder / "spikes_clean.dat")
    return np.interp(time_axis, column(table, "time"), column(table, "v(out)"))


# ------------------------------------------------------------------------------
# Entry
# ------------------------------------------------------------------------------
def read_card(path):
    """Parameters of a .model card written by the fit."""
    values = {}
    for line in Path(path).read_text().splitlines():
        if line.startswith("+"):
            name, _, value = line[1:].partition("=")
            values[name.strip()] = float(value)
    for name in ("sv_white", "sv_flick", "a_pa"):
        if name not in values:
            raise MeasureError(f"{path}: no {name}")
    return values


def main(card_path, folder, which):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    card = Path(card_path).read_text()
    values = read_card(card_path)
    osdi = folder / "channel.osdi"
    built = subprocess.run(["openvaf", str(ROOT / "model" / "channel.va"), "-o", str(osdi)],
                           capture_output=True, text=True)
    if built.returncode != 0:
        raise MeasureError(f"openvaf failed: {built.stderr.strip()}")

    lines = []

    def report(text):
        print(text, flush=True)
        lines.append(text)

    begin = time.process_time()
    if which in ("step", "all"):
        offset_step(folder, card, osdi, report)
    if which in ("spikes", "all"):
        midband = 20 * math.log10(np.prod([values[name] for name in
                                           ("a_pa", "a_cs", "a_bp1", "a_bp2", "a_oa", "a_sw")]))
        spike_train(folder, card, osdi, values, midband, report)
    used = time.process_time() + resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    report(f"CPU time {used - begin:.0f} s, simulations included")
    (folder / f"summary_{which}.txt").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 4 or sys.argv[3] not in ("step", "spikes", "all"):
        sys.exit("usage: python -m model.records CARD FOLDER step|spikes|all")
    try:
        main(*sys.argv[1:])
    except (MeasureError, OSError) as error:
        sys.exit(f"records: {error}")
