"""Runs the crossings once, outside CI, and writes doc/crossings.md: python3 -m devtick.crossings [-j CORES]."""

import argparse
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = "crossings/crossings.toml"
OUT = Path("build/crossings")
DOCUMENT = Path("doc/crossings.md")
BENCHES = ("clock", "top", "startup", "bias")

# name, what it is, corner, --at settings, benches
CROSSINGS = (
    ("slow_1v98", "ss, 0 C, 1.98 V, res and cap high", "slow", ("vdd=1.98",), BENCHES),
    ("fast_1v62", "ff, 70 C, 1.62 V, res and cap low", "fast", ("vdd=1.62",), BENCHES),
    ("fast_cold", "ff, 0 C, 1.98 V, res and cap low", "fast", ("temp=0",), BENCHES),
    ("fast_35c", "ff, 35 C, 1.98 V, res and cap low", "fast", ("temp=35",), BENCHES),
    ("fast_42c", "ff, 42 C, 1.98 V, res and cap low", "fast", ("temp=42",), BENCHES),
    ("fast_50c", "ff, 50 C, 1.98 V, res and cap low", "fast", ("temp=50",), BENCHES),
    ("slow_res_low", "ss, 0 C, 1.62 V, res and cap low", "slow_res_low", (), BENCHES),
    ("fast_res_high", "ff, 70 C, 1.98 V, res and cap high", "fast_res_high", (), BENCHES),
    ("ramp_slow", "supply ramps at the slow corner", "slow", (), ("ramp",)),
    ("ramp_fast", "supply ramps at the fast corner", "fast", (), ("ramp",)),
)

# figure, limit, what must hold; the limits are those of the sign-off rows that judge the same figure
CHECKS = {
    "clock.swing_pct": (95, "min"),
    "clock.duty_pct": ((40, 60), "range"),
    "top.f_top_mhz": (10, "min"),
    "startup.start_cycles": (8, "max"),
    "startup.start_mode_err_pct": (10, "max"),
    "ramp.start_cycles": (8, "max"),
    "ramp.start_mode_err_pct": (10, "max"),
    "bias.pfeed_ratio_min": (0.7, "min"),
    "bias.pfeed_ratio_max": (1.4, "max"),
}
# the bias bench's figure at each code (pfeed_ratio_c12 and so on), which its lowest and highest stand for
PER_CODE = re.compile(r"^bias\.\w+_c\d+$")
FIGURE = re.compile(r"^(\w+) = (\S+)$")
# a line that starts like a figure, which must then read as one
NAMED = re.compile(r"^\w+\s*=")


class CrossingsError(ValueError):
    pass


def run(crossing, cores):
    name, _, corner, settings, benches = crossing
    command = ["nice", "-n", "10", "signoff", "sim", CONFIG, *benches, "--corner", corner, "--samples", "0",
               "--out", str(OUT / name), "-j", str(cores)]
    for setting in settings:
        command += ["--at", setting]
    log = OUT / f"{name}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as handle:
        status = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT).returncode
    return name, status, " ".join(command)


def read_status(crossing):
    """(status, what ran) of an earlier run, from the last line of its log; a run that never ended is not run."""
    log = OUT / f"{crossing[0]}.log"
    lines = log.read_text(errors="replace").splitlines() if log.is_file() else []
    if not lines or not lines[-1].startswith("Not a sign-off"):
        return "not run", "not run (no finished log)"
    return 0, lines[-1]


def run_folders(name, bench):
    """{label: folder}; label names the run folder where a bench ran more than once (the top bench at 0 C and 70 C)."""
    folders = sorted(path for path in (OUT / name / "spec" / bench).glob("*") if path.is_dir())
    return {(folder.name if len(folders) > 1 else ""): folder for folder in folders}


