import csv
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from devtick import post
from devtick.wrdata import write_wrdata

VDD = 1.8
US = 1e-6
ROOT = Path(__file__).resolve().parents[1]


def clock_wave(rises, end, low=0.0, high=VDD, duty=0.5):
    """PWL clock with mid-swing rising edges at rises, sampled on a coarse grid."""
    rises = np.asarray(rises, dtype=float)
    periods = np.diff(rises)
    highs = duty * np.append(periods, periods[-1] if len(periods) else end)
    edge = 1e-3 * min(periods.min() if len(periods) else end, end)
    times, values = [0.0], [low]
    for rise, width in zip(rises, highs):
        times += [rise - edge / 2, rise + edge / 2, rise + width - edge / 2, rise + width + edge / 2]
        values += [low, high, high, low]
    grid = np.union1d(np.linspace(0.0, end, 50), times)
    grid = grid[grid <= end]
    return grid, np.interp(grid, times, values)


def run(capsys, kind, folder, *options):
    code = post.main([kind, str(folder), *options])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return code, figures, captured.err


def test_vdd_from_the_environment(tmp_path, capsys, monkeypatch):
    write_clock(tmp_path)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    code, figures, error = run(capsys, "clock", tmp_path)
    assert code == 1 and "SIGNOFF_VDD" in error and not figures

    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    code, figures, _ = run(capsys, "clock", tmp_path)
    assert code == 0 and figures["f_mhz"] == pytest.approx(1.0)

    monkeypatch.setenv("SIGNOFF_VDD", "high")
    code, _, error = run(capsys, "clock", tmp_path)
    assert code == 1 and "not a number" in error

    # --vdd wins over the environment
    code, figures, _ = run(capsys, "clock", tmp_path, "--vdd", "1.8")
    assert code == 0 and figures["f_mhz"] == pytest.approx(1.0)


def test_run_folder_from_the_environment(tmp_path, capsys, monkeypatch):
    write_clock(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["clock", "--vdd", "1.8"]) == 0
    assert "f_mhz = 1" in capsys.readouterr().out

    monkeypatch.delenv("SIGNOFF_DIR")
    assert post.main(["clock", "--vdd", "1.8"]) == 1
    assert "no run folder" in capsys.readouterr().err
    assert post.main(["clock", str(tmp_path / "absent"), "--vdd", "1.8"]) == 1


