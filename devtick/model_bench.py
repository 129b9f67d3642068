"""Model bench: transistor runs at one corner, the model's fit to them, and trims of the model in Icarus.

Run by signoff as a command bench (python3 -m devtick.model_bench), from the project root.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from devtick import model_fit, post
from devtick.model_fit import CODES, FitError

ROOT = Path(__file__).resolve().parents[1]

# Ring run: the sweep deck, stopped at the fourth rising edge from 100 kHz up and measured over the
# third period, and at the second below, with a step limit of a 600th of the period at the low
# codes, on eight workers side by side, each with four adjacent codes so that the step limit of one
# code comes from the period of the code before. Eight workers keep a planted fault's three model
# runs, which sign-off makes one after another, short.
RING_BLOCKS = tuple((first, first + 3) for first in range(0, 32, 4))
RING_CONTROLS = ".param stop_edges={stop_edges} low_edges=2 step_scale=0.6 code_first={first} code_last={last}"
RING_STOP_EDGES = 4
RING_PERIODS = 1

# Model trims: a 32 kHz reference with window 32, targets 32 and 100 (design review R12)
TRIM_REFERENCE_HZ = 32e3
TRIM_TARGETS = {"trim_32k_ratio": 32, "trim_100k_ratio": 100}


class BenchError(RuntimeError):
    pass


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def deck_text(text, env, controls=None):
    """A deck with signoff's header and netlist in place of its placeholders or its cell include."""
    includes = f".include {env['SIGNOFF_HEADER']}\n.include {env['SIGNOFF_NETLIST']}\n"
    if "$SIGNOFF_HEADER" in text:
        text = text.replace(".include $SIGNOFF_HEADER\n.include $SIGNOFF_NETLIST\n", includes)
    else:
        top = ".include $ROOT/circuits/devtick_analog.spice\n"
        if top not in text:
            raise BenchError("the ring deck no longer includes devtick_analog.spice")
        text = text.replace(top, includes + top)
    if controls is not None:
        # a later .param replaces an earlier one
        line = re.search(r"^\.param stop_edges=.*$", text, re.M)
        if line is None:
            raise BenchError("the ring deck has no run controls line")
        text = text[:line.end()] + "\n" + controls + text[line.end():]
    if "$SIGNOFF" in text:
        raise BenchError("a placeholder is left in the deck")
    text = text.replace("$ROOT", str(ROOT))
    # one thread a run
    return text.replace("\n.control\n", "\n.control\nset num_threads=1\n", 1)


def start_ngspice(deck, directory, name):
    directory.mkdir(parents=True, exist_ok=True)
    path = directory / f"{name}.sp"
    path.write_text(deck)
    log = open(directory / f"{name}.log", "w")
    process = subprocess.Popen(["ngspice", "-b", path.name], cwd=directory, stdout=log,
                               stderr=subprocess.STDOUT)
    return process, log


def finish_ngspice(process, log):
    status = process.wait()
    log.close()
    text = Path(log.name).read_text(errors="replace")
    if status != 0 or re.search(r"^\s*Error", text, re.M):
        raise BenchError(f"ngspice failed on {log.name} (exit {status})")
    return text


def run_ngspice(deck, directory, name):
    return finish_ngspice(*start_ngspice(deck, directory, name))


def worker_folder(directory, worker):
    return directory / f"ring_{worker}"


def read_dc(text):
    taps, feeds = [], []
    for code in range(CODES):
        tap = re.search(rf"^tap_c{code} = (\S+)$", text, re.M)
        feed = re.search(rf"^feed_c{code} = (\S+)$", text, re.M)
        if tap is None or feed is None:
            raise BenchError(f"the bias chain run printed no tap or feed at code {code}")
        taps.append(float(tap.group(1)))
        feeds.append(float(feed.group(1)))
    return np.array(taps), np.array(feeds)


def ring_worker(code):
    return next(worker for worker, (first, last) in enumerate(RING_BLOCKS) if first <= code <= last)


def read_ring(directory, vdd):
    figures = []
    for code in range(CODES):
        edges = post.sweep_edges(code, RING_STOP_EDGES)
        figures.append(post.sweep_code(post.sweep_record(worker_folder(directory, ring_worker(code)), code), vdd,
                                       min(RING_PERIODS, edges - 1), edges))
    return (np.array([item.frequency for item in figures]),
            np.array([item.energy for item in figures]),
            np.array([item.power for item in figures]))


def ladder_grading(netlist):
    """Where the grading starts, how much longer each segment above it is, and the top segment's factor."""
    body = re.search(r"^\.subckt bias_ladder .*?^\.ends", netlist, re.M | re.S)
    if body is None:
        raise BenchError("the netlist holds no bias_ladder")
    lengths = {int(segment): float(length) for segment, length in
               re.findall(r"^xr(\d+) .*res_high_po\b.* l=(\S+)", body.group(0), re.M)}
    if sorted(lengths) != list(range(1, CODES)):
        raise BenchError(f"bias_ladder has segments {sorted(lengths)}, 1 to {CODES - 1} expected")
    weight = np.array([lengths[segment] / lengths[1] for segment in range(1, CODES)])

    # the grading from the segments below the top one, which has a length of its own
    below = weight[:-1]
    graded = np.flatnonzero(below > 1 + 1e-3)
    if graded.size == 0:
        grade_from, per_segment = float(CODES), 0.0
    else:
        grade_from = int(graded[0])
        per_segment = (below[-1] - 1) / (len(below) - grade_from)
    law = 1 + per_segment * np.maximum(0, np.arange(1, CODES) - grade_from)
    if np.max(np.abs(below / law[:-1] - 1)) > 2e-3:
        raise BenchError("the ladder's segments do not follow one linear grading, which the model assumes")
    return float(grade_from), float(per_segment), float(weight[-1] / law[-1])


