"""The 32-code sweep through signoff sim, reported code by code: python3 -m devtick.sweep_job [--corner typ]."""

import argparse
import os
import signal
import subprocess
import sys
import time
import tomllib
from pathlib import Path

from devtick import plot_sweep
from devtick.measure import MeasureError
from devtick.post import CODES, SWEEP_PERIODS, PostError, sweep_code, sweep_record
from devtick.wrdata import WaveformError

CONFIG = Path("signoff/devtick.toml")
RUN_FOLDER = Path("build/signoff/devtick.sim.sweep/spec")
LOG = Path("build/sweep.signoff.log")
PLOT = Path("build/sweep.png")
POLL_SECONDS = 2.0

LEGEND = (
    f"Every figure is taken over the last {SWEEP_PERIODS} periods of the code's record.",
    "Ring energy per cycle is the vdd_ring supply alone: the seven cells, their output buffers "
    "and the clock driver into the bench's clock load.",
    "Supply power is vdd_ring plus vdd, and vdd carries the 100 nA bench bias current, "
    "the ladder, the mux, the replica and the gate of the clock load.",
)


class JobError(RuntimeError):
    pass


def corner_supplies(config):
    """{corner: vdd} from the configuration and the files that it includes, which name paths from the root."""
    supplies, pending = {}, [Path(config)]
    while pending:
        path = pending.pop()
        try:
            with open(path, "rb") as handle:
                data = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise JobError(f"{path}: {error}") from None
        for corner in data.get("corner", []):
            supplies[corner["name"]] = float(corner["vdd"])
        include = data.get("include", [])
        pending += [Path(name) for name in ([include] if isinstance(include, str) else include)]
    return supplies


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
    """Measures one corner's records in code order, each once it is complete."""

    def __init__(self, corner, folder, vdd, since=0.0, out=None):
        self.corner = corner
        self.folder = Path(folder)
        self.vdd = vdd
        self.since = since
        self.out = out or sys.stdout
        self.results = []
        self.failures = []

    def _written(self, code):
        # files older than the job belong to an earlier run that signoff has not cleared yet
        try:
            return sweep_record(self.folder, code).stat().st_mtime >= self.since
        except FileNotFoundError:
            return False

    def poll(self, ended=False):
        """A record is complete once the next code's record exists, or the simulation has ended."""
        while len(self.results) < CODES:
            code = len(self.results)
            if not (self._written(code) and (ended or self._written(code + 1))):
                return
            try:
                figures = sweep_code(sweep_record(self.folder, code), self.vdd)
            except (PostError, WaveformError, MeasureError) as error:
                self.results.append(None)
                self.failures.append(code)
                print(f"{self.corner} code {code:2d}: {error}", file=self.out, flush=True)
                continue
            self.results.append(figures)
            print(f"{self.corner} code {code:2d}:{describe(figures)}", file=self.out, flush=True)

    def check(self):
        missing = list(range(len(self.results), CODES))
        if missing:
            raise JobError(f"{self.corner}: no record for codes {missing[0]} to {missing[-1]} in {self.folder}")
        if self.failures:
            raise JobError(f"{self.corner}: codes {', '.join(map(str, self.failures))} could not be measured")

    def table(self):
        heads = (("frequency", ""), ("ring energy", "per cycle"), ("supply power", ""), ("duty", "cycle"))
        lines = [f"{self.corner}, {self.vdd:g} V"]
        lines += [("code", "")[row].ljust(4) + "".join(head[row].rjust(width) for head, width in zip(heads, WIDTHS))
                  for row in (0, 1)]
        lines += [f"{code:4d}{describe(figures)}" for code, figures in enumerate(self.results)]
        return "\n".join(lines)


def simulate(corners, watchers, out):
    """Run signoff sim and poll the watchers until it ends. Returns its exit code."""
    command = ["signoff", "sim", str(CONFIG), "sweep", "--corner", ",".join(corners), "--samples", "0"]
    LOG.parent.mkdir(parents=True, exist_ok=True)
    print(f"{' '.join(command)}, log in {LOG}", file=out, flush=True)
    with open(LOG, "w") as log:
        try:
            process = subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT,
                                       start_new_session=True)
        except OSError as error:
            raise JobError(f"signoff: {error}") from None
        try:
            while True:
                ended = process.poll() is not None
                for watcher in watchers:
                    watcher.poll(ended)
                if ended:
                    return process.returncode
                time.sleep(POLL_SECONDS)
        except BaseException:
            # the simulation runs in its own session, out of reach of Ctrl-C, so stop it here
            try:
                os.killpg(process.pid, signal.SIGTERM)
            except ProcessLookupError:
                pass
            process.wait()
            raise


def run(corners, out=None):
    out = out or sys.stdout
    supplies = corner_supplies(CONFIG)
    unknown = [corner for corner in corners if corner not in supplies]
    if unknown:
        raise JobError(f"{CONFIG}: no corner {', '.join(unknown)} (has {', '.join(supplies)})")

    # the kernel stamps files from a coarse clock, a few ms behind time.time()
    since = time.time() - 1.0
    watchers = [Watcher(corner, RUN_FOLDER / "sweep" / corner, supplies[corner], since, out)
                for corner in corners]
    status = simulate(corners, watchers, out)
    log = LOG.read_text(errors="replace").splitlines()
    if status != 0:
        print("\n".join(log[-20:]), file=out)
        raise JobError(f"signoff sim ended with exit code {status}, log in {LOG}")
    for watcher in watchers:
        watcher.check()

    # signoff's closing line says which blocks ran from the schematic and which from the layout
    summary = next((line for line in log if line.startswith("Not a sign-off.")), "")
    simulated = summary.removeprefix("Not a sign-off.").split(";")[0].strip()
    simulated = simulated[:1].lower() + simulated[1:]
    print(f"\nsignoff sim: {summary or 'no summary line in ' + str(LOG)}\n", file=out)
    for watcher in watchers:
        print(watcher.table() + "\n", file=out)
    print("\n".join(LEGEND), file=out)

    # signoff's own post script writes the tables that the plot reads
    for watcher in watchers:
        table = watcher.folder / "sweep_table.csv"
        if not (table.is_file() and table.stat().st_mtime >= since):
            raise JobError(f"{table}: not written by this run")
    try:
        drawn = plot_sweep.plot(RUN_FOLDER, PLOT, source=simulated or "signoff sim")
    except ImportError as error:
        raise JobError(f"no plot, {error} (install the plot extra: pip install -e '.[plot]')") from None
    except (OSError, ValueError) as error:
        raise JobError(f"no plot, {error}") from None
    print(f"\nsweep plot of {', '.join(drawn)} in {PLOT}", file=out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m devtick.sweep_job")
    parser.add_argument("--corner", default="typ",
                        help="corner, or corners with commas between them (default: typ)")
    args = parser.parse_args(argv)
    corners = [corner for corner in args.corner.split(",") if corner]
    if not corners:
        parser.error("no corner given")

    try:
        run(corners)
    except JobError as error:
        print(f"devtick.sweep_job: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
