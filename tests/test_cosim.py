"""devtick_trim in ngspice through d_cosim and Icarus, with a behavioural ring."""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECK = "tests/cases/cosim_search.sp"
VVP = ROOT / "build" / "cosim" / "devtick_trim.vvp"

# The deck's ring runs at 4 kHz * 1.38^code, so code 18 (42 counts in 32 us) is the lowest
# that reaches target 32, and code 17 counts 30 or 31
EXPECTED_CODE = 18
CODE_IN = 9
RUN_LENGTH = 220e-6


def test_cosim_search():
    build = subprocess.run(["make", "-s", "cosim"], cwd=ROOT, capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr

    # ngspice carries on without the .vvp, and can hang on exit, so check for it first
    assert VVP.is_file(), f"{VVP} was not built"

    run = subprocess.run(["ngspice", "-b", DECK], cwd=ROOT, capture_output=True, text=True)
    log = run.stdout + run.stderr
    assert run.returncode == 0, log
    assert "mismatched XSPICE/co-simulator" not in log, log
    assert "failed" not in log, log

    values = {name: float(value) for name, value in
              re.findall(r"^(\w+)\s+=\s+([-+0-9.eE]+)", run.stdout, re.M)}
    for name in ("sel_before", "done_at", "sel_end", "trim_end", "miss_end"):
        assert name in values, f"measure {name} missing\n{log}"

    assert abs(values["sel_before"] - CODE_IN) < 0.01, log
    assert values["done_at"] < RUN_LENGTH, log
    assert abs(values["sel_end"] - EXPECTED_CODE) < 0.01, log
    assert abs(values["trim_end"] - EXPECTED_CODE) < 0.01, log
    assert values["miss_end"] < 0.1, log
