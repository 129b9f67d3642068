"""Bench post scripts: python3 -m devtick.post KIND [DIR] [--vdd VOLTS]."""

import argparse
import csv
import math
import os
import re
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from devtick import measure
from devtick.measure import MeasureError
from devtick.wrdata import WaveformError, read_wrdata

CODES = 32


class PostError(ValueError):
    pass


def _measured(path, function, *args, **options):
    # name the file, since a sweep reads 32 of them
    try:
        return function(*args, **options)
    except MeasureError as error:
        raise PostError(f"{path}: {error}") from None


# sweep

SWEEP_PERIODS = 3
# From 100 kHz up the deck stops at the eighth rising edge, or at the sixteenth when it doubles the
# run, so the three periods measured come after the three that vbiasp's settling slows. A mismatch
# sample, judged on adjacent ratios alone, stops at the fourth. Below 100 kHz, from code 0 to code 9
# by the deck's guess of the frequency, the first period is settled and the deck stops at the second
# edge.
SWEEP_STOP_EDGES = 8
SWEEP_SAMPLE_EDGES = 4
SWEEP_LOW_EDGES = 2
SWEEP_LOW_CODES = 10


def sweep_edges(code, stop_edges=SWEEP_STOP_EDGES, low_edges=SWEEP_LOW_EDGES):
    """Rising edges at which the deck stops the code's run."""
    return low_edges if code < SWEEP_LOW_CODES else stop_edges


def sweep_periods(edges):
    return min(SWEEP_PERIODS, edges - 1)


class CodeFigures(NamedTuple):
    frequency: float
    energy: float
    power: float
    duty: float


def sweep_record(directory, code):
    return directory / f"sweep_{code:02d}.dat"


def sweep_code(path, vdd, periods=SWEEP_PERIODS, stop_edges=SWEEP_STOP_EDGES):
    """Frequency, ring energy per cycle, supply power and duty of one code's record."""
    data = read_wrdata(path, ["v(clk)", "i(vring)", "i(vdd)"])
    time, clock = data["time"], data["v(clk)"]
    ring = -data["i(vring)"]
    total = -(data["i(vring)"] + data["i(vdd)"])

    figures = CodeFigures(
        frequency=_measured(path, measure.frequency, time, clock, vdd, periods),
        energy=_measured(path, measure.energy_per_cycle, time, clock, ring, vdd, periods),
        power=_measured(path, measure.average_power, time, clock, total, vdd, periods),
        duty=_measured(path, measure.duty_percent, time, clock, vdd, periods),
    )
    _measured(path, measure.check_running, time, clock, vdd, periods, stop_edges)
    return figures


def code_figures(directory, code, vdd, stop_edges=SWEEP_STOP_EDGES, low_edges=SWEEP_LOW_EDGES):
    """Figures of one code's record in a sweep run folder, over the periods that the deck's stop allows."""
    edges = sweep_edges(code, stop_edges, low_edges)
    return sweep_code(sweep_record(directory, code), vdd, sweep_periods(edges), edges)


def write_sweep_table(path, codes):
    """The sweep table that the plot reads, from every code's figures in code order."""
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "f_hz", "epc_pj", "p_uw", "duty_pct"])
        for code, figures in enumerate(codes):
            writer.writerow([code, f"{figures.frequency:.7g}", f"{figures.energy * 1e12:.7g}",
                             f"{figures.power * 1e6:.7g}", f"{figures.duty:.5g}"])


def mismatch_sample():
    # signoff gives a sample's seed, and an empty one to a run without mismatch
    return bool(os.environ.get("SIGNOFF_SEED"))


def run_stop_edges():
    """Rising edges at which the deck stopped the codes from 100 kHz up in this run."""
    if mismatch_sample():
        return _deck_parameter("sample_edges", SWEEP_SAMPLE_EDGES, top=64)
    return _deck_parameter("stop_edges", SWEEP_STOP_EDGES, top=64)


