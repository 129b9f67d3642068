"""Parameters of the devtick model, fitted to transistor runs at one corner."""

import math
from typing import NamedTuple

import numpy as np
from scipy.optimize import least_squares

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
CODES = 32
STAGES = 7

# the order of the parameter file, which devtick_model.sv reads
PARAMETERS = [
    "vdd_v", "temp_c",
    "ladder_v0_v", "ladder_step_v", "grade_from", "grade_per_segment", "top_segment",
    "feed_is_a", "feed_vt_v", "feed_n", "feed_n_per_v", "leak_a",
    "stages", "ring_c_f", "ring_vx_v", "ring_tfix_s",
    "epc_dynamic_j", "ring_static_w", "chain_static_w", "chain_gain",
]


class FitError(ValueError):
    pass


class Sweep(NamedTuple):
    """Transistor figures at every code of one corner."""
    vdd: float
    temp_c: float
    tap_v: np.ndarray
    feed_a: np.ndarray
    frequency_hz: np.ndarray
    energy_j: np.ndarray
    power_w: np.ndarray


def check_sweep(sweep):
    for name in ("tap_v", "feed_a", "frequency_hz", "energy_j", "power_w"):
        values = np.asarray(getattr(sweep, name), dtype=float)
        if values.shape != (CODES,):
            raise FitError(f"{name} holds {values.size} values, {CODES} needed")
        if not np.all(np.isfinite(values)) or np.any(values <= 0):
            raise FitError(f"{name} holds a value that is not finite and positive")
    if not (math.isfinite(sweep.vdd) and sweep.vdd > 0 and math.isfinite(sweep.temp_c)):
        raise FitError("supply or temperature missing")


# Model equations, as devtick_model.sv has them

def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def ladder_segments(code, grade_from, grade_per_segment, top_segment):
    # the top segment, which only code 31 reads, has its own length
    segments = np.arange(1, np.max(code) + 1)
    lengths = 1.0 + grade_per_segment * np.maximum(0.0, segments - grade_from)
    lengths = np.where(segments == CODES - 1, lengths * top_segment, lengths)
    total = np.concatenate([[0.0], np.cumsum(lengths)])
    return total[code]


def tap_voltage(params, code):
    segments = ladder_segments(code, params["grade_from"], params["grade_per_segment"], params["top_segment"])
    return params["ladder_v0_v"] + params["ladder_step_v"] * segments


def slope_factor(gate, feed_vt, feed_n, feed_n_per_v):
    # n rises with the gate above threshold, which one n cannot follow at 0 C (design note on the model)
    return feed_n + feed_n_per_v * (gate - feed_vt)


def ekv_current(gate, feed_is, feed_vt, feed_n, temp_c, feed_n_per_v=0.0):
    slope = slope_factor(gate, feed_vt, feed_n, feed_n_per_v)
    inversion = np.logaddexp(0.0, (gate - feed_vt) / (2.0 * slope * thermal_voltage(temp_c)))
    return feed_is * inversion ** 2


def feed_law(params, gate):
    return ekv_current(gate, params["feed_is_a"], params["feed_vt_v"], params["feed_n"], params["temp_c"],
                       params["feed_n_per_v"])


def feed_current(params, gate):
    return feed_law(params, gate) + params["leak_a"]


def period(params, code):
    gate = tap_voltage(params, code)
    ramp = params["ring_c_f"] * (gate + params["ring_vx_v"]) / feed_current(params, gate)
    return 2.0 * params["stages"] * (ramp + params["ring_tfix_s"])


def frequency(params, code):
    return 1.0 / period(params, code)


def energy_per_cycle(params, code):
    return params["epc_dynamic_j"] + params["ring_static_w"] / frequency(params, code)


def supply_power(params, code):
    chain = params["chain_static_w"] + params["chain_gain"] * params["vdd_v"] * feed_current(
        params, tap_voltage(params, code))
    return frequency(params, code) * energy_per_cycle(params, code) + chain


# Fit, one block at a time

def fit_ladder(codes, tap_v, grade_from, grade_per_segment, top_segment):
    segments = ladder_segments(codes, grade_from, grade_per_segment, top_segment)
    design = np.vstack([np.ones_like(segments), segments]).T
    (v0, step), *_ = np.linalg.lstsq(design, tap_v, rcond=None)
    return v0, step


def fit_feed(gate, feed_a, temp_c):
    # log error, so that the subthreshold codes weigh as much as the top ones
    def residual(x):
        return np.log(ekv_current(gate, math.exp(x[0]), x[1], x[2], temp_c, x[3]) / feed_a)

    result = least_squares(residual, [math.log(1e-6), 0.6, 1.4, 0.0],
                           bounds=([math.log(1e-12), 0.0, 1.0, -1.0], [0.0, 1.5, 3.0, 3.0]))
    if not result.success:
        raise FitError(f"feed current fit failed: {result.message}")
    feed_is, feed_vt, feed_n, feed_n_per_v = math.exp(result.x[0]), *result.x[1:]
    if np.min(slope_factor(gate, feed_vt, feed_n, feed_n_per_v)) < 1.0:
        raise FitError("the feed current fit puts the slope factor below 1 at a code")
    return feed_is, feed_vt, feed_n, feed_n_per_v


