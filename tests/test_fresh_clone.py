"""make sweep on a copy of the tracked files with no build folder draws the ring and starts ngspice on it."""

import os
import shutil
import signal
import subprocess
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
START_SECONDS = 45
STOP_SECONDS = 20


def tracked_files():
    try:
        listing = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        pytest.fail(f"git ls-files in {ROOT}: {error}")
    return [name for name in listing.stdout.split("\0") if name]


def copy_tree(target):
    """The working tree's version of every tracked file, so that the test sees the changes under test."""
    for name in tracked_files():
        source = ROOT / name
        if source.is_file():
            (target / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, target / name)


def processes_in(folder):
    """Processes that work in the copy or name it: ours, since the copy is new."""
    found = []
    for entry in Path("/proc").iterdir():
        if entry.name.isdigit() and int(entry.name) != os.getpid():
            try:
                place = os.readlink(entry / "cwd")
                words = (entry / "cmdline").read_bytes()
            except OSError:
                continue
            if Path(place).is_relative_to(folder) or str(folder).encode() in words:
                found.append(int(entry.name))
    return found


def test_make_sweep_starts_on_a_fresh_copy(tmp_path):
    copy = tmp_path / "devtick"
    copy_tree(copy)
    assert (copy / "Makefile").is_file() and not (copy / "build").exists()

    output = tmp_path / "make.log"
    deck_log = copy / "build/signoff/devtick.sim.sweep/spec/sweep/typ_code_first_0.0_code_stride_1.0/run.log"
    with open(output, "w") as log:
        process = subprocess.Popen(["make", "sweep", "JOBS=1"], cwd=copy, stdout=log, stderr=subprocess.STDOUT,
                                   start_new_session=True)
    try:
        # started once ngspice has read the deck with the extracted ring in it
        deadline = time.monotonic() + START_SECONDS
        while not (deck_log.is_file() and "Circuit: " in deck_log.read_text(errors="replace")):
            if process.poll() is not None:
                pytest.fail(f"make sweep ended with exit code {process.returncode}:\n{output.read_text()}")
            if time.monotonic() > deadline:
                pytest.fail(f"no ngspice run after {START_SECONDS} s:\n{output.read_text()}")
            time.sleep(0.2)
    finally:
        if process.poll() is None:
            os.killpg(process.pid, signal.SIGTERM)
        try:
            process.wait(timeout=STOP_SECONDS)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()

    printed = output.read_text()
    assert "python3 layout/cero_ring.py build/layout/cero_ring.gds" in printed
    assert (copy / "build/layout/cero_ring.gds").stat().st_size > 1000
    assert "sweep of 32 codes at typ: tt, 1.8 V, 27 C, in one run" in printed
    assert "* cero_ring, extracted by " in (deck_log.parent / "cells.spice").read_text()

    # the job stops the simulation that it started in its own session
    deadline = time.monotonic() + STOP_SECONDS
    while (left := processes_in(copy)) and time.monotonic() < deadline:
        time.sleep(0.2)
    for number in left:
        try:
            os.kill(number, signal.SIGKILL)
        except ProcessLookupError:
            pass
    assert not left, f"processes of the copy still running after make sweep was stopped: {left}"
