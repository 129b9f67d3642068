"""Model fit on sweeps made from the period law with known parameters, and the parameter file."""

import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from devtick import model_bench, model_fit, model_refit
from devtick.model_fit import CODES, FitError

ROOT = Path(__file__).resolve().parents[1]

KNOWN = {
    "vdd_v": 1.8, "temp_c": 27.0,
    "ladder_v0_v": 0.35, "ladder_step_v": 0.017, "grade_from": 16.0, "grade_per_segment": 0.03,
    "top_segment": 3.0,
    "feed_is_a": 1.3e-6, "feed_vt_v": 0.67, "feed_n": 1.42, "feed_n_per_v": 0.15, "leak_a": 0.0,
    "stages": 7.0, "ring_c_f": 39e-15, "ring_vx_v": -0.16, "ring_tfix_s": 2.1e-9,
    "epc_dynamic_j": 1.1e-12, "ring_static_w": 3.6e-10, "chain_static_w": 1.9e-7, "chain_gain": 0.17,
}


def synthetic(params=KNOWN):
    codes = np.arange(CODES)
    gate = model_fit.tap_voltage(params, codes)
    feed = model_fit.ekv_current(gate, params["feed_is_a"], params["feed_vt_v"], params["feed_n"],
                                 params["temp_c"], params["feed_n_per_v"])
    return model_fit.Sweep(params["vdd_v"], params["temp_c"], gate, feed,
                           model_fit.frequency(params, codes), model_fit.energy_per_cycle(params, codes),
                           model_fit.supply_power(params, codes))


def test_known_parameters_fit_back_within_one_percent():
    fitted = model_fit.fit(synthetic(), 16, 0.03, 3.0)
    for name, value in KNOWN.items():
        if name == "leak_a":
            continue
        assert fitted[name] == pytest.approx(value, rel=0.01), name
    # the leakage floor is held against the smallest feed current, where it would show
    assert fitted["leak_a"] < 0.01 * model_fit.feed_current(KNOWN, KNOWN["ladder_v0_v"])
    assert model_fit.freq_error_pct(fitted, synthetic()) < 0.1


def test_leakage_floor_fits_back():
    floor = 0.3 * model_fit.feed_current(KNOWN, KNOWN["ladder_v0_v"])
    known = dict(KNOWN, leak_a=floor)
    fitted = model_fit.fit(synthetic(known), 16, 0.03, 3.0)
    assert fitted["leak_a"] == pytest.approx(floor, rel=0.05)
    assert fitted["ring_c_f"] == pytest.approx(known["ring_c_f"], rel=0.01)


def test_frequency_error_is_the_worst_code_either_sign():
    sweep = synthetic()
    for sign in (1.0, -1.0):
        for code in (3, 28):
            frequencies = sweep.frequency_hz.copy()
            frequencies[code] /= 1 + sign * 0.25
            moved = sweep._replace(frequency_hz=frequencies)
            errors = model_fit.frequency_errors_pct(KNOWN, moved)
            assert model_fit.freq_error_pct(KNOWN, moved) == pytest.approx(25.0, rel=1e-6)
            assert np.argmax(np.abs(errors)) == code
            assert math.copysign(1, errors[code]) == sign


def test_held_out_error_sees_one_code_off():
    # one code 25% slow: the fit to all codes bends towards it, the fit to the other 31 does not
    sweep = synthetic()
    frequencies = sweep.frequency_hz.copy()
    frequencies[13] /= 1.25
    moved = sweep._replace(frequency_hz=frequencies)
    held_out = model_fit.leave_one_out_errors_pct(moved, 16, 0.03, 3.0)
    assert np.argmax(np.abs(held_out)) == 13
    assert held_out[13] == pytest.approx(25.0, abs=0.5)
    assert np.max(np.abs(np.delete(held_out, 13))) < 0.5 * held_out[13]
    assert np.max(np.abs(model_fit.leave_one_out_errors_pct(sweep, 16, 0.03, 3.0))) < 0.1


def test_feed_error_is_against_the_bias_chain():
    sweep = synthetic()
    feeds = sweep.feed_a.copy()
    feeds[4] /= 1.1
    moved = sweep._replace(feed_a=feeds)
    errors = model_fit.feed_errors_pct(KNOWN, moved)
    assert errors[4] == pytest.approx(10.0, rel=1e-6)
    assert np.max(np.abs(np.delete(errors, 4))) < 1e-9


