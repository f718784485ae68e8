# ==============================================================================
# model/fit.py - channel model parameters from block runs
# ==============================================================================
import math

import numpy as np
from scipy.optimize import least_squares

from measure.waves import MeasureError, column, complex_column, read_table

# ------------------------------------------------------------------------------
# Stage responses
# ------------------------------------------------------------------------------
# Each kind names its parameters in the order the fit uses. Every pole is in Hz
# and every parameter is positive, so the fit works on their logarithms.
KINDS = {
    "amplifier": ("gain", "f_high"),
    "coupling": ("gain", "f_couple"),
    "bandpass": ("gain", "f_low", "f_high"),
    "flat": ("gain",),
}

# Below its coupling and Miller poles a stage's own path fades under the bias
# lines that the stages share, so each response is read down from its peak only
# while it keeps falling and stays within FLOOR of the peak. Stages with no low
# pole are read from LOWEST up. The other path already
# bends the response below a fifth of the peak at ss_cold and ff_cold, so the floor
# is three tenths.
FLOOR = 0.3
RISE = 1.1
LOWEST = 1.0


def high_pass(frequency, pole):
    ratio = 1j * frequency / pole
    return ratio / (1 + ratio)


def low_pass(frequency, pole):
    return 1 / (1 + 1j * frequency / pole)


def response(kind, values, frequency):
    """Complex response of one stage kind with {name: value} parameters."""
    frequency = np.asarray(frequency, dtype=float)
    result = values["gain"] * np.ones_like(frequency, dtype=complex)
    if kind in ("amplifier", "bandpass"):
        result = result * low_pass(frequency, values["f_high"])
    if kind == "coupling":
        result = result * high_pass(frequency, values["f_couple"])
    if kind == "bandpass":
        result = result * high_pass(frequency, values["f_low"])
    if kind not in KINDS:
        raise MeasureError(f"unknown stage kind {kind!r}")
    return result


def first_guess(kind, frequency, magnitude):
    peak = int(np.argmax(magnitude))
    gain = float(magnitude[peak])
    half = magnitude < gain / math.sqrt(2)
    below = frequency[:peak][half[:peak]]
    above = frequency[peak:][half[peak:]]
    low = float(below[-1]) if below.size else float(frequency[0])
    high = float(above[0]) if above.size else float(frequency[-1]) * 10
    guesses = {"gain": gain, "f_high": high, "f_couple": low, "f_low": low}
    return [guesses[name] for name in KINDS[kind]]


def usable(kind, frequency, magnitude):
    """Points of a stage response that its own signal path dominates."""
    if kind in ("amplifier", "flat"):
        return frequency >= LOWEST
    order = np.argsort(frequency)
    keep = np.zeros(frequency.shape, dtype=bool)
    inband = frequency[order] >= LOWEST
    if not inband.any():
        raise MeasureError(f"no points above {LOWEST} Hz")
    peak = int(np.argmax(np.where(inband, magnitude[order], -np.inf)))
    keep[order[peak:]] = True
    lowest = magnitude[order[peak]]
    for index in order[:peak][::-1]:
        if magnitude[index] < FLOOR * magnitude[order[peak]]:
            break
        if magnitude[index] > RISE * lowest:
            # the other path already shows a decade above its turn
            keep &= frequency >= 10 * frequency[index]
            break
        lowest = min(lowest, magnitude[index])
        keep[index] = True
    return keep


def fit_stage(kind, frequency, measured):
    """Fit one stage kind to a measured complex response.

    The residual is the complex logarithm of model over measurement, so that
    gain error and phase error weigh alike over the decades swept.
    """
    if kind not in KINDS:
        raise MeasureError(f"unknown stage kind {kind!r}")
    frequency = np.asarray(frequency, dtype=float)
    measured = np.asarray(measured, dtype=complex)
    if frequency.shape != measured.shape or frequency.size < 8:
        raise MeasureError("too few or unmatched points for a stage fit")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(measured))):
        raise MeasureError("stage response is not finite")
    magnitude = np.abs(measured)
    if magnitude.max() <= 0:
        raise MeasureError("stage response is zero")

    keep = usable(kind, frequency, magnitude)
    if keep.sum() < 8:
        raise MeasureError(f"{kind} response has too few usable points")
    frequency, measured = frequency[keep], measured[keep]
    names = KINDS[kind]

    def residual(logs):
        values = dict(zip(names, np.exp(logs)))
        ratio = np.log(response(kind, values, frequency) / measured)
        return np.concatenate([ratio.real, np.angle(np.exp(1j * ratio.imag))])

    start = np.log(first_guess(kind, frequency, np.abs(measured)))
    solution = least_squares(residual, start, method="lm")
    if not solution.success:
        raise MeasureError(f"{kind} fit did not converge: {solution.message}")
    values = dict(zip(names, (float(value) for value in np.exp(solution.x))))
    rms = float(np.sqrt(np.mean(solution.fun ** 2)))
    if rms > 0.05:
        raise MeasureError(f"{kind} fit misses the response by {rms:.3f} (log units, rms)")
    values["rms"] = rms
    return values