def test_module_entry_point(tmp_path):
    write_clock(tmp_path)
    command = [sys.executable, "-m", "devtick.post", "clock", str(tmp_path), "--vdd", "1.8"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[2] == "f_mhz = 1"

    (tmp_path / "clock.dat").unlink()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0 and "clock.dat" in result.stderr and not result.stdout


# sweep

def sweep_frequencies(small_step_first):
    steps = [1.4] * 31
    steps[4], steps[20] = (1.2, 1.7) if small_step_first else (1.7, 1.2)
    return 5e3 * np.concatenate([[1.0], np.cumprod(steps)])


def write_sweep(folder, frequencies, energies, bias=0.3e-6, duties=None, edges=10):
    """One file a code, with a long first period and constant supply currents, ending just after its last edge."""
    if duties is None:
        duties = np.full(len(frequencies), 0.5)
    for code, (frequency, energy, duty) in enumerate(zip(frequencies, energies, duties)):
        period = 1 / frequency
        rises = period * np.concatenate([[0.5], np.arange(2.0, edges + 1)])
        time, clock = clock_wave(rises, rises[-1] + 0.6 * period, duty=duty)
        ring = energy / (VDD * period)
        write_wrdata(folder / f"sweep_{code:02d}.dat", {
            "time": time,
            "v(clk)": clock,
            "i(vring)": np.full_like(time, -ring),
            "i(vdd)": np.full_like(time, -bias),
        })


def sweep_energies(bottom, at_100k, at_10m, code_100k, code_10m):
    energies = np.full(32, 0.5e-12)
    energies[0], energies[code_100k], energies[code_10m] = bottom, at_100k, at_10m
    return energies


@pytest.mark.parametrize("small_step_first, codes", [(True, (9, 16, 22)), (False, (8, 15, 22))])
def test_sweep_figures(tmp_path, capsys, small_step_first, codes):
    frequencies = sweep_frequencies(small_step_first)
    energies = sweep_energies(1.2e-12, 0.8e-12, 0.9e-12, codes[0], codes[2])
    energies[codes[1]] = 0.7e-12
    write_sweep(tmp_path, frequencies, energies)

    code, figures, error = run(capsys, "sweep", tmp_path, "--vdd", "1.8")
    assert code == 0, error
    assert list(figures) == [
        "f_bottom_khz", "f_top_mhz", "span_ratio", "step_min", "step_max",
        "code_100k", "code_1m", "code_10m", "epc_100k_pj", "epc_bottom_ratio",
        "epc_10m_ratio", "p_1m_uw", "epc_worst_pj", "duty_min_pct", "duty_max_pct"]

    tight = dict(rel=1e-5)
    assert figures["f_bottom_khz"] == pytest.approx(5.0, **tight)
    assert figures["f_top_mhz"] == pytest.approx(frequencies[31] / 1e6, **tight)
    assert figures["span_ratio"] == pytest.approx(frequencies[31] / 5e3, **tight)
    assert figures["step_min"] == pytest.approx(1.2, **tight)
    assert figures["step_max"] == pytest.approx(1.7, **tight)
    assert (figures["code_100k"], figures["code_1m"], figures["code_10m"]) == codes
    assert figures["epc_100k_pj"] == pytest.approx(0.8, **tight)
    assert figures["epc_bottom_ratio"] == pytest.approx(1.2 / 0.8, **tight)
    assert figures["epc_10m_ratio"] == pytest.approx(0.9 / 0.8, **tight)
    assert figures["epc_worst_pj"] == pytest.approx(1.2, **tight)

    # ring power at the 1 MHz code plus the bias branch
    ring_power = 0.7e-12 * frequencies[codes[1]]
    assert figures["p_1m_uw"] == pytest.approx((ring_power + VDD * 0.3e-6) * 1e6, **tight)

    with open(tmp_path / "sweep_table.csv", newline="") as handle:
        rows = list(csv.DictReader(handle))
    assert [int(row["code"]) for row in rows] == list(range(32))
    assert [float(row["f_hz"]) for row in rows] == pytest.approx(frequencies, **tight)
    assert [float(row["epc_pj"]) for row in rows] == pytest.approx(energies * 1e12, **tight)
    powers = (energies * frequencies + VDD * 0.3e-6) * 1e6
    assert [float(row["p_uw"]) for row in rows] == pytest.approx(powers, **tight)
    assert [float(row["duty_pct"]) for row in rows] == pytest.approx([50.0] * 32, rel=1e-4)


@pytest.mark.parametrize("low_code, high_code", [(5, 20), (20, 5)])
def test_sweep_duty_extremes(tmp_path, capsys, low_code, high_code):
    duties = np.full(32, 0.5)
    duties[low_code], duties[high_code] = 0.3, 0.62
    frequencies = sweep_frequencies(True)
    write_sweep(tmp_path, frequencies, sweep_energies(1.2e-12, 0.8e-12, 0.9e-12, 9, 22),
                duties=duties)
    code, figures, error = run(capsys, "sweep", tmp_path, "--vdd", "1.8")
    assert code == 0, error
    assert figures["duty_min_pct"] == pytest.approx(30.0, rel=1e-4)
    assert figures["duty_max_pct"] == pytest.approx(62.0, rel=1e-4)

    with open(tmp_path / "sweep_table.csv", newline="") as handle:
        rows = list(csv.DictReader(handle))
    assert float(rows[low_code]["duty_pct"]) == pytest.approx(30.0, rel=1e-4)
    assert float(rows[high_code]["duty_pct"]) == pytest.approx(62.0, rel=1e-4)


@pytest.mark.parametrize("energies, worst", [
    ((1.2e-12, 0.8e-12, 0.9e-12), 1.2),
    ((0.6e-12, 1.1e-12, 0.7e-12), 1.1),
    ((0.6e-12, 0.8e-12, 1.5e-12), 1.5),
])
def test_sweep_worst_energy(tmp_path, capsys, energies, worst):
    frequencies = sweep_frequencies(True)
    write_sweep(tmp_path, frequencies, sweep_energies(*energies, 9, 22))
    code, figures, error = run(capsys, "sweep", tmp_path, "--vdd", "1.8")
    assert code == 0, error
    assert figures["epc_worst_pj"] == pytest.approx(worst, rel=1e-5)


@pytest.mark.parametrize("other", [1, 12, 31])
def test_sweep_worst_energy_of_the_row_codes_only(tmp_path, capsys, other):
    # the limit row takes the bottom, 100 kHz and 10 MHz codes; a higher energy at another code is no part of it
    energies = sweep_energies(0.6e-12, 0.8e-12, 0.7e-12, 9, 22)
    energies[other] = 2.0e-12
    write_sweep(tmp_path, sweep_frequencies(True), energies)
    code, figures, error = run(capsys, "sweep", tmp_path, "--vdd", "1.8")
    assert code == 0, error
    assert figures["epc_worst_pj"] == pytest.approx(0.8, rel=1e-5)


def test_sweep_energy_follows_vdd(tmp_path, capsys):
    frequencies = sweep_frequencies(True)
    write_sweep(tmp_path, frequencies, sweep_energies(1.2e-12, 0.8e-12, 0.9e-12, 9, 22))
    code, figures, _ = run(capsys, "sweep", tmp_path, "--vdd", "0.9")
    assert code == 0
    assert figures["epc_100k_pj"] == pytest.approx(0.4, rel=1e-5)


def test_sweep_fails_on_bad_input(tmp_path, capsys):
    frequencies = sweep_frequencies(True)
    write_sweep(tmp_path, frequencies, sweep_energies(1.2e-12, 0.8e-12, 0.9e-12, 9, 22))

    # ngspice's own sign on the ring supply
    ring_file = tmp_path / "sweep_03.dat"
    good = ring_file.read_text()
    ring_file.write_text(good.replace(" -", "  "))
    code, figures, error = run(capsys, "sweep", tmp_path, "--vdd", "1.8")
    assert code == 1 and "sweep_03.dat" in error and "delivered" in error and not figures
    ring_file.write_text(good)

    # garbled number
    lines = good.splitlines()
    lines[5] = lines[5].replace("e-", "x-", 1)
    ring_file.write_text("\n".join(lines) + "\n")
    code, figures, error = run(capsys, "sweep", tmp_path, "--vdd", "1.8")
    assert code == 1 and "sweep_03.dat:6" in error and not figures

    # short row
    lines = good.splitlines()
    lines[7] = " ".join(lines[7].split()[:3])
    ring_file.write_text("\n".join(lines) + "\n")
    code, _, error = run(capsys, "sweep", tmp_path, "--vdd", "1.8")
    assert code == 1 and "columns" in error
    ring_file.write_text(good)

    # missing vector
    (tmp_path / "sweep_20.dat").write_text(good.replace("i(vdd)", "i(vxx)"))
    code, _, error = run(capsys, "sweep", tmp_path, "--vdd", "1.8")
    assert code == 1 and "i(vdd)" in error

    # missing file
    (tmp_path / "sweep_20.dat").unlink()
    code, _, error = run(capsys, "sweep", tmp_path, "--vdd", "1.8")
    assert code == 1 and "sweep_20.dat" in error


@pytest.mark.parametrize("edges", [8, 16])
def test_sweep_records_of_either_length(tmp_path, capsys, edges):
    frequencies = sweep_frequencies(True)
    write_sweep(tmp_path, frequencies, sweep_energies(1.2e-12, 0.8e-12, 0.9e-12, 9, 22), edges=edges)
    code, figures, error = run(capsys, "sweep", tmp_path, "--vdd", "1.8")
    assert code == 0, error
    # the long first period is not among the last three
    assert figures["f_bottom_khz"] == pytest.approx(5.0, rel=1e-5)


def write_clock_record(path, rises, end):
    """A record of one code with the given rising edges and constant supply currents."""
    time, clock = clock_wave(rises, end)
    write_wrdata(path, {"time": time, "v(clk)": clock,
                        "i(vring)": -np.ones_like(time) * 1e-6,
                        "i(vdd)": -np.ones_like(time) * 1e-7})


def test_a_sweep_record_of_four_edges_fails(tmp_path, capsys):
    # the deck stops at the eighth edge from 100 kHz up; a record that ends at the fourth is a stalled clock
    frequencies = sweep_frequencies(True)
    write_sweep(tmp_path, frequencies, sweep_energies(1.2e-12, 0.8e-12, 0.9e-12, 9, 22), edges=4)
    code, figures, error = run(capsys, "sweep", tmp_path, "--vdd", "1.8")
    assert code == 1 and "stalled" in error and not figures


def test_a_mismatch_sample_stops_at_the_fourth_edge(tmp_path, capsys, monkeypatch):
    # the same records as above are whole for a sample, which signoff gives a seed
    frequencies = sweep_frequencies(True)
    write_sweep(tmp_path, frequencies, sweep_energies(1.2e-12, 0.8e-12, 0.9e-12, 9, 22), edges=4)
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    code, figures, error = run(capsys, "sweep", tmp_path, "--vdd", "1.8")
    assert code == 0, error
    assert figures["f_bottom_khz"] == pytest.approx(5.0, rel=1e-5)

    # but three edges are a stalled clock there too
    write_sweep(tmp_path, frequencies, sweep_energies(1.2e-12, 0.8e-12, 0.9e-12, 9, 22), edges=3)
    code, figures, error = run(capsys, "sweep", tmp_path, "--vdd", "1.8")
    assert code == 1 and "needed" in error and not figures


def test_a_low_code_record_of_one_edge_fails(tmp_path, capsys):
    # below 100 kHz the deck stops at the second edge; a record that ends at the first is a stalled clock
    frequencies = sweep_frequencies(True)
    write_sweep(tmp_path, frequencies, sweep_energies(1.2e-12, 0.8e-12, 0.9e-12, 9, 22))
    write_clock_record(tmp_path / "sweep_05.dat", [1e-3], 1.5e-3)
    code, figures, error = run(capsys, "sweep", tmp_path, "--vdd", "1.8")
    assert code == 1 and "sweep_05.dat" in error and "1 needed" in error and not figures


@pytest.mark.parametrize("code", [0, 17, 31])
def test_sweep_fails_on_a_stalled_code(tmp_path, capsys, code):
    frequencies = sweep_frequencies(True)
    write_sweep(tmp_path, frequencies, sweep_energies(1.2e-12, 0.8e-12, 0.9e-12, 9, 22))

    # five edges, then the run goes on to its time limit with clk low
    period = 1 / frequencies[code]
    time, clock = clock_wave(period * np.array([0.5, 2.0, 3.0, 4.0, 5.0]), 40 * period)
    write_wrdata(tmp_path / f"sweep_{code:02d}.dat", {
        "time": time, "v(clk)": clock,
        "i(vring)": np.full_like(time, -1e-6), "i(vdd)": np.full_like(time, -1e-7)})
    result, figures, error = run(capsys, "sweep", tmp_path, "--vdd", "1.8")
    assert result == 1 and f"sweep_{code:02d}.dat" in error and "stalled" in error
    assert not figures


def test_sweep_needs_three_periods(tmp_path, capsys):
    frequencies = sweep_frequencies(True)
    write_sweep(tmp_path, frequencies, sweep_energies(1.2e-12, 0.8e-12, 0.9e-12, 9, 22))
    write_clock_record(tmp_path / "sweep_31.dat", [1e-3, 2e-3, 3e-3], 3.5e-3)
    code, _, error = run(capsys, "sweep", tmp_path, "--vdd", "1.8")
    assert code == 1 and "sweep_31.dat" in error and "3 needed" in error


def test_a_low_code_is_measured_over_its_one_period(tmp_path, capsys):
    # a record of code 0 stopped at its third edge: the short first period is not the one measured
    frequencies = sweep_frequencies(True)
    write_sweep(tmp_path, frequencies, sweep_energies(1.2e-12, 0.8e-12, 0.9e-12, 9, 22))
    write_clock_record(tmp_path / "sweep_00.dat", [1e-3, 1.5e-3, 2.5e-3], 2.6e-3)
    code, figures, error = run(capsys, "sweep", tmp_path, "--vdd", "1.8")
    assert code == 0, error
    assert figures["f_bottom_khz"] == pytest.approx(1.0, rel=1e-5)


# part of the sweep

def read_part_case():
    with open(ROOT / "tests/cases/sweep_part.csv", newline="") as handle:
        rows = list(csv.DictReader(handle))
    return np.array([float(row["f_hz"]) for row in rows]), np.array([float(row["duty_pct"]) for row in rows]) / 100


def write_part(folder, frequencies, duties):
    write_sweep(folder, frequencies, np.full(len(frequencies), 1e-12), duties=duties)


def set_codes(monkeypatch, **settings):
    # signoff passes the deck's changed parameters to the post as SIGNOFF_<NAME>
    for name in ("code_first", "code_last", "code_stride", "stop_edges", "low_edges", "sample_edges", "seed"):
        monkeypatch.delenv(f"SIGNOFF_{name.upper()}", raising=False)
    for name, value in settings.items():
        monkeypatch.setenv(f"SIGNOFF_{name.upper()}", value)


def test_sweep_part_figures(tmp_path, capsys, monkeypatch):
    # codes 0 to 12 with the smallest step from 10 to 11 (1.08), the largest from 7 to 8 (1.9),
    # and clk high for 41.5% at code 3 and 58.2% at code 9
    frequencies, duties = read_part_case()
    write_part(tmp_path, frequencies, duties)
    set_codes(monkeypatch, code_last="12")
    code, figures, error = run(capsys, "sweep_part", tmp_path, "--vdd", "1.8")
    assert code == 0, error

    names = ["step_min", "step_max", "duty_min_pct", "duty_max_pct"]
    names += [f"f_khz_{code:02d}" for code in range(13)]
    names += [f"step_{code:02d}_{code + 1:02d}" for code in range(12)]
    names += [f"duty_pct_{code:02d}" for code in range(13)]
    assert list(figures) == names

    tight = dict(rel=1e-5)
    assert figures["step_min"] == pytest.approx(1.08, **tight)
    assert figures["step_max"] == pytest.approx(1.9, **tight)
    assert figures["duty_min_pct"] == pytest.approx(41.5, rel=1e-4)
    assert figures["duty_max_pct"] == pytest.approx(58.2, rel=1e-4)
    assert figures["f_khz_00"] == pytest.approx(4.0, **tight)
    assert figures["f_khz_12"] == pytest.approx(88.18801501, **tight)
    assert figures["step_07_08"] == pytest.approx(1.9, **tight)
    assert figures["step_10_11"] == pytest.approx(1.08, **tight)
    assert figures["duty_pct_03"] == pytest.approx(41.5, rel=1e-4)
    assert not (tmp_path / "sweep_table.csv").exists()


def test_sweep_part_judges_only_the_codes_that_ran(tmp_path, capsys, monkeypatch):
    # a record of code 13 left from a longer run is no part of the figures
    frequencies, duties = read_part_case()
    write_part(tmp_path, np.append(frequencies, frequencies[-1] * 3.0), np.append(duties, 0.2))
    set_codes(monkeypatch, code_last="12.0")
    code, figures, error = run(capsys, "sweep_part", tmp_path, "--vdd", "1.8")
    assert code == 0, error
    assert figures["step_max"] == pytest.approx(1.9, rel=1e-5)
    assert figures["duty_min_pct"] == pytest.approx(41.5, rel=1e-4)
    assert "f_khz_13" not in figures


def test_sweep_part_from_code_first(tmp_path, capsys, monkeypatch):
    frequencies, duties = read_part_case()
    write_part(tmp_path, frequencies, duties)
    set_codes(monkeypatch, code_first="8", code_last="12")
    code, figures, error = run(capsys, "sweep_part", tmp_path, "--vdd", "1.8")
    assert code == 0, error
    assert figures["step_min"] == pytest.approx(1.08, rel=1e-5)
    assert figures["step_max"] == pytest.approx(1.4, rel=1e-5)
    assert figures["duty_min_pct"] == pytest.approx(50.0, rel=1e-4)
    assert [name for name in figures if name.startswith("f_khz_")] == [f"f_khz_{code:02d}" for code in range(8, 13)]


@pytest.mark.parametrize("settings, message", [
    ({}, "SIGNOFF_CODE_LAST is not set"),
    ({"code_last": "twelve"}, "not a number"),
    ({"code_last": "12.5"}, "not a whole number"),
    ({"code_last": "32"}, "not a whole number"),
    ({"code_last": "12", "code_stride": "2"}, "adjacent ratios need every code"),
    ({"code_last": "4", "code_first": "4"}, "two codes or more"),
])
def test_sweep_part_needs_its_codes(tmp_path, capsys, monkeypatch, settings, message):
    frequencies, duties = read_part_case()
    write_part(tmp_path, frequencies, duties)
    set_codes(monkeypatch, **settings)
    code, figures, error = run(capsys, "sweep_part", tmp_path, "--vdd", "1.8")
    assert code == 1 and message in error and not figures


def write_one_period(folder, frequencies, duties):
    # a record of a run stopped at the second rising edge, one period after the first
    for code, (frequency, duty) in enumerate(zip(frequencies, duties)):
        period = 1 / frequency
        time, clock = clock_wave(period * np.array([1.0, 2.0]), 2.01 * period, duty=duty)
        write_wrdata(folder / f"sweep_{code:02d}.dat", {
            "time": time, "v(clk)": clock,
            "i(vring)": np.full_like(time, -1e-6), "i(vdd)": np.full_like(time, -1e-7)})


def test_sweep_part_stopped_at_the_second_edge(tmp_path, capsys, monkeypatch):
    frequencies, duties = read_part_case()
    write_one_period(tmp_path, frequencies, duties)
    set_codes(monkeypatch, code_last="12", stop_edges="2")
    code, figures, error = run(capsys, "sweep_part", tmp_path, "--vdd", "1.8")
    assert code == 0, error
    assert figures["step_min"] == pytest.approx(1.08, rel=1e-5)
    assert figures["step_max"] == pytest.approx(1.9, rel=1e-5)
    assert figures["duty_min_pct"] == pytest.approx(41.5, rel=1e-4)
    assert figures["duty_max_pct"] == pytest.approx(58.2, rel=1e-4)
    assert figures["f_khz_08"] == pytest.approx(33.23385, rel=1e-5)

    # the same records read as a run to the eighth edge from 100 kHz up hold too few periods there
    set_codes(monkeypatch, code_last="12", stop_edges="8")
    code, figures, error = run(capsys, "sweep_part", tmp_path, "--vdd", "1.8")
    assert code == 1 and "sweep_10.dat" in error and "3 needed" in error and not figures

    # and read as a run to the fourth edge below 100 kHz, they end two edges early there
    set_codes(monkeypatch, code_last="12", stop_edges="2", low_edges="4")
    code, figures, error = run(capsys, "sweep_part", tmp_path, "--vdd", "1.8")
    assert code == 1 and "sweep_00.dat" in error and "needed" in error and not figures


@pytest.mark.parametrize("stop_edges", ["1", "0", "2.5"])
def test_sweep_part_needs_two_edges(tmp_path, capsys, monkeypatch, stop_edges):
    frequencies, duties = read_part_case()
    write_one_period(tmp_path, frequencies, duties)
    set_codes(monkeypatch, code_last="12", stop_edges=stop_edges)
    code, figures, error = run(capsys, "sweep_part", tmp_path, "--vdd", "1.8")
    assert code == 1 and "stop_edges" in error.lower() and not figures


def test_sweep_part_fails_on_a_missing_record(tmp_path, capsys, monkeypatch):
    frequencies, duties = read_part_case()
    write_part(tmp_path, frequencies, duties)
    (tmp_path / "sweep_12.dat").unlink()
    set_codes(monkeypatch, code_last="12")
    code, figures, error = run(capsys, "sweep_part", tmp_path, "--vdd", "1.8")
    assert code == 1 and "sweep_12.dat" in error and not figures


def test_sweep_part_fails_on_a_stalled_code(tmp_path, capsys, monkeypatch):
    frequencies, duties = read_part_case()
    write_part(tmp_path, frequencies, duties)
    period = 1 / frequencies[7]
    time, clock = clock_wave(period * np.array([0.5, 2.0, 3.0, 4.0, 5.0]), 40 * period)
    write_wrdata(tmp_path / "sweep_07.dat", {
        "time": time, "v(clk)": clock,
        "i(vring)": np.full_like(time, -1e-6), "i(vdd)": np.full_like(time, -1e-7)})
    set_codes(monkeypatch, code_last="12")
    code, figures, error = run(capsys, "sweep_part", tmp_path, "--vdd", "1.8")
    assert code == 1 and "sweep_07.dat" in error and "stalled" in error and not figures


# clock

def write_clock(folder, last_period=1 * US, name="clock.dat", duty=0.5):
    # two slow periods, then the settled ones, up to the eighth edge
    rises = np.concatenate([[1, 3, 5] * np.array(US), 5 * US + last_period * np.arange(1, 6)])
    time, values = clock_wave(rises, rises[-1] + 0.7 * last_period, low=0.05, high=1.75, duty=duty)
    # overshoot on the first edge, outside the last four periods
    values[np.argmin(np.abs(time - rises[0]))] = 2.4
    write_wrdata(folder / name, {"time": time, "v(clk)": values})


def test_clock_figures(tmp_path, capsys):
    write_clock(tmp_path)
    code, figures, error = run(capsys, "clock", tmp_path, "--vdd", "1.8")
    assert code == 0, error
    assert list(figures) == ["swing_pct", "ln_f", "f_mhz", "duty_pct"]
    assert figures["swing_pct"] == pytest.approx(100 * 1.7 / 1.8, rel=1e-6)
    assert figures["f_mhz"] == pytest.approx(1.0, rel=1e-6)
    assert figures["ln_f"] == pytest.approx(math.log(1e6), abs=1e-5)
    assert figures["duty_pct"] == pytest.approx(50.0, rel=1e-4)


def test_clock_duty(tmp_path, capsys):
    write_clock(tmp_path, duty=0.3)
    code, figures, error = run(capsys, "clock", tmp_path, "--vdd", "1.8")
    assert code == 0, error
    assert figures["duty_pct"] == pytest.approx(30.0, rel=1e-4)


def test_clock_that_stops_fails(tmp_path, capsys):
    # six rising edges at 1 MHz, then clk held low until 60 us
    time, values = clock_wave(np.arange(1, 7) * US, 60 * US)
    write_wrdata(tmp_path / "clock.dat", {"time": time, "v(clk)": values})
    code, figures, error = run(capsys, "clock", tmp_path, "--vdd", "1.8")
    assert code == 1 and "stalled" in error and "6 rising edges" in error and not figures

    # all eight edges, then held low
    time, values = clock_wave(np.arange(1, 9) * US, 60 * US)
    write_wrdata(tmp_path / "clock.dat", {"time": time, "v(clk)": values})
    code, figures, error = run(capsys, "clock", tmp_path, "--vdd", "1.8")
    assert code == 1 and "stalled" in error and "before the end" in error and not figures


@pytest.mark.parametrize("tail, passes", [(1.4, True), (1.6, False)])
def test_clock_tail_after_the_last_edge(tmp_path, capsys, tail, passes):
    rises = np.arange(1, 9) * US
    time, values = clock_wave(rises, rises[-1] + tail * US)
    write_wrdata(tmp_path / "clock.dat", {"time": time, "v(clk)": values})
    code, figures, error = run(capsys, "clock", tmp_path, "--vdd", "1.8")
    assert (code == 0) == passes, error
    assert bool(figures) == passes


def test_clock_frequency_follows_the_period(tmp_path, capsys):
    write_clock(tmp_path, last_period=0.5 * US)
    code, figures, _ = run(capsys, "clock", tmp_path, "--vdd", "1.8")
    assert code == 0
    assert figures["f_mhz"] == pytest.approx(2.0, rel=1e-6)
    assert figures["ln_f"] == pytest.approx(math.log(2e6), abs=1e-5)


def test_clock_fails_on_bad_input(tmp_path, capsys):
    code, _, error = run(capsys, "clock", tmp_path, "--vdd", "1.8")
    assert code == 1 and "clock.dat" in error

    write_clock(tmp_path)
    path = tmp_path / "clock.dat"
    lines = path.read_text().splitlines()
    lines[10] += " 1.0"
    path.write_text("\n".join(lines) + "\n")
    code, figures, error = run(capsys, "clock", tmp_path, "--vdd", "1.8")
    assert code == 1 and "clock.dat:11" in error and not figures

    time, values = clock_wave([1 * US, 2 * US, 3 * US, 4 * US], 4.5 * US)
    write_wrdata(path, {"time": time, "v(clk)": values})
    code, _, error = run(capsys, "clock", tmp_path, "--vdd", "1.8")
    assert code == 1 and "4 needed" in error


# top

def write_top(folder, edges=16, end_after=0.3):
    period = 0.025 * US
    rises = 1.2 * US + period * np.arange(edges)
    time, values = clock_wave(rises, rises[-1] + end_after * period)
    write_wrdata(folder / "top.dat", {"time": time, "v(clk)": values})


def test_top_figures(tmp_path, capsys):
    write_top(tmp_path)
    code, figures, error = run(capsys, "top", tmp_path, "--vdd", "1.8")
    assert code == 0, error
    assert figures == {"f_top_mhz": pytest.approx(40.0, rel=1e-6)}


@pytest.mark.parametrize("edges, end_after", [(15, 0.3), (16, 400)])
def test_top_that_stops_fails(tmp_path, capsys, edges, end_after):
    write_top(tmp_path, edges, end_after)
    code, figures, error = run(capsys, "top", tmp_path, "--vdd", "1.8")
    assert code == 1 and "top.dat" in error and "stalled" in error and not figures


# startup

def write_startup(folder, case, periods, end_after=0.3 * US):
    rises = 1 * US + np.concatenate([[0.0], np.cumsum(periods)])
    time, values = clock_wave(rises, rises[-1] + end_after)
    write_wrdata(folder / f"startup_{case}.dat", {"time": time, "v(clk)": values})


def started(leading, period):
    """Fifteen periods, as the deck stops at the sixteenth edge: the leading ones, then 1 us."""
    return [period] * leading + [1.0 * US] * (15 - leading)


SETTLED = started(0, 1.0 * US)


@pytest.mark.parametrize("first, second, worst", [(3, 6, 6), (6, 3, 6), (0, 2, 2)])
def test_startup_worst_case(tmp_path, capsys, first, second, worst):
    write_startup(tmp_path, "c00_reset", started(first, 1.6 * US))
    write_startup(tmp_path, "c31_reset", started(second, 0.7 * US))
    code, figures, error = run(capsys, "startup", tmp_path, "--vdd", "1.8")
    assert code == 0, error
    times = {"start_time_us_c00_reset": first * 1.6, "start_time_us_c31_reset": second * 0.7}
    assert figures == pytest.approx({
        "start_cycles_c00_reset": first, "start_cycles_c31_reset": second, "start_cycles": worst,
        "start_mode_err_pct": 0.0, **times, "start_time_us": max(times.values())})


def test_startup_time_from_en_and_from_the_ramp(tmp_path, capsys):
    # en rises at 1 us in the reset case; the power-up case counts from the ramp's start at 0
    write_startup(tmp_path, "c00_reset", started(2, 5.0 * US))
    write_startup(tmp_path, "c00_powerup", started(3, 2.0 * US))
    code, figures, error = run(capsys, "startup", tmp_path, "--vdd", "1.8")
    assert code == 0, error
    assert figures["start_time_us_c00_reset"] == pytest.approx(10.0, abs=0.01)
    assert figures["start_time_us_c00_powerup"] == pytest.approx(7.0, abs=0.01)
    assert figures["start_time_us"] == pytest.approx(10.0, abs=0.01)


@pytest.mark.parametrize("first, second, worst", [(1.0, 1 / 3, 66.7), (1 / 3, 1.0, 200.0)])
def test_startup_mode_error(tmp_path, capsys, first, second, worst):
    # a case that ends with three edges running has a third of the reset case's period
    write_startup(tmp_path, "c00_reset", [first * US] * 15)
    write_startup(tmp_path, "c00_powerup", [second * US] * 15)
    write_startup(tmp_path, "c31_reset", [0.5 * US] * 15)
    write_startup(tmp_path, "c31_cmlow", [0.52 * US] * 15)
    code, figures, error = run(capsys, "startup", tmp_path, "--vdd", "1.8")
    assert code == 0, error
    assert figures["start_mode_err_pct"] == pytest.approx(worst, abs=0.05)


def test_startup_mode_from_the_last_periods(tmp_path, capsys):
    # the power-up case starts at three times the period and ends in the reset case's mode
    write_startup(tmp_path, "c00_reset", [1.0 * US] * 15)
    write_startup(tmp_path, "c00_powerup", started(4, 3.0 * US))
    code, figures, error = run(capsys, "startup", tmp_path, "--vdd", "1.8")
    assert code == 0, error
    assert figures["start_cycles_c00_powerup"] == 4
    assert figures["start_mode_err_pct"] == pytest.approx(0.0, abs=1e-6)


def test_startup_mode_from_the_mean_of_the_last_four(tmp_path, capsys):
    # both cases alternate by 1.5% about 1 us in opposite phase: their means agree, their last periods are 3% apart
    write_startup(tmp_path, "c00_reset", [1.0 * US] * 11 + [1.015 * US, 0.985 * US] * 2)
    write_startup(tmp_path, "c00_cmlow", [1.0 * US] * 11 + [0.985 * US, 1.015 * US] * 2)
    code, figures, error = run(capsys, "startup", tmp_path, "--vdd", "1.8")
    assert code == 0, error
    assert figures["start_cycles_c00_cmlow"] == 0
    assert figures["start_mode_err_pct"] == pytest.approx(0.0, abs=1e-4)


@pytest.mark.parametrize("case", ["c00_power-up", "c00_power.up", "c00_power up"])
def test_startup_case_name_must_be_a_figure_name(tmp_path, capsys, case):
    write_startup(tmp_path, "c00_reset", SETTLED)
    write_startup(tmp_path, case, SETTLED)
    code, figures, error = run(capsys, "startup", tmp_path, "--vdd", "1.8")
    assert code == 1 and f"case name '{case}' is not a figure name" in error and not figures


@pytest.mark.parametrize("periods, end_after", [([1.0 * US] * 12, 0.3 * US), (SETTLED, 30 * US)])
def test_startup_that_stops_fails(tmp_path, capsys, periods, end_after):
    write_startup(tmp_path, "c00_reset", SETTLED)
    write_startup(tmp_path, "c00_cmhigh", periods, end_after)
    code, figures, error = run(capsys, "startup", tmp_path, "--vdd", "1.8")
    assert code == 1 and "startup_c00_cmhigh.dat" in error and "stalled" in error
    assert not figures


def test_startup_needs_reset_case(tmp_path, capsys):
    write_startup(tmp_path, "c00_powerup", SETTLED)
    code, figures, error = run(capsys, "startup", tmp_path, "--vdd", "1.8")
    assert code == 1 and "c00_reset" in error and not figures


def test_startup_fails_on_bad_input(tmp_path, capsys):
    code, _, error = run(capsys, "startup", tmp_path, "--vdd", "1.8")
    assert code == 1 and "no startup_" in error

    write_startup(tmp_path, "q0_c00", started(2, 1.5 * US))
    time = np.linspace(0.0, 10 * US, 20)
    write_wrdata(tmp_path / "startup_q1_c00.dat", {"time": time, "v(clk)": np.full_like(time, 1.8)})
    code, figures, error = run(capsys, "startup", tmp_path, "--vdd", "1.8")
    assert code == 1 and "startup_q1_c00.dat: no clock" in error and not figures

    write_startup(tmp_path, "q1_c00", [1.5 * US] * 4)
    code, _, error = run(capsys, "startup", tmp_path, "--vdd", "1.8")
    assert code == 1 and "too few" in error

    write_startup(tmp_path, "q1_c00", started(2, 1.5 * US))
    path = tmp_path / "startup_q1_c00.dat"
    path.write_text(path.read_text().replace("v(clk)", "v(out)"))
    code, _, error = run(capsys, "startup", tmp_path, "--vdd", "1.8")
    assert code == 1 and "no vector 'v(clk)'" in error

    path.write_text("")
    code, _, error = run(capsys, "startup", tmp_path, "--vdd", "1.8")
    assert code == 1 and "empty" in error


# trim

def write_trim(folder, done_at=20 * US, done_level=VDD, after=0.8 * US, last_edges=7,
               reference="1.0E+06", done_low=None):
    """Clock at 0.7 us, then 0.5 us while done is settling, then last_edges edges after, and the run log.

    done_low, a (fall, rise) pair, takes done low again between the two times.
    """
    rises = np.concatenate([
        np.arange(1.0, 19.5, 0.7) * US,
        np.arange(20.1, 24.7, 0.5) * US,
        25.1 * US + after * np.arange(last_edges),
    ])
    time, clock = clock_wave(rises, rises[-1] + 0.3 * after)
    done = np.where(time < done_at, 0.0, done_level)
    if done_low is not None:
        done = np.where((time >= done_low[0]) & (time < done_low[1]), 0.0, done)
    write_wrdata(folder / "trim.dat", {"time": time, "v(clk)": clock, "v(done)": done})
    write_run_log(folder, reference)


def write_run_log(folder, reference):
    lines = ["Circuit: * trim", "No. of Data Rows : 44131"]
    if reference is not None:
        lines.append(f"trim_reference_hz = {reference}")
    lines += ["trim_code = 13", "trim_miss = 0"]
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def test_trim_figures(tmp_path, capsys):
    write_trim(tmp_path)
    code, figures, error = run(capsys, "trim", tmp_path, "--vdd", "1.8")
    assert code == 0, error
    assert figures == pytest.approx({"ratio": 1.25, "f_mhz": 1.25}, rel=1e-6)

    write_trim(tmp_path, after=1.6 * US)
    code, figures, _ = run(capsys, "trim", tmp_path, "--vdd", "1.8")
    assert figures["ratio"] == pytest.approx(0.625, rel=1e-6)


@pytest.mark.parametrize("reference, ratio", [("2.5E+06", 0.5), ("500000", 2.5), ("1e6", 1.25)])
def test_trim_ratio_follows_the_reference(tmp_path, capsys, reference, ratio):
    write_trim(tmp_path, reference=reference)
    code, figures, error = run(capsys, "trim", tmp_path, "--vdd", "1.8")
    assert code == 0, error
    assert figures["ratio"] == pytest.approx(ratio, rel=1e-6)
    assert figures["f_mhz"] == pytest.approx(1.25, rel=1e-6)


@pytest.mark.parametrize("reference, message", [
    (None, "0 trim_reference_hz lines"),
    ("", "positive frequency"),
    ("$&fref", "positive frequency"),
    ("1 MHz", "positive frequency"),
    ("0", "positive frequency"),
    ("-1e6", "positive frequency"),
    ("nan", "positive frequency"),
])
def test_trim_fails_without_its_reference(tmp_path, capsys, reference, message):
    write_trim(tmp_path, reference=reference)
    code, figures, error = run(capsys, "trim", tmp_path, "--vdd", "1.8")
    assert code == 1 and "run.log" in error and message in error and not figures


def test_trim_fails_on_a_repeated_or_missing_log(tmp_path, capsys):
    write_trim(tmp_path)
    path = tmp_path / "run.log"
    path.write_text(path.read_text() + "trim_reference_hz = 2e6\n")
    code, figures, error = run(capsys, "trim", tmp_path, "--vdd", "1.8")
    assert code == 1 and "2 trim_reference_hz lines" in error and not figures

    path.unlink()
    code, figures, error = run(capsys, "trim", tmp_path, "--vdd", "1.8")
    assert code == 1 and "run.log" in error and not figures


def test_trim_needs_five_edges_after_done(tmp_path, capsys):
    # edges from 25.1 us, 5 us after done at 20 us: five edges give the four periods
    write_trim(tmp_path, last_edges=5)
    code, figures, error = run(capsys, "trim", tmp_path, "--vdd", "1.8")
    assert code == 0, error
    assert figures["f_mhz"] == pytest.approx(1.25, rel=1e-6)

    write_trim(tmp_path, last_edges=4)
    code, figures, error = run(capsys, "trim", tmp_path, "--vdd", "1.8")
    assert code == 1 and "3 clock periods" in error and "4 needed" in error and not figures


def test_trim_waits_after_done(tmp_path, capsys):
    # done at 15 us lets in the 0.5 us periods from 20.1 us, so 16 periods in 9.8 us
    write_trim(tmp_path, done_at=15 * US)
    code, figures, _ = run(capsys, "trim", tmp_path, "--vdd", "1.8")
    assert code == 0
    assert figures["f_mhz"] == pytest.approx(16 / 9.8, rel=1e-6)


def test_trim_timed_from_the_first_rise_of_done(tmp_path, capsys):
    # done rises at 15 us, drops at 17 us and rises again at 20 us: the window opens 5 us after the first rise,
    # so it takes in the 0.5 us periods from 20.1 us, 16 periods in 9.8 us
    write_trim(tmp_path, done_at=15 * US, done_low=(17 * US, 20 * US))
    code, figures, error = run(capsys, "trim", tmp_path, "--vdd", "1.8")
    assert code == 0, error
    assert figures["f_mhz"] == pytest.approx(16 / 9.8, rel=1e-6)


def test_trim_fails_on_bad_input(tmp_path, capsys):
    code, _, error = run(capsys, "trim", tmp_path, "--vdd", "1.8")
    assert code == 1 and "trim.dat" in error

    write_trim(tmp_path, done_at=1.0)
    code, figures, error = run(capsys, "trim", tmp_path, "--vdd", "1.8")
    assert code == 1 and "done never rises" in error and not figures

    write_trim(tmp_path, done_level=0.6)
    code, _, error = run(capsys, "trim", tmp_path, "--vdd", "1.8")
    assert code == 1 and "done never rises" in error

    write_trim(tmp_path, done_at=-1.0)
    code, _, error = run(capsys, "trim", tmp_path, "--vdd", "1.8")
    assert code == 1 and "done never rises" in error

    write_trim(tmp_path, done_at=27 * US)
    code, _, error = run(capsys, "trim", tmp_path, "--vdd", "1.8")
    assert code == 1 and "4 needed" in error

    path = tmp_path / "trim.dat"
    write_trim(tmp_path)
    path.write_text(path.read_text().replace(" v(done)", " "))
    code, _, error = run(capsys, "trim", tmp_path, "--vdd", "1.8")
    assert code == 1 and "columns" in error
