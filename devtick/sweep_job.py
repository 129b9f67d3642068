"""The 32-code sweep through signoff sim, split over the free cores and reported code by code:
python3 -m devtick.sweep_job [--corner typ] [--jobs N]."""

import argparse
import os
import re
import signal
import subprocess
import sys
import time
import tomllib
from pathlib import Path
from typing import NamedTuple

from devtick import plot_sweep
from devtick.measure import MeasureError
from devtick.post import CODES, SWEEP_PERIODS, PostError, code_figures, sweep_record, write_sweep_table
from devtick.wrdata import WaveformError

CONFIG = Path("signoff/devtick.toml")
RUN_FOLDER = Path("build/signoff/devtick.sim.sweep")
LOG = Path("build/sweep.signoff.log")
PLOT = Path("build/sweep.png")
POLL_SECONDS = 2.0
QUIET_SECONDS = 60.0

# The deck walks a list of its codes, and ngspice cannot index a list of one, so every run keeps two codes or more.
MOST_JOBS = CODES // 2

# the files that the configuration names and the targets that build them
BUILT_BY = {"build/layout/cero_ring.gds": "make layout"}

LEGEND = (
    f"Every figure is taken over the last {SWEEP_PERIODS} periods of the code's record, or over its one "
    "period below 100 kHz, where the deck stops at the second rising edge.",
    "Ring energy per cycle is the vdd_ring supply alone: the seven cells, their output buffers "
    "and the clock driver into the bench's clock load.",
    "Supply power is vdd_ring plus vdd, and vdd carries the 100 nA bench bias current, "
    "the ladder, the mux, the replica and the gate of the clock load.",
)


class JobError(RuntimeError):
    pass


class Conditions(NamedTuple):
    process: str
    vdd: float
    temp: float

    def __str__(self):
        return f"{self.process}, {self.vdd:g} V, {self.temp:g} C"


# configuration

def _config_files(config):
    """The data of the configuration and of every file that it includes, which name paths from the root."""
    pending = [Path(config)]
    while pending:
        path = pending.pop()
        try:
            with open(path, "rb") as handle:
                data = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise JobError(f"{path}: {error}") from None
        yield path, data
        include = data.get("include", [])
        pending += [Path(name) for name in ([include] if isinstance(include, str) else include)]


def corner_conditions(config):
    """{corner: Conditions} from the configuration and its includes."""
    corners = {}
    for path, data in _config_files(config):
        for corner in data.get("corner", []):
            try:
                corners[corner["name"]] = Conditions(corner["process"], float(corner["vdd"]), float(corner["temp"]))
            except (KeyError, TypeError, ValueError) as error:
                raise JobError(f"{path}: corner {corner.get('name', '?')} lacks {error}") from None
    return corners


def cell_layouts(config):
    """{cell: layout file} for the drawn cells."""
    return {cell["name"]: cell["layout"] for _, data in _config_files(config)
            for cell in data.get("cell", []) if "layout" in cell}


def built_by(path):
    target = BUILT_BY.get(str(path))
    return f"{target} builds it" if target else "no make target builds it"


def check_layouts(config):
    missing = [f"the layout of {cell}, {path}, is missing ({built_by(path)})"
               for cell, path in cell_layouts(config).items() if not Path(path).is_file()]
    if missing:
        raise JobError("; ".join(missing))


# runs side by side

def run_folder(corner, first, stride):
    # signoff names a run's folder after its corner and changed parameters, as floats in name order
    return RUN_FOLDER / "spec" / "sweep" / f"{corner}_code_first_{float(first)}_code_stride_{float(stride)}"


def sweep_command(corners, jobs):
    return ["signoff", "sim", str(CONFIG), "sweep", "--corner", ",".join(corners), "--samples", "0",
            "--at", "code_first=" + ",".join(map(str, range(jobs))), "--at", f"code_stride={jobs}",
            "-j", str(jobs), "--out", str(RUN_FOLDER)]


def clock_text(seconds):
    minutes, seconds = divmod(int(seconds), 60)
    return f"{minutes}:{seconds:02d}"


def hertz(value):
    for scale, unit in ((1e6, "MHz"), (1e3, "kHz")):
        if value >= scale:
            return f"{value / scale:.3f} {unit}"
    return f"{value:.3f} Hz"


WIDTHS = (13, 14, 14, 9)


def describe(figures):
    cells = (hertz(figures.frequency), f"{figures.energy * 1e12:.3f} pJ",
             f"{figures.power * 1e6:.3f} uW", f"{figures.duty:.1f} %")
    return "".join(cell.rjust(width) for cell, width in zip(cells, WIDTHS))


