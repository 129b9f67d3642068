"""The model against the transistors, code by code, from the model bench's tables of a run folder."""

import argparse
import csv
import sys
from pathlib import Path

CORNERS = ("typ", "slow", "fast")
CODES = 32


def read_table(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if len(rows) != CODES:
        raise ValueError(f"{path}: {len(rows)} codes, {CODES} expected")
    try:
        return {name: [float(row[name]) for row in rows] for name in ("f_hz", "f_model_hz", "error_pct")}
    except (KeyError, TypeError, ValueError) as error:
        raise ValueError(f"{path}: unreadable table ({error!r})") from None


def plot(folder, output):
    """Draw every corner's table, which must all be there, and return the largest error of each."""
    paths = {corner: Path(folder) / "model" / corner / "model_table.csv" for corner in CORNERS}
    missing = [str(path) for path in paths.values() if not path.is_file()]
    if missing:
        raise ValueError(f"no model table: {', '.join(missing)}")
    tables = {corner: read_table(path) for corner, path in paths.items()}

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 6), sharex=True)
    codes = range(CODES)
    for corner, table in tables.items():
        line, = top.semilogy(codes, table["f_hz"], marker=".", linestyle="none", label=f"{corner}, transistors")
        top.semilogy(codes, table["f_model_hz"], color=line.get_color(), label=f"{corner}, model")
        bottom.plot(codes, table["error_pct"], marker=".", color=line.get_color(), label=corner)

    top.set_ylabel("frequency (Hz)")
    top.grid(True, which="both", alpha=0.3)
    top.legend(fontsize="small")
    bottom.axhspan(-20, 20, color="0.9")
    bottom.set_ylabel("model error (%)")
    bottom.set_xlabel("code")
    bottom.set_ylim(-25, 25)
    bottom.grid(True, alpha=0.3)
    figure.suptitle("devtick model against the transistors, extracted ring", fontsize="medium")
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    plt.close(figure)
    return {corner: max(abs(value) for value in table["error_pct"]) for corner, table in tables.items()}


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m devtick.plot_model", description=__doc__)
    parser.add_argument("folder", help="spec folder of a run, which holds model/CORNER/model_table.csv")
    parser.add_argument("output", help="PNG file to write")
    args = parser.parse_args(argv)
    try:
        errors = plot(args.folder, args.output)
    except (OSError, ValueError) as error:
        print(f"devtick.plot_model: {error}", file=sys.stderr)
        return 1
    print("largest model error: " + ", ".join(f"{corner} {error:.1f}%" for corner, error in errors.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