def test_refit_of_a_table(tmp_path):
    sweep = synthetic()
    table = tmp_path / "model_table.csv"
    lines = ["code,tap_v,feed_a,f_hz,epc_j,p_w"]
    lines += [f"{code},{sweep.tap_v[code]:.12g},{sweep.feed_a[code]:.12g},{sweep.frequency_hz[code]:.12g},"
              f"{sweep.energy_j[code]:.12g},{sweep.power_w[code]:.12g}" for code in range(CODES)]
    table.write_text("\n".join(lines) + "\n")
    out = tmp_path / "refit.params"
    ladder = tmp_path / "ladder.spice"
    ladder.write_text(ladder_netlist({k: round(171.0 * (1 + 0.03 * max(0, k - 16)) * (3 if k == 31 else 1), 3)
                                      for k in range(1, 32)}))
    assert model_refit.main([str(table), "--vdd", "1.8", "--temp", "27", "--corner", "typ",
                             "--source", "known parameters", "--ladder", str(ladder), "--out", str(out)]) == 0
    fitted = model_fit.read_params(out)
    for name in ("feed_n", "feed_n_per_v", "ring_c_f", "epc_dynamic_j"):
        assert fitted[name] == pytest.approx(KNOWN[name], rel=0.01), name

    table.write_text("\n".join(lines[:20]) + "\n")
    assert model_refit.main([str(table), "--vdd", "1.8", "--temp", "27", "--corner", "typ",
                             "--source", "a short table", "--ladder", str(ladder), "--out", str(out)]) == 1


def test_model_frequency_law_known_answer():
    # code 0: V = 0.35, n = 1.42 + 0.15 (0.35 - 0.67), I = Is ln^2(1 + exp((0.35 - 0.67) / (2 n UT))),
    # T = 14 (C (V + Vx) / I + tfix)
    thermal = model_fit.BOLTZMANN * 300.15 / model_fit.CHARGE
    slope = 1.42 + 0.15 * (0.35 - 0.67)
    current = 1.3e-6 * math.log1p(math.exp((0.35 - 0.67) / (2 * slope * thermal))) ** 2
    period = 14 * (39e-15 * (0.35 - 0.16) / current + 2.1e-9)
    assert model_fit.frequency(KNOWN, 0) == pytest.approx(1 / period, rel=1e-9)
    # code 20 has 19 plain segments and one 3% longer
    assert model_fit.tap_voltage(KNOWN, 20) == pytest.approx(0.35 + 0.017 * (20 + 0.03 * (1 + 2 + 3 + 4)))
    # code 31 adds the top segment, 45% longer than a plain one by the grading and three times that
    assert model_fit.tap_voltage(KNOWN, 31) - model_fit.tap_voltage(KNOWN, 30) == pytest.approx(0.017 * 1.45 * 3)


def test_energy_fit_weighs_relative_errors():
    # Two groups of 16 codes. At 1 MHz half the codes read 1 pJ and half 3 pJ, and the least relative error puts
    # the fit through 1.2 pJ there (the mean of 1/E over the mean of 1/E^2), not through the plain mean of 2 pJ.
    # Every code reads 2 pJ at 0.5 MHz, so the line is 0.4 pJ plus 0.8 uW over f. The chain current has the same
    # shape, 0.1 and 0.3 uW at code 5, 0.2 uW at code 25.
    codes = np.repeat([5, 25], 16)
    frequencies = np.repeat([1e6, 0.5e6], 16)
    energies = np.concatenate([np.tile([1e-12, 3e-12], 8), np.full(16, 2e-12)])
    chain = np.concatenate([np.tile([0.1e-6, 0.3e-6], 8), np.full(16, 0.2e-6)])
    dynamic, static, chain_static, chain_gain = model_fit.fit_energy(
        KNOWN, codes, frequencies, energies, frequencies * energies + chain)
    assert dynamic == pytest.approx(0.4e-12, rel=1e-9)
    assert static == pytest.approx(0.8e-6, rel=1e-9)

    low, high = KNOWN["vdd_v"] * model_fit.feed_current(KNOWN, model_fit.tap_voltage(KNOWN, np.array([5, 25])))
    gain = (0.2e-6 - 0.12e-6) / (high - low)
    assert chain_gain == pytest.approx(gain, rel=1e-9)
    assert chain_static == pytest.approx(0.12e-6 - gain * low, rel=1e-9)


@pytest.mark.parametrize("garble", ["short", "nan", "negative", "zero_supply"])
def test_garbled_sweep_fails(garble):
    sweep = synthetic()
    if garble == "short":
        sweep = sweep._replace(frequency_hz=sweep.frequency_hz[:31])
    elif garble == "nan":
        frequencies = sweep.frequency_hz.copy()
        frequencies[7] = np.nan
        sweep = sweep._replace(frequency_hz=frequencies)
    elif garble == "negative":
        feeds = sweep.feed_a.copy()
        feeds[12] = -feeds[12]
        sweep = sweep._replace(feed_a=feeds)
    else:
        sweep = sweep._replace(vdd=0.0)
    with pytest.raises(FitError):
        model_fit.fit(sweep, 16, 0.03, 3.0)


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "model.params"
    model_fit.write_params(path, KNOWN, ["made from known parameters"])
    assert path.read_text().startswith("# made from known parameters\n")
    assert model_fit.read_params(path) == pytest.approx(KNOWN)