# ------------------------------------------------------------------------------
# Input noise
# ------------------------------------------------------------------------------
def fit_noise(frequency, density):
    """White (V^2/Hz) and flicker (V^2 at 1 Hz) terms of an input noise density in V/rtHz."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.size < 4:
        raise MeasureError("too few or unmatched noise points")
    if not (np.all(np.isfinite(density)) and np.all(density > 0) and np.all(frequency > 0)):
        raise MeasureError("noise density must be finite and positive")
    power = density ** 2

    def residual(logs):
        white, flicker = np.exp(logs)
        return np.log((white + flicker / frequency) / power)

    start = np.log([power.min(), power.max() * frequency.min()])
    solution = least_squares(residual, start, method="lm")
    white, flicker = (float(value) for value in np.exp(solution.x))
    rms = float(np.sqrt(np.mean(solution.fun ** 2)))
    # The spectrum bends between its two asymptotes where the band-pass
    # stages' own noise shows, so only a gross miss fails.
    if not solution.success or rms > 0.5:
        raise MeasureError(f"noise fit misses the spectrum by {rms:.3f} (log units, rms)")
    return {"white": white, "flicker": flicker, "rms": rms}


def integrated_noise(frequency, density, low=30.0, high=2000.0):
    """RMS voltage of a sampled noise density over a band, trapezoids in power."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.min() > low or frequency.max() < high:
        raise MeasureError(f"the spectrum does not cover {low} to {high} Hz")
    if not (np.all(density > 0) and np.all(np.isfinite(density))):
        raise MeasureError("noise density must be finite and positive")
    inside = (frequency > low) & (frequency < high)
    grid = np.concatenate([[low], frequency[inside], [high]])
    power = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density ** 2)))
    return math.sqrt(float(np.trapezoid(power, grid)))


def band_noise(white, flicker, low=30.0, high=2000.0):
    """RMS voltage of white plus flicker noise over a band."""
    return math.sqrt(white * (high - low) + flicker * math.log(high / low))


# ------------------------------------------------------------------------------
# Compression under electrode offset
# ------------------------------------------------------------------------------
def compression(values, offset):
    """Incremental gain relative to its peak, 1/(1 + (u/vc2)^2 + |u/vck|^n)."""
    shifted = np.asarray(offset, dtype=float) - values["vc_mid"]
    return 1 / (1 + (shifted / values["vc2"]) ** 2
                + np.abs(shifted / values["vck"]) ** values["n_comp"])


