"""Trim logic testbench in Icarus around the ring model, run through make logic and benches/logic.sh."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FAULTS = ROOT / "tests" / "faults"


def run_bench(out, params, root=ROOT):
    environment = dict(os.environ, SIGNOFF_DIR=str(out), LOGIC_PARAMS=str(params))
    return subprocess.run(["sh", "benches/logic.sh"], cwd=root, env=environment,
                          capture_output=True, text=True, timeout=900)


def test_logic_bench():
    result = subprocess.run(["make", "-s", "logic"], cwd=ROOT, capture_output=True, text=True, timeout=900)
    log = result.stdout + result.stderr

    failures = re.findall(r"^failures = (\d+)$", log, re.M)
    unknown = re.findall(r"^reset_unknown = (\d+)$", log, re.M)
    cases = re.findall(r"^(\d+) passed, (\d+) failed$", log, re.M)
    assert len(failures) == 1, f"no single failures line in the bench output\n{log}"
    assert len(unknown) == 1, f"no single reset_unknown line in the bench output\n{log}"
    assert len(cases) == 1, f"no case summary in the bench output\n{log}"

    # The two figures and the case summary close the log, in that order
    tail = [line for line in result.stdout.splitlines() if line.strip()][-3:]
    assert tail[0].startswith("failures = ") and tail[1].startswith("reset_unknown = "), log

    assert int(failures[0]) == 0, log
    assert int(unknown[0]) == 0, log
    assert int(cases[0][0]) > 0 and int(cases[0][1]) == 0, log
    assert result.returncode == 0, log


def test_missing_parameters(tmp_path):
    result = run_bench(tmp_path / "run", tmp_path / "absent.params")
    log = result.stdout + result.stderr
    assert result.returncode != 0, log
    assert "cannot open" in log, log
    assert not re.search(r"^failures = ", log, re.M), log


def test_garbled_parameters(tmp_path):
    result = run_bench(tmp_path / "run", CASES / "logic_garbled.params")
    log = result.stdout + result.stderr
    assert result.returncode != 0, log
    assert "unreadable line" in log, log
    assert not re.search(r"^failures = ", log, re.M), log


@pytest.mark.parametrize("patch, says", [
    ("trim_window_long.patch", "FAIL target 1.5% over a count: trim_code"),
    ("trim_window_short.patch", "FAIL target 1.5% under a count: trim_code"),
    ("trim_gray_bits_swapped.patch", "the model counts"),
    ("trim_last_window_kept.patch", "FAIL search after a miss: trim_code 31"),
])
def test_planted_slip_fails(tmp_path, patch, says):
    copy = tmp_path / "copy"
    for folder in ("benches", "model", "rtl", "tb"):
        shutil.copytree(ROOT / folder, copy / folder)
    applied = subprocess.run(["git", "apply", str(FAULTS / patch)], cwd=copy, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stderr

    result = run_bench(copy / "run", copy / "model" / "devtick_typ.params", root=copy)
    log = result.stdout + result.stderr
    failures = re.findall(r"^failures = (\d+)$", log, re.M)
    assert len(failures) == 1, log
    assert int(failures[0]) > 0, log
    assert says in log, log
