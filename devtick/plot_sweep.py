"""Frequency and ring energy per cycle against code, from a sign-off run's sweep tables.

python3 -m devtick.plot_sweep RUN_FOLDER OUTPUT.png, where RUN_FOLDER holds sweep/CORNER/sweep_table.csv.
"""

import csv
import sys
from pathlib import Path

CORNERS = ("typ", "slow", "fast")


def read_table(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if len(rows) != 32:
        raise ValueError(f"{path}: {len(rows)} codes, 32 expected")
    return ([int(row["code"]) for row in rows], [float(row["f_hz"]) for row in rows],
            [float(row["epc_pj"]) for row in rows])


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder, output = Path(argv[0]), Path(argv[1])
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 6), sharex=True)
    for corner in CORNERS:
        codes, frequencies, energies = read_table(folder / "sweep" / corner / "sweep_table.csv")
        top.semilogy(codes, frequencies, marker=".", label=corner)
        bottom.plot(codes, energies, marker=".", label=corner)

    top.set_ylabel("frequency (Hz)")
    top.grid(True, which="both", alpha=0.3)
    top.legend()
    bottom.set_ylabel("ring energy per cycle (pJ)")
    bottom.set_xlabel("code")
    bottom.set_ylim(0, 2.0)
    bottom.grid(True, alpha=0.3)
    figure.suptitle("devtick sweep, schematic")
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
