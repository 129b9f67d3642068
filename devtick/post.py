"""Bench post scripts: python3 -m devtick.post KIND [DIR] [--vdd VOLTS]."""

import argparse
import csv
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from devtick import measure
from devtick.measure import MeasureError
from devtick.wrdata import WaveformError, read_wrdata

CODES = 32
SWEEP_PERIODS = 3
CLOCK_PERIODS = 4
TRIM_DELAY = 5e-6
TRIM_PERIODS = 4
STARTUP_FINAL = 4


class PostError(ValueError):
    pass


def _measured(path, function, *args):
    # name the file, since a sweep reads 32 of them
    try:
        return function(*args)
    except MeasureError as error:
        raise PostError(f"{path}: {error}") from None


# sweep

def sweep(directory, vdd):
    frequencies, energies, powers = [], [], []
    for code in range(CODES):
        path = directory / f"sweep_{code:02d}.dat"
        data = read_wrdata(path, ["v(clk)", "i(vring)", "i(vdd)"])
        time, clock = data["time"], data["v(clk)"]
        ring = -data["i(vring)"]
        total = -(data["i(vring)"] + data["i(vdd)"])

        frequencies.append(_measured(path, measure.frequency, time, clock, vdd, SWEEP_PERIODS))
        energies.append(_measured(path, measure.energy_per_cycle,
                                  time, clock, ring, vdd, SWEEP_PERIODS))
        powers.append(_measured(path, measure.average_power,
                                time, clock, total, vdd, SWEEP_PERIODS))

    ratios = measure.adjacent_ratios(frequencies)
    code_100k = measure.nearest_code(frequencies, 100e3)
    code_1m = measure.nearest_code(frequencies, 1e6)
    code_10m = measure.nearest_code(frequencies, 10e6)
    epc_100k = energies[code_100k]
    worst = max(energies[0], epc_100k, energies[code_10m])

    with open(directory / "sweep_table.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "f_hz", "epc_pj", "p_uw"])
        for code in range(CODES):
            writer.writerow([code, f"{frequencies[code]:.7g}",
                             f"{energies[code] * 1e12:.7g}", f"{powers[code] * 1e6:.7g}"])

    return [
        ("f_bottom_khz", frequencies[0] / 1e3),
        ("f_top_mhz", frequencies[-1] / 1e6),
        ("span_ratio", frequencies[-1] / frequencies[0]),
        ("step_min", ratios.min()),
        ("step_max", ratios.max()),
        ("code_100k", code_100k),
        ("code_1m", code_1m),
        ("code_10m", code_10m),
        ("epc_100k_pj", epc_100k * 1e12),
        ("epc_bottom_ratio", energies[0] / epc_100k),
        ("epc_10m_ratio", energies[code_10m] / epc_100k),
        ("p_1m_uw", powers[code_1m] * 1e6),
        ("epc_worst_pj", worst * 1e12),
    ]


# clock

def clock(directory, vdd):
    path = directory / "clock.dat"
    data = read_wrdata(path, ["v(clk)"])
    time, signal = data["time"], data["v(clk)"]
    frequency = _measured(path, measure.frequency, time, signal, vdd, CLOCK_PERIODS)
    swing = _measured(path, measure.swing_percent, time, signal, vdd, CLOCK_PERIODS)
    return [
        ("swing_pct", swing),
        ("ln_f", math.log(frequency)),
        ("f_mhz", frequency / 1e6),
    ]


def top(directory, vdd):
    path = directory / "top.dat"
    data = read_wrdata(path, ["v(clk)"])
    frequency = _measured(path, measure.frequency, data["time"], data["v(clk)"], vdd, CLOCK_PERIODS)
    return [("f_top_mhz", frequency / 1e6)]


# startup

def startup(directory, vdd):
    paths = sorted(directory.glob("startup_*.dat"))
    if not paths:
        raise PostError(f"{directory}: no startup_*.dat files")

    figures = []
    finals = {}
    for path in paths:
        case = path.stem[len("startup_"):]
        if not re.fullmatch(r"[A-Za-z0-9_]+", case):
            raise PostError(f"{path}: case name '{case}' is not a figure name")
        data = read_wrdata(path, ["v(clk)"])
        edges = _measured(path, measure.rising_edges, data["time"], data["v(clk)"], vdd)
        if len(edges) < 2:
            raise PostError(f"{path}: no clock ({len(edges)} rising edges)")
        periods = np.diff(edges)
        cycles = _measured(path, measure.settled_cycles, periods)
        figures.append((f"start_cycles_{case}", cycles))
        finals[case] = periods[-STARTUP_FINAL:].mean()

    figures.append(("start_cycles", max(value for _, value in figures)))

    # every case must end in the mode of its code's reset case, not with extra edges running
    errors = []
    for case, final in finals.items():
        code = case.split("_")[0]
        reference = f"{code}_reset"
        if reference not in finals:
            raise PostError(f"{directory}: case {case} has no reference case {reference}")
        errors.append(abs(final / finals[reference] - 1) * 100)
    figures.append(("start_mode_err_pct", max(errors)))
    return figures


# trim

def trim(directory, vdd):
    path = directory / "trim.dat"
    data = read_wrdata(path, ["v(clk)", "v(done)"])
    time = data["time"]

    done = _measured(path, measure.rising_edges, time, data["v(done)"], vdd)
    if len(done) == 0:
        raise PostError(f"{path}: done never rises")

    # clock periods from 5 us after done
    edges = _measured(path, measure.rising_edges, time, data["v(clk)"], vdd)
    edges = edges[edges >= done[0] + TRIM_DELAY]
    if len(edges) < TRIM_PERIODS + 1:
        raise PostError(
            f"{path}: {max(len(edges) - 1, 0)} clock periods from {TRIM_DELAY * 1e6:g} us "
            f"after done, {TRIM_PERIODS} needed")

    frequency = (len(edges) - 1) / (edges[-1] - edges[0])
    return [
        ("ratio", frequency / 1e6),
        ("f_mhz", frequency / 1e6),
    ]


KINDS = {"sweep": sweep, "clock": clock, "top": top, "startup": startup, "trim": trim}


def _supply(option):
    if option is not None:
        text, source = option, "--vdd"
    elif os.environ.get("SIGNOFF_VDD"):
        text, source = os.environ["SIGNOFF_VDD"], "SIGNOFF_VDD"
    else:
        raise PostError("no supply voltage: give --vdd or set SIGNOFF_VDD")
    try:
        value = float(text)
    except ValueError:
        raise PostError(f"{source} is '{text}', not a number") from None
    if not (math.isfinite(value) and value > 0):
        raise PostError(f"{source} is '{text}', not a positive voltage")
    return value


def _run_folder(option):
    text = option if option is not None else os.environ.get("SIGNOFF_DIR")
    if not text:
        raise PostError("no run folder: give DIR or set SIGNOFF_DIR")
    directory = Path(text)
    if not directory.is_dir():
        raise PostError(f"{directory}: no such folder")
    return directory


def _format(value):
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    return f"{float(value):.7g}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m devtick.post")
    parser.add_argument("kind", choices=sorted(KINDS))
    parser.add_argument("directory", nargs="?", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--vdd", help="supply voltage in V (default: $SIGNOFF_VDD)")
    args = parser.parse_args(argv)

    try:
        vdd = _supply(args.vdd)
        directory = _run_folder(args.directory)
        figures = KINDS[args.kind](directory, vdd)
    except (PostError, WaveformError, MeasureError, OSError) as error:
        print(f"devtick.post {args.kind}: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        if not math.isfinite(float(value)):
            print(f"devtick.post {args.kind}: {name} is {value}", file=sys.stderr)
            return 1
    print("\n".join(f"{name} = {_format(value)}" for name, value in figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
