"""Settling and time-step records of the sweep bench at codes 0, 4, 13, 21 and 31: python3 -m devtick.records."""

import argparse
import shutil
import subprocess
import sys
from pathlib import Path

from devtick.measure import MeasureError
from devtick.post import sweep_code, sweep_record
from devtick.wrdata import WaveformError

CONFIG = "signoff/devtick.toml"
OUT = Path("build/records")
CODES = (0, 4, 13, 21, 31)
SUPPLIES = {"typ": 1.8, "fast": 1.98}

# name, --at settings; the first is the reference that the others are held against
RUNS = (
    ("base", ("stop_edges=8", "step_scale=1")),
    ("double", ("stop_edges=16", "step_scale=1")),
    ("half_step", ("stop_edges=8", "step_scale=2")),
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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m devtick.records")
    parser.add_argument("-j", type=int, default=2, help="cores for each of the three runs")
    parser.add_argument("--read-only", action="store_true", help="read earlier runs, simulate nothing")
    args = parser.parse_args(argv)

    OUT.mkdir(parents=True, exist_ok=True)
    if not args.read_only:
        for name, settings in RUNS:
            print(simulate(name, settings, args.j), flush=True)

    print("| Corner | Code | Frequency (Hz) | Doubled run | Half step | Energy (pJ) | Half step |")
    print("|---|---|---|---|---|---|---|")
    worst = {"double": 0.0, "half_step": 0.0, "half_step_energy": 0.0}
    try:
        for corner, vdd in SUPPLIES.items():
            for code in CODES:
                figures = {name: sweep_code(sweep_record(folder(name, corner), code), vdd) for name, _ in RUNS}
                base = figures["base"]
                moved = {name: (figures[name].frequency / base.frequency - 1) * 100 for name in ("double", "half_step")}
                energy = (figures["half_step"].energy / base.energy - 1) * 100
                worst["double"] = max(worst["double"], abs(moved["double"]))
                worst["half_step"] = max(worst["half_step"], abs(moved["half_step"]))
                worst["half_step_energy"] = max(worst["half_step_energy"], abs(energy))
                print(f"| {corner} | {code} | {base.frequency:.6g} | {moved['double']:+.3f}% | "
                      f"{moved['half_step']:+.3f}% | {base.energy * 1e12:.4f} | {energy:+.3f}% |")
    except (FileNotFoundError, MeasureError, WaveformError, OSError) as error:
        print(f"devtick.records: {error}", file=sys.stderr)
        return 1
    print(f"\nlargest moves: doubled run {worst['double']:.3f}% (limit 0.5%), half step {worst['half_step']:.3f}% "
          f"in frequency and {worst['half_step_energy']:.3f}% in energy (limit 1%)")
    return 0 if worst["double"] <= 0.5 and max(worst["half_step"], worst["half_step_energy"]) <= 1 else 1


if __name__ == "__main__":
    sys.exit(main())