def trim(params_path, directory, target):
    image = directory / f"trim_{target}.vvp"
    build = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-o", str(image),
         f"-Pdevtick_model_trim_tb.PARAMS=\"{params_path}\"",
         f"-Pdevtick_model_trim_tb.REF_HZ={TRIM_REFERENCE_HZ!r}",
         f"-Pdevtick_model_trim_tb.TARGET={target}",
         str(ROOT / "tb/devtick_model_trim_tb.sv"), str(ROOT / "rtl/devtick_trim.sv"),
         str(ROOT / "model/devtick_model.sv")],
        capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError(f"iverilog failed on the model trim bench:\n{build.stdout}{build.stderr}")
    run = subprocess.run(["vvp", "-n", str(image)], cwd=directory, capture_output=True, text=True)
    (directory / f"trim_{target}.log").write_text(run.stdout + run.stderr)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", run.stdout, re.M))
    if run.returncode != 0 or not {"ratio", "trim_code", "miss"} <= figures.keys():
        raise BenchError(f"the model trim at target {target} did not finish:\n{run.stdout}{run.stderr}")
    return float(figures["ratio"]), int(figures["trim_code"]), int(figures["miss"])


def main():
    try:
        env = environment()
        directory = Path(env["SIGNOFF_DIR"])
        vdd, temp_c = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"])

        # transistor runs: the bias chain, then the whole macro at every code
        dc = run_ngspice(deck_text((ROOT / "benches/model_dc.sp").read_text(), env), directory, "model_dc")
        taps, feeds = read_dc(dc)
        ring = (ROOT / "benches/sweep.sp").read_text()
        workers = [start_ngspice(deck_text(ring, env, RING_CONTROLS.format(stop_edges=RING_STOP_EDGES, first=first,
                                                                           last=last)),
                                 worker_folder(directory, worker), "model_ring")
                   for worker, (first, last) in enumerate(RING_BLOCKS)]
        for worker in workers:
            finish_ngspice(*worker)
        frequencies, energies, powers = read_ring(directory, vdd)

        # fit and agreement
        sweep = model_fit.Sweep(vdd, temp_c, taps, feeds, frequencies, energies, powers)
        grading = ladder_grading(Path(env["SIGNOFF_NETLIST"]).read_text())
        params = model_fit.fit(sweep, *grading)
        params_path = directory / "devtick_model.params"
        model_fit.write_params(params_path, params, [
            "devtick model parameters, written by devtick/model_bench.py (model_fit.fit)",
            f"from the bias chain and ring runs of corner {os.environ.get('SIGNOFF_CORNER', '?')}, "
            f"{vdd:g} V, {temp_c:g} C",
        ])
        errors = model_fit.frequency_errors_pct(params, sweep)
        held_out = model_fit.leave_one_out_errors_pct(sweep, *grading)
        feed_errors = model_fit.feed_errors_pct(params, sweep)
        model_f = model_fit.frequency(params, np.arange(CODES))
        with open(directory / "model_table.csv", "w") as handle:
            handle.write("code,tap_v,feed_a,feed_error_pct,f_hz,f_model_hz,error_pct,held_out_error_pct,"
                         "epc_j,epc_model_j,p_w,p_model_w\n")
            for code in range(CODES):
                handle.write(f"{code},{taps[code]:.6g},{feeds[code]:.6g},{feed_errors[code]:.4g},"
                             f"{frequencies[code]:.7g},{model_f[code]:.7g},{errors[code]:.4g},"
                             f"{held_out[code]:.4g},{energies[code]:.6g},"
                             f"{model_fit.energy_per_cycle(params, code):.6g},{powers[code]:.6g},"
                             f"{model_fit.supply_power(params, code):.6g}\n")

        # the row's figure is the error at each code of the model fitted to the other 31
        figures = [("freq_error_pct", float(np.max(np.abs(held_out)))),
                   ("freq_fit_error_pct", float(np.max(np.abs(errors)))),
                   ("feed_error_pct", float(np.max(np.abs(feed_errors)))),
                   ("epc_error_pct", float(np.max(np.abs(
                       model_fit.energy_per_cycle(params, np.arange(CODES)) / energies - 1)) * 100)),
                   ("ring_c_ff", params["ring_c_f"] * 1e15)]

        # trims of the fitted model
        for name, target in TRIM_TARGETS.items():
            ratio, code, miss = trim(params_path, directory, target)
            figures += [(name, ratio), (name.replace("_ratio", "_code"), code),
                        (name.replace("_ratio", "_miss"), miss)]
    except (BenchError, FitError, post.PostError, OSError, subprocess.TimeoutExpired) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
