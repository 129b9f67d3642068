"""Settling and time-step records of the sweep bench at codes 0, 4, 13, 21 and 31: python3 -m devtick.records."""

import argparse
import shutil
import subprocess
import sys
from pathlib import Path

from devtick.measure import MeasureError
from devtick.post import PostError, code_figures
from devtick.wrdata import WaveformError

CONFIG = "signoff/devtick.toml"
OUT = Path("build/records")
CODES = (0, 4, 13, 21, 31)
SUPPLIES = {"typ": 1.8, "fast": 1.98}

# largest move from the base run, in percent, either sign
LIMITS = {"double": 0.5, "half_step": 1.0, "half_step_energy": 1.0}

# name, rising edges at which the deck stops from 100 kHz up and below, --at settings; the first is
# the reference that the others are held against
RUNS = (
    ("base", (8, 2), ("stop_edges=8", "low_edges=2", "step_scale=1")),
    ("double", (16, 4), ("stop_edges=16", "low_edges=4", "step_scale=1")),
    ("half_step", (8, 2), ("stop_edges=8", "low_edges=2", "step_scale=2")),
)


def simulate(name, settings, cores):
    # a fresh folder, so that nothing of an earlier run can be read as this one's
    shutil.rmtree(OUT / name, ignore_errors=True)
    command = ["signoff", "sim", CONFIG, "sweep", "--corner", ",".join(SUPPLIES), "--samples", "0",
               "--out", str(OUT / name), "-j", str(cores), "--at", "record_codes=1"]
    for setting in settings:
        command += ["--at", setting]
    with open(OUT / f"{name}.log", "w") as log:
        # the sweep's own post script needs all 32 codes and fails here; the records are read below
        subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    return " ".join(command)


def folder(name, corner):
    found = sorted(path for path in (OUT / name / "spec" / "sweep").glob(f"{corner}*") if path.is_dir())
    if len(found) != 1:
        raise FileNotFoundError(f"{OUT / name}: {len(found)} run folders for corner {corner}")
    return found[0]


def moves(figures):
    """Percent moves from the base run of one code's figures, {run name: CodeFigures}."""
    base = figures["base"]
    return {
        "double": (figures["double"].frequency / base.frequency - 1) * 100,
        "half_step": (figures["half_step"].frequency / base.frequency - 1) * 100,
        "half_step_energy": (figures["half_step"].energy / base.energy - 1) * 100,
    }


def row(corner, code, base, moved):
    return (f"| {corner} | {code} | {base.frequency:.6g} | {moved['double']:+.3f}% | "
            f"{moved['half_step']:+.3f}% | {base.energy * 1e12:.4f} | {moved['half_step_energy']:+.3f}% |")


def largest(all_moves):
    """The largest move of each kind, either sign."""
    return {kind: max(abs(moved[kind]) for moved in all_moves) for kind in LIMITS}


def holds(worst):
    return all(worst[kind] <= limit for kind, limit in LIMITS.items())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m devtick.records")
    parser.add_argument("-j", type=int, default=2, help="cores for each of the three runs")
    parser.add_argument("--read-only", action="store_true", help="read earlier runs, simulate nothing")
    args = parser.parse_args(argv)

    OUT.mkdir(parents=True, exist_ok=True)
    if not args.read_only:
        for name, _, settings in RUNS:
            print(simulate(name, settings, args.j), flush=True)

    print("| Corner | Code | Frequency (Hz) | Doubled run | Half step | Energy (pJ) | Half step |")
    print("|---|---|---|---|---|---|---|")
    all_moves = []
    try:
        for corner, vdd in SUPPLIES.items():
            for code in CODES:
                figures = {name: code_figures(folder(name, corner), code, vdd, *edges) for name, edges, _ in RUNS}
                all_moves.append(moves(figures))
                print(row(corner, code, figures["base"], all_moves[-1]))
    except (FileNotFoundError, PostError, MeasureError, WaveformError, OSError) as error:
        print(f"devtick.records: {error}", file=sys.stderr)
        return 1
    worst = largest(all_moves)
    print(f"\nlargest moves: doubled run {worst['double']:.3f}% (limit {LIMITS['double']:g}%), "
          f"half step {worst['half_step']:.3f}% in frequency and {worst['half_step_energy']:.3f}% in energy "
          f"(limit {LIMITS['half_step']:g}%)")
    return 0 if holds(worst) else 1


if __name__ == "__main__":
    sys.exit(main())