def fit_compression(offset, output, span=0.016):
    """Fit the compression law to a DC transfer curve of the preamplifier.

    The incremental gain is the slope of the swept output. The fit stops at
    span volts, because the stage falls off a cliff a few millivolts further
    and a law fitted across it misses the drop at 10 mV by half.
    """
    offset = np.asarray(offset, dtype=float)
    output = np.asarray(output, dtype=float)
    if offset.shape != output.shape or offset.size < 9:
        raise MeasureError("too few or unmatched offset points")
    if not (np.all(np.isfinite(offset)) and np.all(np.isfinite(output))):
        raise MeasureError("offset sweep is not finite")
    if np.any(np.diff(offset) <= 0):
        raise MeasureError("offsets are not increasing")
    if offset.min() > -span or offset.max() < span:
        raise MeasureError(f"the sweep does not reach {span} V of both polarities")
    slope = np.abs(np.gradient(output, offset))
    keep = np.abs(offset) <= span + 1e-12
    offset, slope = offset[keep], slope[keep]
    if slope.max() <= 0:
        raise MeasureError("no gain at zero offset")

    def law(parameters):
        peak, middle, log2, logk, power = parameters
        values = {"vc_mid": middle, "vc2": math.exp(log2), "vck": math.exp(logk),
                  "n_comp": power}
        return peak * compression(values, offset)

    def residual(parameters):
        return (law(parameters) - slope) / slope.max()

    # the square and the steep term trade off, so the fit starts from a few splits
    starts = [[slope.max(), 0.0, math.log(scale * span), math.log(span), power]
              for scale in (5.0, 10.0, 30.0) for power in (6.0, 12.0)]
    solution = min((least_squares(residual, start, method="lm") for start in starts),
                   key=lambda candidate: candidate.cost)
    peak, middle, log2, logk, power = solution.x
    rms = float(np.sqrt(np.mean(solution.fun ** 2)))
    if not solution.success or rms > 0.01 or power < 2:
        raise MeasureError(f"compression fit misses the slope by {rms:.4f} (relative, rms)")
    return {"gain": float(peak), "vc_mid": float(middle), "vc2": math.exp(log2),
            "vck": math.exp(logk), "n_comp": float(power), "rms": rms}


def offset_at_drop(values, drop, sign, limit=0.1):
    """Offset of one polarity at which the compression law has dropped by drop."""
    grid = values["vc_mid"] + sign * np.linspace(0, limit, 20001)
    peak = compression(values, values["vc_mid"])
    below = np.nonzero(compression(values, grid) <= (1 - drop) * peak)[0]
    if not below.size:
        raise MeasureError(f"no {drop:.0%} drop within {limit} V")
    return float(grid[below[0]])


# ------------------------------------------------------------------------------
# Input capacitance
# ------------------------------------------------------------------------------
def input_capacitance(frequency, current, at=500.0):
    """Capacitance seen by a 1 V AC source on the input, from its branch current."""
    frequency = np.asarray(frequency, dtype=float)
    current = np.asarray(current, dtype=complex)
    if not frequency.min() <= at <= frequency.max():
        raise MeasureError(f"the sweep does not reach {at} Hz")
    admittance = np.interp(at, frequency, current.real) + 1j * np.interp(at, frequency, current.imag)
    capacitance = abs(admittance.imag) / (2 * math.pi * at)
    if abs(admittance.real) > 0.2 * abs(admittance.imag):
        raise MeasureError("input admittance is not capacitive")
    return capacitance


# ------------------------------------------------------------------------------
# One corner
# ------------------------------------------------------------------------------
# Stages between probed nodes, in signal order: name, kind, from, to
STAGES = [
    ("pa", "amplifier", None, "v(xch.pa_out)"),
    ("sf", "coupling", "v(xch.pa_out)", "v(xch.xsf.gate)"),
    ("cs", "amplifier", "v(xch.xsf.gate)", "v(xch.cs_out)"),
    ("bp1c", "coupling", "v(xch.cs_out)", "v(xch.xbp1.g)"),
    ("bp1", "bandpass", "v(xch.xbp1.g)", "v(xch.bp1_out)"),
    ("bp2c", "coupling", "v(xch.bp1_out)", "v(xch.xbp2.g)"),
    ("bp2", "bandpass", "v(xch.xbp2.g)", "v(xch.bp2_out)"),
    ("oac", "coupling", "v(xch.bp2_out)", "v(xch.xoa.gin)"),
    ("oa", "amplifier", "v(xch.xoa.gin)", "v(xch.oa_out)"),
    ("sw", "flat", "v(xch.oa_out)", "v(out)"),
]
PROBES = [stage[3] for stage in STAGES]
HIGHEST = 1e5


def fit_stages(table):
    """{stage: fitted values} from an AC table of the probed nodes, 1 V at the input."""
    frequency = column(table, "frequency")
    keep = frequency <= HIGHEST
    fits = {}
    for name, kind, before, after in STAGES:
        into = 1.0 if before is None else complex_column(table, before)[keep]
        fits[name] = fit_stage(kind, frequency[keep], complex_column(table, after)[keep] / into)
    return fits


