"""Accuracy after trim across supply and temperature, on the model: python3 -m devtick.model_drift."""

import argparse
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from devtick import model_fit
from devtick.model_fit import CODES, FitError

CONFIG = "signoff/devtick.toml"
OUT = Path("build/model_drift")
TARGETS_HZ = (32e3, 100e3, 1e6, 10e6)

# signoff sim runs: typical at three supplies, and slow and fast at their own temperature and at 27 C
RUNS = {
    "supply": ["--corner", "typ", "--at", "vdd=1.8,1.62,1.98"],
    "temperature": ["--corner", "slow,fast"],
}

# trimmed at 27 C on the first folder of each, then run on the others
CASES = (
    ("typ", "1.62 V", "supply/spec/model/typ_vdd_1.8", "supply/spec/model/typ_vdd_1.62"),
    ("typ", "1.98 V", "supply/spec/model/typ_vdd_1.8", "supply/spec/model/typ_vdd_1.98"),
    ("slow", "0 C", "temperature/spec/model/slow_temp_27", "temperature/spec/model/slow"),
    ("fast", "70 C", "temperature/spec/model/fast_temp_27", "temperature/spec/model/fast"),
)


class SimulationError(RuntimeError):
    pass


def simulate(cores):
    commands = []
    for name, settings in RUNS.items():
        # a fresh folder, so that nothing of an earlier run can be read as this one's
        shutil.rmtree(OUT / name, ignore_errors=True)
        command = ["signoff", "sim", CONFIG, "model", *settings, "--out", str(OUT / name), "-j", str(cores)]
        with open(OUT / f"{name}.log", "w") as log:
            status = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT).returncode
        if status != 0:
            raise SimulationError(f"{' '.join(command)} exited with {status}; see {OUT / name}.log")
        commands.append(" ".join(command))
    return commands


def trimmed_code(frequencies, target_hz):
    # the search keeps the lowest code that reaches the target, or 31
    passing = np.flatnonzero(frequencies >= target_hz)
    return int(passing[0]) if passing.size else CODES - 1


def drift(trimmed, running):
    """For each target: code, trimmed frequency over target, and the move when run under the other parameters."""
    codes = np.arange(CODES)
    nominal = model_fit.frequency(trimmed, codes)
    rows = []
    for target in TARGETS_HZ:
        code = trimmed_code(nominal, target)
        rows.append((target, code, nominal[code] / target, model_fit.frequency(running, code) / nominal[code] - 1))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m devtick.model_drift")
    parser.add_argument("-j", type=int, default=2, help="model runs side by side, four ngspice workers each")
    parser.add_argument("--read-only", action="store_true", help="read earlier runs, simulate nothing")
    args = parser.parse_args(argv)

    OUT.mkdir(parents=True, exist_ok=True)
    if not args.read_only:
        try:
            commands = simulate(args.j)
        except SimulationError as error:
            print(f"devtick.model_drift: {error}", file=sys.stderr)
            return 1
        for command in commands:
            print(command, flush=True)

    print("| Corner | Run at | Target | Code | Trimmed over target | Move |")
    print("|---|---|---|---|---|---|")
    try:
        for corner, condition, trimmed, running in CASES:
            params = [model_fit.read_params(OUT / folder / "devtick_model.params") for folder in (trimmed, running)]
            for target, code, ratio, moved in drift(*params):
                print(f"| {corner} | {condition} | {target / 1e3:g} kHz | {code} | {ratio:.3f} | {moved * 100:+.1f}% |")
    except (FitError, OSError) as error:
        print(f"devtick.model_drift: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