def sweep(directory, vdd):
    codes = [code_figures(directory, code, vdd, run_stop_edges()) for code in range(CODES)]
    frequencies = [figures.frequency for figures in codes]
    energies = [figures.energy for figures in codes]
    powers = [figures.power for figures in codes]
    duties = [figures.duty for figures in codes]

    ratios = measure.adjacent_ratios(frequencies)
    code_100k = measure.nearest_code(frequencies, 100e3)
    code_1m = measure.nearest_code(frequencies, 1e6)
    code_10m = measure.nearest_code(frequencies, 10e6)
    epc_100k = energies[code_100k]
    worst = max(energies[0], epc_100k, energies[code_10m])

    write_sweep_table(directory / "sweep_table.csv", codes)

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
        ("duty_min_pct", min(duties)),
        ("duty_max_pct", max(duties)),
    ]


# Part of the sweep, for a short bench: the deck ran codes code_first to code_last and stopped at
# stop_edges, which signoff passes as parameters. The post takes the list from those, not from the
# files present, so that a missing record fails.
def _deck_parameter(name, default=None, top=CODES - 1):
    variable = f"SIGNOFF_{name.upper()}"
    text = os.environ.get(variable)
    if not text:
        if default is None:
            raise PostError(f"{variable} is not set, so the codes that ran are unknown (the rows set {name})")
        return default
    try:
        value = float(text)
    except ValueError:
        raise PostError(f"{variable} is '{text}', not a number") from None
    if not (value.is_integer() and 0 <= value <= top):
        raise PostError(f"{variable} is '{text}', not a whole number from 0 to {top}")
    return int(value)


def part_codes():
    first = _deck_parameter("code_first", 0)
    last = _deck_parameter("code_last")
    stride = _deck_parameter("code_stride", 1)
    if stride != 1:
        raise PostError(f"code_stride is {stride}, and adjacent ratios need every code")
    if last <= first:
        raise PostError(f"codes {first} to {last}: two codes or more are needed for a ratio")
    return range(first, last + 1)


def sweep_part(directory, vdd):
    codes = part_codes()
    stop_edges = run_stop_edges()
    low_edges = _deck_parameter("low_edges", SWEEP_LOW_EDGES, top=64)
    for name, value in (("stop_edges", stop_edges), ("low_edges", low_edges)):
        if value < 2:
            raise PostError(f"{name} is {value}, and a period needs two edges")
    figures = [code_figures(directory, code, vdd, stop_edges, low_edges) for code in codes]
    frequencies = [item.frequency for item in figures]
    duties = [item.duty for item in figures]
    ratios = measure.adjacent_ratios(frequencies)

    results = [
        ("step_min", ratios.min()),
        ("step_max", ratios.max()),
        ("duty_min_pct", min(duties)),
        ("duty_max_pct", max(duties)),
    ]
    results += [(f"f_khz_{code:02d}", frequency / 1e3) for code, frequency in zip(codes, frequencies)]
    results += [(f"step_{code:02d}_{code + 1:02d}", ratio) for code, ratio in zip(codes, ratios)]
    results += [(f"duty_pct_{code:02d}", duty) for code, duty in zip(codes, duties)]
    return results


# clock

CLOCK_PERIODS = 4
CLOCK_STOP_EDGES = 8
TOP_STOP_EDGES = 16


def clock(directory, vdd):
    path = directory / "clock.dat"
    data = read_wrdata(path, ["v(clk)"])
    time, signal = data["time"], data["v(clk)"]
    frequency = _measured(path, measure.frequency, time, signal, vdd, CLOCK_PERIODS)
    swing = _measured(path, measure.swing_percent, time, signal, vdd, CLOCK_PERIODS)
    duty = _measured(path, measure.duty_percent, time, signal, vdd, CLOCK_PERIODS)
    _measured(path, measure.check_running, time, signal, vdd, CLOCK_PERIODS, CLOCK_STOP_EDGES)
    return [
        ("swing_pct", swing),
        ("ln_f", math.log(frequency)),
        ("f_mhz", frequency / 1e6),
        ("duty_pct", duty),
    ]


