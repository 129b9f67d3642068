"""The model fitted again to a model bench's transistor table: python3 -m devtick.model_refit TABLE --out PARAMS."""

import argparse
import csv
import sys
from pathlib import Path

import numpy as np

from devtick import model_bench, model_fit
from devtick.model_fit import CODES, FitError

COLUMNS = ("tap_v", "feed_a", "f_hz", "epc_j", "p_w")


def read_table(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if [row.get("code") for row in rows] != [str(code) for code in range(CODES)]:
        raise FitError(f"{path}: codes 0 to {CODES - 1} in order expected")
    try:
        return [np.array([float(row[name]) for row in rows]) for name in COLUMNS]
    except (KeyError, TypeError, ValueError) as error:
        raise FitError(f"{path}: unreadable table ({error!r})") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m devtick.model_refit")
    parser.add_argument("table", type=Path, help="model_table.csv of a model bench run")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--temp", type=float, required=True)
    parser.add_argument("--corner", required=True, help="the run's corner, for the file's header")
    parser.add_argument("--source", required=True, help="which run the table comes from, for the file's header")
    parser.add_argument("--ladder", type=Path, default=Path("circuits/bias_ladder.spice"))
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)

    try:
        sweep = model_fit.Sweep(args.vdd, args.temp, *read_table(args.table))
        grading = model_bench.ladder_grading(args.ladder.read_text())
        params = model_fit.fit(sweep, *grading)
    except (FitError, model_bench.BenchError, OSError) as error:
        print(f"model_refit: {error}", file=sys.stderr)
        return 1
    model_fit.write_params(args.out, params, [
        "devtick model parameters, written by devtick/model_refit.py (model_fit.fit)",
        f"from the bias chain and ring runs of corner {args.corner}, {args.vdd:g} V, {args.temp:g} C",
        f"refitted to the transistor table of {args.source}",
    ])
    print(f"{args.out}: frequency error {model_fit.freq_error_pct(params, sweep):.2f}% in-sample, "
          f"{np.max(np.abs(model_fit.leave_one_out_errors_pct(sweep, *grading))):.2f}% held out")
    return 0


if __name__ == "__main__":
    sys.exit(main())