def _number(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def figures(name, bench):
    """{(figure, label): value} from every log of the bench's run folders."""
    values = {}
    for label, folder in run_folders(name, bench).items():
        for log in sorted(folder.glob("*.log")):
            for number, line in enumerate(log.read_text(errors="replace").splitlines(), 1):
                line = line.strip()
                if not NAMED.match(line):
                    continue
                match = FIGURE.match(line)
                value = _number(match[2]) if match else None
                if value is None:
                    raise CrossingsError(f"{log}:{number}: can't read the figure in {line!r}")
                if (match[1], label) in values:
                    raise CrossingsError(f"{log}:{number}: {match[1]} given twice")
                values[(match[1], label)] = value
    return values


def verdict(key, value):
    limit, kind = CHECKS[key]
    if kind == "min":
        return value >= limit
    if kind == "max":
        return value <= limit
    return limit[0] <= value <= limit[1]


def limit_text(key):
    limit, kind = CHECKS[key]
    if kind == "range":
        return f"{limit[0]} to {limit[1]}"
    return f">= {limit}" if kind == "min" else f"<= {limit}"


def judge(bench, labels, values):
    """(figure, value, limit, holds) rows of one bench, with a missing row for each checked figure that a run folder lacks."""
    checked = [key.split(".", 1)[1] for key in CHECKS if key.split(".", 1)[0] == bench]
    expected = {(figure, label) for figure in checked for label in labels}
    judged = []
    for figure, label in sorted(set(values) | expected):
        key = f"{bench}.{figure}"
        shown_key = f"{key} ({label})" if label else key
        value = values.get((figure, label))
        if key not in CHECKS and PER_CODE.match(key):
            continue
        if key not in CHECKS:
            judged.append((shown_key, f"{value:.4g}", "", ""))
        elif value is None:
            judged.append((shown_key, "missing", limit_text(key), "no"))
        else:
            judged.append((shown_key, f"{value:.4g}", limit_text(key), "yes" if verdict(key, value) else "no"))
    return judged


def rows(results):
    """(crossing, conditions, figure, value, limit, holds) of every crossing and bench."""
    found = []
    for (name, conditions, _, _, benches), (status, command) in results.items():
        if status == "not run":
            found.append((name, conditions, "every bench", "not run", None, "not judged"))
            continue
        if status != 0:
            found.append((name, conditions, f"`{command}`", f"exit {status}", None, "no"))
        for bench in benches:
            try:
                values = figures(name, bench)
            except (CrossingsError, OSError) as error:
                reason = str(error).replace("|", "\\|")
                found.append((name, conditions, bench, f"unreadable: {reason}", None, "no"))
                continue
            if not values:
                found.append((name, conditions, bench, "no figures", None, "no"))
                continue
            found += [(name, conditions, *row) for row in judge(bench, run_folders(name, bench), values)]
    return found


def table(found):
    lines = ["| Crossing | Conditions | Figure | Value | Limit | Holds |", "|---|---|---|---|---|---|"]
    # None is an empty cell of a row that holds no figure
    lines += ["|" + "|".join(" " if cell is None else f" {cell} " for cell in row) + "|" for row in found]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m devtick.crossings")
    parser.add_argument("-j", type=int, default=2, help="crossings run at once, two cores each")
    parser.add_argument("--read-only", action="store_true",
                        help="write the table from the runs already in build/crossings, simulating nothing")
    args = parser.parse_args(argv)

    if args.read_only:
        results = {crossing: read_status(crossing) for crossing in CROSSINGS}
    else:
        with ThreadPoolExecutor(max_workers=args.j) as pool:
            done = list(pool.map(lambda crossing: run(crossing, 2), CROSSINGS))
        results = {crossing: (status, command) for crossing, (_, status, command) in zip(CROSSINGS, done)}

    found = rows(results)
    text = table(found)
    print(text)
    DOCUMENT.parent.mkdir(parents=True, exist_ok=True)
    DOCUMENT.write_text(
        "# Crossings\n\n"
        "Generated by `make crossings` (devtick/crossings.py); edit the script, not this file. Each row is a "
        "figure that a bench printed at a crossing of the specification's ranges, on the extracted ring "
        "(signoff sim extracts cero_ring from its layout; the ladder, mux and replica run on their "
        "schematics), with the limit of the sign-off row "
        "that judges the same figure where there is one. The commands and their logs are in build/crossings/.\n\n"
        + text + "\n")

    # a crossing not run, a failed run, a figure unread or missing and a limit not met all fail the run
    failed = sorted({row[0] for row in found if row[-1] in ("no", "not judged")})
    if failed:
        print(f"devtick.crossings: rows that do not hold at {', '.join(failed)}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