class Watcher:
    """Measures one corner's records, each once it is complete. Code k is in folders[k % len(folders)]."""

    def __init__(self, corner, folders, vdd, since=0.0, out=None, started=None):
        self.corner = corner
        self.folders = [Path(folder) for folder in folders]
        self.vdd = vdd
        self.since = since
        self.out = out or sys.stdout
        self.started = time.monotonic() if started is None else started
        self.results = {}
        self.failures = []

    def folder(self, code):
        return self.folders[code % len(self.folders)]

    def _written(self, code):
        # files older than the job belong to an earlier run that signoff has not cleared yet
        try:
            return sweep_record(self.folder(code), code).stat().st_mtime >= self.since
        except FileNotFoundError:
            return False

    def _logged(self, code, logs):
        folder = self.folder(code)
        if folder not in logs:
            log = folder / "run.log"
            try:
                logs[folder] = log.read_text(errors="replace") if log.stat().st_mtime >= self.since else ""
            except FileNotFoundError:
                logs[folder] = ""
        return re.search(rf"(?m)^code {code} stopped at ", logs[folder]) is not None

    def done(self):
        return len(self.results)

    def poll(self, ended=False):
        """Measure every record that is complete: the deck has logged its stop, the run's next record
        exists, or the simulation has ended. Returns how many codes were measured."""
        logs, measured = {}, 0
        for code in range(CODES):
            if code in self.results or not self._written(code):
                continue
            if not (ended or self._written(code + len(self.folders)) or self._logged(code, logs)):
                continue
            try:
                figures = code_figures(self.folder(code), code, self.vdd)
                text = describe(figures)
            except (PostError, WaveformError, MeasureError) as error:
                figures, text = None, f" {error}, "
                self.failures.append(code)
            self.results[code] = figures
            measured += 1
            count = f"{self.done():4d} of {CODES} at {clock_text(time.monotonic() - self.started)}"
            print(f"{self.corner} code {code:2d}:{text}{count}", file=self.out, flush=True)
        return measured

    def check(self):
        missing = [code for code in range(CODES) if code not in self.results]
        if missing:
            folders = sorted({str(self.folder(code)) for code in missing})
            raise JobError(f"{self.corner}: no record for codes {', '.join(map(str, missing))} in {', '.join(folders)}")
        if self.failures:
            raise JobError(f"{self.corner}: codes {', '.join(map(str, sorted(self.failures)))} could not be measured")

    def table(self, heading):
        heads = (("frequency", ""), ("ring energy", "per cycle"), ("supply power", ""), ("duty", "cycle"))
        lines = [heading]
        lines += [("code", "")[row].ljust(4) + "".join(head[row].rjust(width) for head, width in zip(heads, WIDTHS))
                  for row in (0, 1)]
        lines += [f"{code:4d}{describe(self.results[code])}" for code in range(CODES)]
        return "\n".join(lines)

    def write_csv(self, path):
        path.parent.mkdir(parents=True, exist_ok=True)
        write_sweep_table(path, [self.results[code] for code in range(CODES)])


def simulate(command, watchers, out, started):
    """Run signoff sim and poll the watchers until it ends. Returns its exit code."""
    LOG.parent.mkdir(parents=True, exist_ok=True)
    with open(LOG, "w") as log:
        try:
            process = subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT,
                                       start_new_session=True)
        except OSError as error:
            raise JobError(f"signoff: {error}") from None
        try:
            spoken = time.monotonic()
            while True:
                ended = process.poll() is not None
                if sum(watcher.poll(ended) for watcher in watchers):
                    spoken = time.monotonic()
                if ended:
                    return process.returncode
                if time.monotonic() - spoken >= QUIET_SECONDS:
                    spoken = time.monotonic()
                    counts = ", ".join(f"{watcher.corner} {watcher.done()} of {CODES}" for watcher in watchers)
                    print(f"sweep: {counts} at {clock_text(spoken - started)}", file=out, flush=True)
                time.sleep(POLL_SECONDS)
        except BaseException:
            # the simulation runs in its own session, out of reach of Ctrl-C, so stop it here
            try:
                os.killpg(process.pid, signal.SIGTERM)
            except ProcessLookupError:
                pass
            process.wait()
            raise


# what signoff said

RUN_LINE = re.compile(r"sweep (\w+)((?: \w+=[^\s:]+)*): (.*)")
FIGURES = re.compile(r"\w+=\S+(, \w+=\S+)*( and \d+ more)?")
# The post script of the bench reads all 32 codes from one run, so in a split run it stops at the first
# code of another run. ngspice had ended cleanly by then, since signoff runs the post only after a clean run.
POST_MISS = re.compile(r"the post of bench sweep exited with 1: devtick\.post sweep: \S*/sweep_(\d+)\.dat: no such file")


def run_faults(log, corners, jobs):
    """The runs that signoff did not report, or that failed for any reason but the split itself."""
    reports = {}
    for line in log:
        match = RUN_LINE.fullmatch(line.strip())
        if match:
            changes = dict(word.split("=", 1) for word in match[2].split())
            try:
                first, stride = float(changes.get("code_first", "nan")), float(changes.get("code_stride", "nan"))
            except ValueError:
                continue
            reports[(match[1], first, stride)] = match[3]

    faults = []
    for corner in corners:
        for first in range(jobs):
            text = reports.get((corner, float(first), float(jobs)))
            miss = POST_MISS.match(text or "")
            if text is None:
                faults.append(f"signoff printed no line for the run of {corner} from code {first}")
            elif miss and jobs > 1 and int(miss[1]) % jobs != first:
                continue
            elif not FIGURES.fullmatch(text):
                faults.append(f"{corner} from code {first}: {text}")
    return faults