def top(directory, vdd):
    path = directory / "top.dat"
    data = read_wrdata(path, ["v(clk)"])
    time, signal = data["time"], data["v(clk)"]
    frequency = _measured(path, measure.frequency, time, signal, vdd, CLOCK_PERIODS)
    _measured(path, measure.check_running, time, signal, vdd, CLOCK_PERIODS, TOP_STOP_EDGES)
    return [("f_top_mhz", frequency / 1e6)]


# startup

STARTUP_FINAL = 4
STARTUP_STOP_EDGES = 16
STARTUP_EN_TIME = 1e-6
STARTUP_RAMP_CASES = ("_powerup", "_ramp20us")


def startup(directory, vdd):
    paths = sorted(directory.glob("startup_*.dat"))
    if not paths:
        raise PostError(f"{directory}: no startup_*.dat files")

    figures = []
    times = []
    finals = {}
    for path in paths:
        case = path.stem[len("startup_"):]
        if not re.fullmatch(r"[A-Za-z0-9_]+", case):
            raise PostError(f"{path}: case name '{case}' is not a figure name")
        data = read_wrdata(path, ["v(clk)"])
        time, signal = data["time"], data["v(clk)"]
        edges = _measured(path, measure.rising_edges, time, signal, vdd)
        if len(edges) < 2:
            raise PostError(f"{path}: no clock ({len(edges)} rising edges)")
        periods = np.diff(edges)
        cycles = _measured(path, measure.settled_cycles, periods, final_count=STARTUP_FINAL)
        _measured(path, measure.check_running, time, signal, vdd, STARTUP_FINAL, STARTUP_STOP_EDGES)
        figures.append((f"start_cycles_{case}", cycles))
        finals[case] = periods[-STARTUP_FINAL:].mean()

        # from en, or from the start of the supply ramp where en is tied high, to the edge that
        # begins the first settled period
        start = 0.0 if case.endswith(STARTUP_RAMP_CASES) else STARTUP_EN_TIME
        times.append((f"start_time_us_{case}", (edges[cycles] - start) * 1e6))

    figures.append(("start_cycles", max(value for _, value in figures)))
    figures.extend(times)
    figures.append(("start_time_us", max(value for _, value in times)))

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

TRIM_DELAY = 5e-6
TRIM_PERIODS = 4
TRIM_WINDOW = 32
TRIM_TARGET = 32
REFERENCE_LINE = re.compile(r"trim_reference_hz\s*=\s*(\S*)")


def trim_reference(directory):
    """Reference frequency in Hz, from the line that the trim deck prints into run.log."""
    path = directory / "run.log"
    if not path.is_file():
        raise PostError(f"{path}: no such file, so no trim reference frequency")
    lines = [line.strip() for line in path.read_text(errors="replace").splitlines()
             if line.strip().startswith("trim_reference_hz")]
    if len(lines) != 1:
        raise PostError(f"{path}: {len(lines)} trim_reference_hz lines, exactly 1 expected")

    match = REFERENCE_LINE.fullmatch(lines[0])
    try:
        value = float(match.group(1)) if match else math.nan
    except ValueError:
        value = math.nan
    if not (math.isfinite(value) and value > 0):
        raise PostError(f"{path}: '{lines[0]}' does not give a positive frequency")
    return value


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

    # the logic counts target ring cycles in a window of 32 reference cycles
    target = trim_reference(directory) * TRIM_TARGET / TRIM_WINDOW
    return [
        ("ratio", frequency / target),
        ("f_mhz", frequency / 1e6),
    ]


KINDS = {"sweep": sweep, "sweep_part": sweep_part, "clock": clock, "top": top, "startup": startup, "trim": trim}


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