def headroom(level, vdd, margin=0.3):
    """Swing above and below a stage output's rest level before it leaves its range."""
    up, down = vdd - margin - level, level - margin
    if up <= 0 or down <= 0:
        raise MeasureError(f"rest level {level:.3f} V leaves no swing on {vdd} V")
    return up, down


def shared_headroom(levels, vdd):
    """The least swing each way of stages that share one pair of model limits."""
    swings = [headroom(level, vdd) for level in levels]
    return min(up for up, _ in swings), min(down for _, down in swings)


def parameters(fits, noise, squeeze, capacitance, levels, vdd):
    """Model parameters, named as in channel.va, from the fits of one corner."""
    stages = fits
    values = {
        "cin": capacitance,
        "a_pa": stages["pa"]["gain"],
        "a_cs": stages["sf"]["gain"] * stages["cs"]["gain"],
        "a_bp1": stages["bp1c"]["gain"] * stages["bp1"]["gain"],
        "a_bp2": stages["bp2c"]["gain"] * stages["bp2"]["gain"],
        "a_oa": stages["oac"]["gain"] * stages["oa"]["gain"],
        "a_sw": stages["sw"]["gain"],
        "fh_pa": stages["pa"]["f_high"],
        "fh_cs": stages["cs"]["f_high"],
        "fh_bp1": stages["bp1"]["f_high"],
        "fh_bp2": stages["bp2"]["f_high"],
        "fh_oa": stages["oa"]["f_high"],
        "fl_bp1": stages["bp1"]["f_low"],
        "fl_bp2": stages["bp2"]["f_low"],
        "fc_cs": stages["sf"]["f_couple"],
        "fc_bp1": stages["bp1c"]["f_couple"],
        "fc_bp2": stages["bp2c"]["f_couple"],
        "fc_oa": stages["oac"]["f_couple"],
        "sv_white": noise["white"],
        "sv_flick": noise["flicker"],
        "vc_mid": squeeze["vc_mid"],
        "vc2": squeeze["vc2"],
        "vck": squeeze["vck"],
        "n_comp": squeeze["n_comp"],
        "vout": levels["out"],
    }
    values["up_cs"], values["down_cs"] = headroom(levels["cs"], vdd)
    values["up_bp"], values["down_bp"] = shared_headroom([levels["bp1"], levels["bp2"]], vdd)
    values["up_oa"], values["down_oa"] = headroom(levels["oa"], vdd)
    return values


def model_card(values, name="chmodel"):
    """A .model line for the compiled channel module."""
    lines = [f".model {name} channel"]
    lines += [f"+ {key:<9} = {value:.8g}" for key, value in values.items()]
    return "\n".join(lines) + "\n"


def read_levels(path):
    """Rest levels of the stage outputs from an ngspice 'print' of the operating point."""
    names = {"cs": "xch.cs_out", "bp1": "xch.bp1_out", "bp2": "xch.bp2_out",
             "oa": "xch.oa_out", "out": "out"}
    found = {}
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    for line in lines:
        name, separator, value = line.partition(" = ")
        if separator:
            try:
                found[name.strip()] = float(value)
            except ValueError as error:
                raise MeasureError(f"{path}: unreadable line {line!r}") from error
    missing = [node for node in names.values() if node not in found]
    if missing:
        raise MeasureError(f"{path}: no level for {', '.join(missing)}")
    return {key: found[node] for key, node in names.items()}, found


def fit_corner(folder, vdd):
    """Fit every model parameter from the block runs written in folder."""
    ac = read_table(f"{folder}/blocks_ac.dat")
    fits = fit_stages(ac)
    capacitance = input_capacitance(column(ac, "frequency"), complex_column(ac, "i(vsig)"))

    spectrum = read_table(f"{folder}/noise.dat")
    band = (column(spectrum, "frequency") >= 30) & (column(spectrum, "frequency") <= 2000)
    noise = fit_noise(column(spectrum, "frequency")[band], column(spectrum, "inoise_spectrum")[band])
    noise["band"] = integrated_noise(column(spectrum, "frequency"),
                                     column(spectrum, "inoise_spectrum"))

    sweep = read_table(f"{folder}/preamp.dat")
    squeeze = fit_compression(column(sweep, "v-sweep"), column(sweep, "v(out)"))

    levels, _ = read_levels(f"{folder}/op.txt")
    return parameters(fits, noise, squeeze, capacitance, levels, vdd), fits, noise, squeeze