def views(summary, cells_file):
    """Which blocks ran extracted, from the run's cells.spice, and which from their schematics, from the summary."""
    try:
        text = Path(cells_file).read_text(errors="replace")
    except OSError as error:
        raise JobError(f"no netlist of the run: {error}") from None
    extracted = re.findall(r"(?m)^\* (\S+), extracted by ", text)
    said = summary.removeprefix("Not a sign-off.").split(";")[0].strip()
    parts = [f"extracted {', '.join(extracted)}"] * bool(extracted)
    if said.startswith("Schematic of "):
        parts.append("s" + said[1:])
    if not parts:
        raise JobError(f"{cells_file} names no extracted block, and the summary names no schematic")
    return "; ".join(parts)


def missing_files(log):
    hints = []
    for path in dict.fromkeys(re.findall(r"there is no file (\S+)", "\n".join(log))):
        hints.append(f"{path} is missing ({built_by(path)})")
    return hints


def run(corners, jobs, out=None):
    out = out or sys.stdout
    started = time.monotonic()
    conditions = corner_conditions(CONFIG)
    unknown = [corner for corner in corners if corner not in conditions]
    if unknown:
        raise JobError(f"{CONFIG}: no corner {', '.join(unknown)} (has {', '.join(conditions)})")
    check_layouts(CONFIG)

    command = sweep_command(corners, jobs)
    at = "; ".join(f"{corner}: {conditions[corner]}" for corner in corners)
    split = f"{jobs} runs side by side, each on one code in {jobs}" if jobs > 1 else "one run"
    print(f"sweep of {CODES} codes at {at}, in {split}", file=out)
    print(f"{' '.join(command)}, log in {LOG}", file=out, flush=True)

    # the kernel stamps files from a coarse clock, a few ms behind time.time()
    since = time.time() - 1.0
    watchers = [Watcher(corner, [run_folder(corner, first, jobs) for first in range(jobs)],
                        conditions[corner].vdd, since, out, started) for corner in corners]
    status = simulate(command, watchers, out, started)

    log = LOG.read_text(errors="replace").splitlines()
    summary = next((line for line in log if line.startswith("Not a sign-off.")), "")
    faults = run_faults(log, corners, jobs)
    if faults or not summary:
        print("\n".join(log[-20:]), file=out)
        reasons = faults + missing_files(log) + ["no summary line"] * (not summary)
        raise JobError(f"signoff sim ended with exit code {status}: {'; '.join(reasons)}; log in {LOG}")
    for watcher in watchers:
        watcher.check()

    simulated = views(summary, watchers[0].folders[0] / "cells.spice")
    print(f"\nsignoff sim: {summary}", file=out)
    print(f"done in {clock_text(time.monotonic() - started)}\n", file=out)
    tables = {}
    for watcher in watchers:
        print(watcher.table(f"{watcher.corner}: {conditions[watcher.corner]}; {simulated}") + "\n", file=out)
        tables[watcher.corner] = Path(f"build/sweep.{watcher.corner}.csv")
        watcher.write_csv(tables[watcher.corner])
    print("\n".join(LEGEND), file=out)
    print(f"\ntables in {', '.join(map(str, tables.values()))}", file=out)

    # the split runs give signoff's post script no whole sweep, so the job writes the tables that the plot reads
    labels = {corner: f"{corner}: {conditions[corner]}" for corner in corners}
    try:
        drawn = plot_sweep.draw(tables, PLOT, simulated, labels)
    except ImportError as error:
        raise JobError(f"no plot, {error} (install the plot extra: pip install -e '.[plot]')") from None
    except (OSError, ValueError) as error:
        raise JobError(f"no plot, {error}") from None
    print(f"sweep plot of {', '.join(drawn)} in {PLOT}", file=out)


def free_cores():
    return len(os.sched_getaffinity(0))


def stop(number, frame):
    # SystemExit unwinds through simulate, which stops signoff's session on the way out
    sys.exit(128 + number)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m devtick.sweep_job")
    parser.add_argument("--corner", default="typ",
                        help="corner, or corners with commas between them (default: typ)")
    parser.add_argument("--jobs", type=int,
                        help=f"ngspice runs side by side, 1 to {MOST_JOBS} (default: the free cores, at most {MOST_JOBS})")
    args = parser.parse_args(argv)
    corners = [corner for corner in args.corner.split(",") if corner]
    if not corners:
        parser.error("no corner given")
    if args.jobs is not None and not 1 <= args.jobs <= MOST_JOBS:
        parser.error(f"--jobs takes 1 to {MOST_JOBS}, so that every run holds two codes or more")
    jobs = args.jobs or min(free_cores(), MOST_JOBS)

    previous = signal.signal(signal.SIGTERM, stop)
    try:
        run(corners, jobs)
    except JobError as error:
        print(f"devtick.sweep_job: {error}", file=sys.stderr)
        return 1
    finally:
        signal.signal(signal.SIGTERM, previous)
    return 0


if __name__ == "__main__":
    sys.exit(main())
