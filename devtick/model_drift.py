"""Accuracy after trim across supply and temperature, on the model: python3 -m devtick.model_drift."""

import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

from devtick import model_fit
from devtick.model_fit import CODES, FitError

CONFIG = "signoff/devtick.toml"
OUT = Path("build/model_drift")
# the model at typical, trimmed at 27 C and 1.8 V, then run at the ends of the supply and temperature ranges
CONDITIONS = {"nominal": "vdd=1.8", "vdd_1v62": "vdd=1.62", "vdd_1v98": "vdd=1.98",
              "temp_0": "temp=0", "temp_70": "temp=70"}
TARGETS_HZ = (32e3, 100e3, 1e6, 10e6)


def simulate(cores):
    settings = [setting for condition in CONDITIONS.values() for setting in ("--at", condition)]
    command = ["signoff", "sim", CONFIG, "model", "--corner", "typ", "--out", str(OUT), "-j", str(cores)]
    with open(OUT / "sim.log", "w") as log:
        subprocess.run(command + settings, stdout=log, stderr=subprocess.STDOUT)
    return " ".join(command + settings)


def folder(setting):
    # signoff names a run folder after the corner and the settings that it adds
    name, value = setting.split("=")
    found = sorted(OUT.glob(f"spec/model/typ_{name}_{value}*"))
    if len(found) != 1:
        raise FileNotFoundError(f"{OUT}: {len(found)} run folders for typ with {setting}")
    return found[0]


def trimmed_code(frequencies, target_hz):
    # the search keeps the lowest code that reaches the target, or 31
    passing = np.flatnonzero(frequencies >= target_hz)
    return int(passing[0]) if passing.size else CODES - 1


def drift_table(params):
    codes = np.arange(CODES)
    nominal = model_fit.frequency(params["nominal"], codes)
    rows = []
    for target in TARGETS_HZ:
        code = trimmed_code(nominal, target)
        moved = {name: model_fit.frequency(params[name], code) / nominal[code] - 1
                 for name in CONDITIONS if name != "nominal"}
        rows.append((target, code, nominal[code] / target, moved))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m devtick.model_drift")
    parser.add_argument("-j", type=int, default=2, help="model runs side by side, four ngspice workers each")
    parser.add_argument("--read-only", action="store_true", help="read earlier runs, simulate nothing")
    args = parser.parse_args(argv)

    OUT.mkdir(parents=True, exist_ok=True)
    if not args.read_only:
        print(simulate(args.j), flush=True)
    try:
        params = {name: model_fit.read_params(folder(setting) / "devtick_model.params")
                  for name, setting in CONDITIONS.items()}
    except (FileNotFoundError, FitError, OSError) as error:
        print(f"devtick.model_drift: {error}", file=sys.stderr)
        return 1

    print("| Target | Code | Trimmed over target | 1.62 V | 1.98 V | 0 C | 70 C |")
    print("|---|---|---|---|---|---|---|")
    for target, code, ratio, moved in drift_table(params):
        print(f"| {target / 1e3:g} kHz | {code} | {ratio:.3f} | " +
              " | ".join(f"{moved[name] * 100:+.1f}%" for name in ("vdd_1v62", "vdd_1v98", "temp_0", "temp_70")) +
              " |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
