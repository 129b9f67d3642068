"""Frequency, ring energy per cycle and the macro's energy per cycle against code, from sweep tables."""

import argparse
import csv
import sys
from pathlib import Path

CORNERS = ("typ", "slow", "fast")


def read_table(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if len(rows) != 32:
        raise ValueError(f"{path}: {len(rows)} codes, 32 expected")
    try:
        return ([int(row["code"]) for row in rows], [float(row["f_hz"]) for row in rows],
                [float(row["epc_pj"]) for row in rows])
    except (KeyError, TypeError, ValueError) as error:
        raise ValueError(f"{path}: unreadable table ({error!r})") from None


def read_macro_energy(path):
    """Energy per cycle of the whole macro in pJ (supply power over frequency), code by code."""
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    try:
        return [float(row["p_uw"]) * 1e6 / float(row["f_hz"]) for row in rows]
    except (KeyError, TypeError, ValueError, ZeroDivisionError) as error:
        raise ValueError(f"{path}: unreadable table ({error!r})") from None


def table_paths(folder, corners=None):
    """{corner: table} for the named corners, each of which must have its table, or for every corner that has one."""
    folder = Path(folder)
    paths = {corner: folder / "sweep" / corner / "sweep_table.csv" for corner in corners or CORNERS}
    if corners:
        missing = [str(path) for path in paths.values() if not path.is_file()]
        if missing:
            raise ValueError(f"no sweep table: {', '.join(missing)}")
        return paths
    paths = {corner: path for corner, path in paths.items() if path.is_file()}
    if not paths:
        raise ValueError(f"{folder}: no sweep/CORNER/sweep_table.csv for any of {', '.join(CORNERS)}")
    return paths


def plot(folder, output, corners=None, source="schematic"):
    """Draw a run folder's tables into output and return the corners drawn. source says what was simulated."""
    return draw(table_paths(folder, corners), output, source)


def hertz_axis(axis):
    from matplotlib.ticker import EngFormatter
    axis.yaxis.set_major_formatter(EngFormatter(unit="Hz"))


def decade_axis(axis):
    """Label 1, 2 and 5 of every decade, since two decades fill the panel and 10 and 100 alone say little."""
    from matplotlib.ticker import FuncFormatter, LogLocator, NullFormatter
    axis.yaxis.set_major_locator(LogLocator(base=10, subs=(1.0, 2.0, 5.0)))
    axis.yaxis.set_major_formatter(FuncFormatter(lambda value, _: f"{value:g}"))
    axis.yaxis.set_minor_locator(LogLocator(base=10, subs=(3.0, 4.0, 6.0, 7.0, 8.0, 9.0)))
    axis.yaxis.set_minor_formatter(NullFormatter())


def draw(paths, output, source, labels=None):
    """Draw {corner: table} into output and return the corners drawn. labels give each corner's legend."""
    tables = {corner: read_table(path) for corner, path in paths.items()}
    macro = {corner: read_macro_energy(path) for corner, path in paths.items()}
    labels = labels or {}

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom, whole) = plt.subplots(3, 1, figsize=(6.4, 8.4), sharex=True)
    for corner, (codes, frequencies, energies) in tables.items():
        label = labels.get(corner, corner)
        top.semilogy(codes, frequencies, marker=".", label=label)
        bottom.plot(codes, energies, marker=".", label=label)
        whole.semilogy(codes, macro[corner], marker=".", label=label)

    top.set_ylabel("frequency")
    hertz_axis(top)
    top.grid(True, which="both", alpha=0.3)
    top.legend()
    bottom.set_ylabel("ring energy per cycle (pJ)")
    bottom.set_ylim(0, 2.0)
    bottom.grid(True, alpha=0.3)
    whole.set_ylabel("macro energy per cycle (pJ)")
    decade_axis(whole)
    whole.set_xlabel("code")
    whole.set_xticks(range(0, 32, 4))
    whole.set_xlim(-0.5, 31.5)
    whole.grid(True, which="both", alpha=0.3)

    figure.suptitle(f"devtick sweep\n{source}", fontsize="medium")
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    plt.close(figure)
    return list(tables)


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m devtick.plot_sweep", description=__doc__)
    parser.add_argument("folder", help="run folder that holds sweep/CORNER/sweep_table.csv")
    parser.add_argument("output", help="PNG file to write")
    parser.add_argument("corners", nargs="*", help="corners that must be drawn (default: every one with a table)")
    parser.add_argument("--source", default="schematic", help="what was simulated, for the title")
    args = parser.parse_args(argv)
    try:
        drawn = plot(args.folder, args.output, args.corners or None, args.source)
    except (OSError, ValueError) as error:
        print(f"devtick.plot_sweep: {error}", file=sys.stderr)
        return 1
    print(f"sweep plot of {', '.join(drawn)} in {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