@pytest.mark.parametrize("edit", ["missing", "unknown", "repeated", "value"])
def test_garbled_parameter_file_fails(tmp_path, edit):
    path = tmp_path / "model.params"
    model_fit.write_params(path, KNOWN, [])
    lines = path.read_text().splitlines()
    if edit == "missing":
        lines = [line for line in lines if not line.startswith("feed_n ")]
    elif edit == "unknown":
        lines.append("feed_m = 1.0")
    elif edit == "repeated":
        lines.append(lines[0])
    else:
        lines = [line.replace("= 1.42", "= 1.42.0") for line in lines]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(FitError):
        model_fit.read_params(path)


def ladder_netlist(lengths):
    lines = [".subckt bias_ladder ibias vss " + " ".join(f"tap{k}" for k in range(31))]
    for segment, length in lengths.items():
        lines.append(f"xr{segment} a{segment} b{segment} vss sky130_fd_pr__res_high_po w=0.35 l={length} mult=1")
    return "\n".join(lines + [".ends bias_ladder"])


def test_ladder_grading_from_netlist():
    lengths = {k: round(171.0 * (1 + 0.03 * max(0, k - 16)) * (2 if k == 31 else 1), 1) for k in range(31, 0, -1)}
    grade_from, per_segment, top = model_bench.ladder_grading(ladder_netlist(lengths))
    assert grade_from == 16
    assert per_segment == pytest.approx(0.03, rel=0.01)
    assert top == pytest.approx(2.0, rel=1e-3)

    # the project's own ladder
    grade_from, per_segment, top = model_bench.ladder_grading((ROOT / "circuits/bias_ladder.spice").read_text())
    assert (grade_from, round(per_segment, 3), round(top, 2)) == (16, 0.03, 3.0)


@pytest.mark.parametrize("edit", ["missing_segment", "not_linear", "no_ladder"])
def test_ladder_grading_garbled(edit):
    lengths = {k: 171.0 * (1 + 0.03 * max(0, k - 16)) for k in range(1, 32)}
    if edit == "missing_segment":
        del lengths[9]
    elif edit == "not_linear":
        lengths[25] *= 1.1
    text = ladder_netlist(lengths) if edit != "no_ladder" else ".subckt tap_mux a b\n.ends tap_mux"
    with pytest.raises(model_bench.BenchError):
        model_bench.ladder_grading(text)


def test_dc_run_missing_code_fails():
    text = "\n".join(f"tap_c{k} = 0.{k + 10}\nfeed_c{k} = 1e-9" for k in range(CODES) if k != 17)
    with pytest.raises(model_bench.BenchError):
        model_bench.read_dc(text)


def test_systemverilog_model_follows_the_python_equations(tmp_path):
    params = tmp_path / "model.params"
    model_fit.write_params(params, dict(KNOWN, leak_a=2e-12), ["known parameters"])
    bench = tmp_path / "frequencies.sv"
    bench.write_text(
        "`timescale 1ns / 1ps\n"
        "module frequencies;\n"
        "    logic en = 1'b0;\n"
        "    logic [4:0] sel = 5'd0;\n"
        "    wire osc;\n"
        f"    devtick_model #(.PARAMS(\"{params}\")) ring (.en(en), .sel(sel), .osc(osc));\n"
        "    initial begin\n"
        "        wait (ring.loaded);\n"
        "        for (int code = 0; code < 32; code++)\n"
        "            $display(\"%0d %.12e %.12e %.12e\", code, ring.frequency(code),\n"
        "                     ring.energy_per_cycle(code), ring.supply_power(code));\n"
        "        $finish;\n"
        "    end\n"
        "endmodule\n")
    image = tmp_path / "frequencies.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(bench), str(ROOT / "model/devtick_model.sv")],
                   check=True, capture_output=True)
    output = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True).stdout
    rows = [line.split() for line in output.splitlines() if line[:1].isdigit()]
    assert len(rows) == CODES
    known = dict(KNOWN, leak_a=2e-12)
    for code, frequency, energy, power in rows:
        code = int(code)
        assert float(frequency) == pytest.approx(model_fit.frequency(known, code), rel=1e-9)
        assert float(energy) == pytest.approx(model_fit.energy_per_cycle(known, code), rel=1e-9)
        assert float(power) == pytest.approx(model_fit.supply_power(known, code), rel=1e-9)