def fit_ring(params, codes, frequency_hz):
    gate = tap_voltage(params, codes)
    ekv = feed_law(params, gate)
    floor = np.min(ekv)

    # C and tfix on a log scale; Vx keeps every trip voltage positive
    def residual(x):
        capacitance, vx, tfix, leak = math.exp(x[0]), x[1], math.exp(x[2]), x[3] * floor
        ramp = capacitance * (gate + vx) / (ekv + leak)
        return np.log(2.0 * params["stages"] * (ramp + tfix) * frequency_hz)

    low = -float(np.min(gate)) + 1e-3
    result = least_squares(residual, [math.log(30e-15), max(0.0, low + 0.1), math.log(1e-9), 0.0],
                           bounds=([math.log(1e-16), low, math.log(1e-13), 0.0],
                                   [math.log(1e-11), 2.0, math.log(1e-7), 10.0]))
    if not result.success:
        raise FitError(f"ring fit failed: {result.message}")
    return math.exp(result.x[0]), result.x[1], math.exp(result.x[2]), result.x[3] * floor


def fit_energy(params, codes, frequency_hz, energy_j, power_w):
    # relative errors, so that the bottom codes weigh as much as the top ones
    weight = 1.0 / energy_j
    design = np.vstack([np.ones(len(codes)), 1.0 / frequency_hz]).T * weight[:, None]
    (dynamic, static), *_ = np.linalg.lstsq(design, energy_j * weight, rcond=None)

    # what the ring does not draw: the bias current and the replica's copy of the feed current
    chain = power_w - frequency_hz * energy_j
    feed = params["vdd_v"] * feed_current(params, tap_voltage(params, codes))
    weight = 1.0 / chain
    design = np.vstack([np.ones(len(codes)), feed]).T * weight[:, None]
    (chain_static, chain_gain), *_ = np.linalg.lstsq(design, chain * weight, rcond=None)
    return dynamic, static, chain_static, chain_gain


def fit(sweep, grade_from, grade_per_segment, top_segment, leave_out=None):
    """Parameters from every code, or from every code but leave_out."""
    check_sweep(sweep)
    codes = np.array([code for code in range(CODES) if code != leave_out])
    params = {"vdd_v": sweep.vdd, "temp_c": sweep.temp_c, "grade_from": grade_from,
              "grade_per_segment": grade_per_segment, "top_segment": top_segment, "stages": STAGES}

    params["ladder_v0_v"], params["ladder_step_v"] = fit_ladder(
        codes, sweep.tap_v[codes], grade_from, grade_per_segment, top_segment)
    params["feed_is_a"], params["feed_vt_v"], params["feed_n"], params["feed_n_per_v"] = fit_feed(
        tap_voltage(params, codes), sweep.feed_a[codes], sweep.temp_c)
    params["leak_a"] = 0.0
    (params["ring_c_f"], params["ring_vx_v"], params["ring_tfix_s"],
     params["leak_a"]) = fit_ring(params, codes, sweep.frequency_hz[codes])
    (params["epc_dynamic_j"], params["ring_static_w"], params["chain_static_w"],
     params["chain_gain"]) = fit_energy(params, codes, sweep.frequency_hz[codes], sweep.energy_j[codes],
                                        sweep.power_w[codes])
    return {name: float(params[name]) for name in PARAMETERS}


def frequency_errors_pct(params, sweep):
    return 100.0 * (frequency(params, np.arange(CODES)) / sweep.frequency_hz - 1.0)


def freq_error_pct(params, sweep):
    return float(np.max(np.abs(frequency_errors_pct(params, sweep))))


def leave_one_out_errors_pct(sweep, grade_from, grade_per_segment, top_segment):
    """Error at each code of the model fitted to the other 31 codes: its tap, feed and ring figures all left out."""
    errors = np.empty(CODES)
    for code in range(CODES):
        params = fit(sweep, grade_from, grade_per_segment, top_segment, leave_out=code)
        errors[code] = 100.0 * (frequency(params, code) / sweep.frequency_hz[code] - 1.0)
    return errors


def feed_errors_pct(params, sweep):
    """The feed law against the bias chain's own feed currents, at every code."""
    return 100.0 * (feed_law(params, tap_voltage(params, np.arange(CODES))) / sweep.feed_a - 1.0)


# Parameter file

def write_params(path, params, header):
    lines = [f"# {line}" for line in header]
    lines += [f"{name} = {params[name]:.9g}" for name in PARAMETERS]
    path.write_text("\n".join(lines) + "\n")


def read_params(path):
    params = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        name, equals, value = line.partition("=")
        name = name.strip()
        if not equals or name not in PARAMETERS or name in params:
            raise FitError(f"{path}:{number}: unreadable line {line!r}")
        try:
            params[name] = float(value)
        except ValueError:
            raise FitError(f"{path}:{number}: unreadable value {value.strip()!r}") from None
    missing = [name for name in PARAMETERS if name not in params]
    if missing:
        raise FitError(f"{path}: missing {', '.join(missing)}")
    return params
