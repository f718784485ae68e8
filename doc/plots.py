#==============================================================================
# plots.py - datasheet curves from one sign-off run
#==============================================================================
"""Writes the datasheet's PNG plots from the run folders of one `signoff run`.

Generated files: doc/response.png, doc/noise.png, doc/spread.png and doc/recovery.png are
written by this script. Each plot names the run it was made from.

    python doc/plots.py SPEC_FOLDER "RUN LABEL"

SPEC_FOLDER is the spec folder of the run (build/signoff/channel/spec).
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import waves  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
OUT = Path(__file__).resolve().parent
FIGURE = {"figsize": (6.0, 3.6), "dpi": 110}


def read_table(path):
    """Columns of a wrdata file with a header line, by name."""
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise SystemExit(f"plots: no data in {path}")
    names = lines[0]
    data = np.array([[float(value) for value in line] for line in lines[1:]])
    if data.shape[1] != len(names):
        raise SystemExit(f"plots: {path} has {data.shape[1]} columns for {len(names)} names")
    return {name: data[:, index] for index, name in enumerate(names)}


def figures(path):
    """name = value lines of a post.log or run.log."""
    values = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def finish(axes, label, name):
    axes.grid(True, which="both", alpha=0.3)
    axes.figure.text(0.99, 0.01, label, ha="right", va="bottom", fontsize=6, color="0.4")
    axes.figure.tight_layout()
    axes.figure.savefig(OUT / name)
    plt.close(axes.figure)


# frequency response
def response(spec, label):
    axes = plt.figure(**FIGURE).add_subplot()
    for corner in CORNERS:
        table = waves.read_table(spec / "model" / corner / "blocks_ac.dat")
        gain = np.abs(waves.complex_column(table, "v(out)"))
        axes.semilogx(table["frequency"], 20 * np.log10(gain), label=corner)
    axes.axvspan(30, 2e3, color="0.9", zorder=0)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Gain (dB)")
    axes.set_xlim(0.1, 1e5)
    axes.set_ylim(0, 65)
    axes.legend(fontsize=7)
    axes.set_title("Channel response, transistors, band-pass stage extracted", fontsize=9)
    finish(axes, label, "response.png")


# input noise
def noise(spec, label):
    axes = plt.figure(**FIGURE).add_subplot()
    for corner in CORNERS:
        table = read_table(spec / "noise" / corner / "noise_spectrum.dat")
        axes.loglog(table["frequency"], table["inoise_spectrum"] * 1e9, label=corner)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Input noise (nV/rtHz)")
    axes.legend(fontsize=7)
    axes.set_title("Input-referred noise, electrode shorted, schematic .noise", fontsize=9)
    finish(axes, label, "noise.png")


# gain and lower cut-off spread
def spread(spec, label):
    gains, cutoffs = [], []
    for folder in sorted((spec / "mismatch").glob("tt_sample_*")):
        values = figures(folder / "command.log")
        if "gain_vv" in values and "f_low_hz" in values:
            gains.append(20 * np.log10(values["gain_vv"]))
            cutoffs.append(values["f_low_hz"])
    if len(gains) < 2:
        raise SystemExit("plots: fewer than two mismatch samples with figures")
    figure, (left, right) = plt.subplots(1, 2, **FIGURE)
    left.hist(gains, bins=10, color="tab:blue")
    left.set_xlabel("Gain at 500 Hz (dB)")
    left.set_ylabel("Samples")
    right.hist(cutoffs, bins=10, color="tab:orange")
    right.set_xlabel("Lower cut-off (Hz)")
    figure.suptitle(f"Mismatch at tt, {len(gains)} samples with an operating point", fontsize=9)
    right.grid(True, alpha=0.3)
    finish(left, label, "spread.png")


# offset-step recovery
def recovery(spec, label):
    table = read_table(spec / "settle" / "tt" / "settle_step.dat")
    time = table["time"] * 1e3
    axes = plt.figure(**FIGURE).add_subplot()
    axes.plot(time, table["v(out)"], linewidth=0.6, label="column")
    axes.plot(time, table["v(settle)"], linewidth=0.8, label="settle")
    axes.axvline(4.0, color="0.5", linestyle=":", linewidth=0.8)
    axes.set_xlabel("Time (ms)")
    axes.set_ylabel("Voltage (V)")
    axes.set_xlim(3, time[-1])
    axes.legend(fontsize=7)
    axes.set_title("10 mV electrode-offset step at 4 ms with one settle pulse, tt", fontsize=9)
    finish(axes, label, "recovery.png")


def main(spec, label):
    spec = Path(spec)
    for plot in (response, noise, spread, recovery):
        plot(spec, label)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    main(sys.argv[1], sys.argv[2])
