# ==============================================================================
# model/bench.py - block runs, fit and model check at one corner
# ==============================================================================
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from measure.decks import emit_run_time, fixture, simulate
from measure.sine import amplitude
from measure.waves import MeasureError, column, emit, read_table

from . import fit

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "model" / "decks"

TONE = 500.0
STOP = 0.02
WINDOW = (0.01, 0.02)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
def write_deck(folder, template, values):
    text = (DECKS / template).read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z]+@", text)
    if left:
        raise MeasureError(f"{template}: unfilled {', '.join(sorted(set(left)))}")
    (folder / template).write_text(text)
    return folder / template


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def tone_gain(path, output):
    table = read_table(path)
    time_axis = column(table, "time")
    source = amplitude(time_axis, column(table, "src"), TONE, *WINDOW)
    signal = amplitude(time_axis, column(table, output), TONE, *WINDOW)
    if source <= 0 or signal <= 0:
        raise MeasureError(f"{path}: no tone")
    return 20 * math.log10(signal / source)


# ------------------------------------------------------------------------------
# One corner
# ------------------------------------------------------------------------------
def main():
    begin = time.perf_counter()
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise MeasureError(f"bench environment incomplete: {error}") from error

    osdi = folder / "channel.osdi"
    built = subprocess.run(["openvaf", str(ROOT / "model" / "channel.va"), "-o", str(osdi)],
                           capture_output=True, text=True)
    if built.returncode != 0 or not osdi.is_file():
        raise MeasureError(f"openvaf failed: {built.stderr.strip()}")

    # block runs
    common = {"ROOT": ROOT, "HEADER": header, "NETLIST": netlist,
              "FIXTURE": fixture(header, netlist)}
    probes = " ".join(fit.PROBES)
    simulate(folder, write_deck(folder, "blocks.spice", common | {"PROBES": probes}),
             "blocks_ac.dat")
    simulate(folder, write_deck(folder, "noise.spice", common), "noise.dat")
    simulate(folder, write_deck(folder, "preamp.spice", common), "preamp.dat")
    simulate(folder, write_deck(folder, "gain.spice",
                                common | {"STOP": STOP}), "gain.dat")

    # fit and model run
    values, fits, noise, squeeze = fit.fit_corner(folder, vdd)
    card = fit.model_card(values)
    (folder / "channel.model").write_text(card)
    model = {}
    for name, offset in (("model", 0), ("model_pos10", 0.01), ("model_neg10", -0.01)):
        deck = write_deck(folder, "model.spice", common | {"CARD": card, "OSDI": osdi, "STOP": STOP,
                                                           "VOFF": offset, "NAME": name})
        deck = deck.rename(folder / f"{name}.spice")
        simulate(folder, deck, f"{name}.dat")
        model[name] = tone_gain(folder / f"{name}.dat", "v(out)")

    transistor_db = tone_gain(folder / "gain.dat", "v(out)")
    model_db = model["model"]

    # figures
    emit("gain_err_db", abs(model_db - transistor_db))
    emit("model_gain_db", model_db)
    emit("transistor_gain_db", transistor_db)
    for name in ("a_pa", "a_cs", "a_bp1", "a_bp2", "a_oa", "a_sw"):
        emit(name, values[name])
    for name in ("fl_bp1", "fl_bp2"):
        emit(f"{name}_hz", values[name])
    for name in ("fh_pa", "fh_cs", "fh_bp1", "fh_bp2", "fh_oa"):
        emit(f"{name}_khz", values[name] / 1e3)
    for name in ("fc_cs", "fc_bp1", "fc_bp2", "fc_oa"):
        emit(f"{name}_millihz", values[name] * 1e3)
    emit("cin_pf", values["cin"] * 1e12)
    emit("noise_white_nv", math.sqrt(noise["white"]) * 1e9)
    emit("noise_flicker_1hz_nv", math.sqrt(noise["flicker"]) * 1e9)
    emit("noise_band_uv", fit.band_noise(noise["white"], noise["flicker"]) * 1e6)
    emit("transistor_noise_uv", noise["band"] * 1e6)
    emit("noise_fit_rms", noise["rms"])
    emit("comp_mid_mv", squeeze["vc_mid"] * 1e3)
    emit("comp_vc2_mv", squeeze["vc2"] * 1e3)
    emit("comp_vck_mv", squeeze["vck"] * 1e3)
    emit("comp_power", squeeze["n_comp"])
    for name in ("pos10", "neg10"):
        emit(f"model_drop_{name}_pct", 100 * (1 - 10 ** ((model[f"model_{name}"] - model_db) / 20)))
    emit("comp_5pct_pos_mv", fit.offset_at_drop(squeeze, 0.05, +1) * 1e3)
    emit("comp_5pct_neg_mv", fit.offset_at_drop(squeeze, 0.05, -1) * 1e3)
    worst = max(stage["rms"] for stage in fits.values())
    emit("fit_rms_worst", worst)
    emit_run_time(begin)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError) as error:
        sys.exit(f"model bench: {error}")
