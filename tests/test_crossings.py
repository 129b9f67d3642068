import os
import subprocess
import sys
from pathlib import Path

import pytest

from devtick import crossings

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "crossings"
BENCHES = ("clock", "top", "startup", "bias")


def crossing(name, benches=BENCHES):
    return (name, "ss, 0 C, 1.98 V, res and cap high", "slow", ("vdd=1.98",), benches)


@pytest.fixture
def cases(monkeypatch):
    monkeypatch.setattr(crossings, "OUT", CASES)


def rows_of(name, benches=BENCHES):
    found = crossings.rows({crossing(name, benches): (0, "Not a sign-off.")})
    return {row[2]: row[3:] for row in found}


# verdicts

@pytest.mark.parametrize("key, value, holds", [
    ("clock.swing_pct", 94.9, False),
    ("clock.swing_pct", 95.0, True),
    ("clock.swing_pct", 100.3, True),
    ("top.f_top_mhz", 9.99, False),
    ("top.f_top_mhz", 24.4, True),
    ("startup.start_cycles", 9, False),
    ("startup.start_cycles", 8, True),
    ("startup.start_cycles", 0, True),
    ("ramp.start_mode_err_pct", 10.01, False),
    ("ramp.start_mode_err_pct", 0.1, True),
    ("clock.duty_pct", 39.9, False),
    ("clock.duty_pct", 40.0, True),
    ("clock.duty_pct", 60.0, True),
    ("clock.duty_pct", 60.1, False),
])
def test_verdict_on_either_side_of_the_limit(key, value, holds):
    assert crossings.verdict(key, value) == holds


def test_judge_marks_a_missing_checked_figure():
    values = {("swing_pct", ""): 100.3, ("f_mhz", ""): 1.68}
    assert crossings.judge("clock", [""], values) == [
        ("clock.duty_pct", "missing", "40 to 60", "no"),
        ("clock.f_mhz", "1.68", "", ""),
        ("clock.swing_pct", "100.3", ">= 95", "yes"),
    ]


def test_judge_needs_each_run_folder():
    labels = ["slow_temp_0", "slow_temp_70"]
    values = {("f_top_mhz", "slow_temp_0"): 9.5}
    assert crossings.judge("top", labels, values) == [
        ("top.f_top_mhz (slow_temp_0)", "9.5", ">= 10", "no"),
        ("top.f_top_mhz (slow_temp_70)", "missing", ">= 10", "no"),
    ]


# reading the runs

def test_known_runs(cases):
    found = rows_of("held")
    assert found == {
        "clock.duty_pct": ("49.79", "40 to 60", "yes"),
        "clock.f_mhz": ("1.676", "", ""),
        "clock.ln_f": ("14.33", "", ""),
        "clock.swing_pct": ("100.3", ">= 95", "yes"),
        "top.f_top_mhz (slow_temp_0_vdd_1.98)": ("29.8", ">= 10", "yes"),
        "top.f_top_mhz (slow_temp_70_vdd_1.98)": ("24.4", ">= 10", "yes"),
        "startup.start_cycles": ("1", "<= 8", "yes"),
        "startup.start_cycles_c00_reset": ("1", "", ""),
        "startup.start_cycles_c31_reset": ("0", "", ""),
        "startup.start_mode_err_pct": ("0.009367", "<= 10", "yes"),
        "bias.pfeed_ratio_max": ("1.21", "<= 1.4", "yes"),
        "bias.pfeed_ratio_max_code": ("0", "", ""),
        "bias.pfeed_ratio_min": ("0.7523", ">= 0.7", "yes"),
        "bias.pfeed_ratio_min_code": ("31", "", ""),
    }


def test_a_swing_below_its_minimum_does_not_hold(cases):
    assert rows_of("low_swing", ("clock",))["clock.swing_pct"] == ("94.9", ">= 95", "no")


def test_a_garbled_figure_fails(cases):
    with pytest.raises(crossings.CrossingsError, match=r"post.log:4: can't read the figure in 'duty_pct = 49.785.81'"):
        crossings.figures("garbled", "clock")
    (value, limit, holds), = rows_of("garbled", ("clock",)).values()
    assert value.startswith("unreadable: ") and "duty_pct" in value and holds == "no"


@pytest.mark.parametrize("line", ["duty_pct = ", "duty_pct = 49.8 %", "duty_pct=49.8", "duty_pct = nan", "duty_pct = inf"])
def test_every_line_that_names_a_figure_must_read(tmp_path, monkeypatch, line):
    folder = tmp_path / "bad" / "spec" / "clock" / "slow"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(f"swing_pct = 100.3\n{line}\n")
    monkeypatch.setattr(crossings, "OUT", tmp_path)
    with pytest.raises(crossings.CrossingsError, match="post.log:2"):
        crossings.figures("bad", "clock")


def test_a_repeated_figure_fails(tmp_path, monkeypatch):
    folder = tmp_path / "twice" / "spec" / "clock" / "slow"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("swing_pct = 100.3\n")
    (folder / "run.log").write_text("swing_pct = 90.1\n")
    monkeypatch.setattr(crossings, "OUT", tmp_path)
    with pytest.raises(crossings.CrossingsError, match="run.log:1: swing_pct given twice"):
        crossings.figures("twice", "clock")


def test_a_missing_figure_does_not_hold(cases):
    assert rows_of("missing", ("clock",))["clock.duty_pct"] == ("missing", "40 to 60", "no")
    found = rows_of("top_one_empty", ("top",))
    assert found["top.f_top_mhz (slow_temp_0_vdd_1.98)"] == ("29.8", ">= 10", "yes")
    assert found["top.f_top_mhz (slow_temp_70_vdd_1.98)"] == ("missing", ">= 10", "no")


def test_a_bench_that_never_ran_does_not_hold(cases):
    assert rows_of("missing", ("clock", "ramp"))["ramp"] == ("no figures", None, "no")


def test_an_unfinished_log_is_not_run(cases):
    assert crossings.read_status(crossing("held")) == (
        0, "Not a sign-off. Schematic of bias_ladder, tap_mux, bias_replica; runs in build/crossings/held/spec")
    assert crossings.read_status(crossing("unfinished"))[0] == "not run"
    assert crossings.read_status(crossing("absent"))[0] == "not run"


# the document and the exit

def read_only(monkeypatch, tmp_path, names, capsys):
    monkeypatch.setattr(crossings, "CROSSINGS", tuple(crossing(name) for name in names))
    monkeypatch.setattr(crossings, "DOCUMENT", tmp_path / "crossings.md")
    code = crossings.main(["--read-only"])
    return code, (tmp_path / "crossings.md").read_text(), capsys.readouterr()


def test_runs_that_hold_pass(cases, monkeypatch, tmp_path, capsys):
    code, document, printed = read_only(monkeypatch, tmp_path, ["held"], capsys)
    assert code == 0, printed.err
    assert document.startswith("# Crossings\n\nGenerated by `make crossings`")
    assert ("| held | ss, 0 C, 1.98 V, res and cap high | clock.swing_pct | 100.3 | >= 95 | yes |"
            in document.splitlines())
    assert "| held | ss, 0 C, 1.98 V, res and cap high | clock.f_mhz | 1.676 |  |  |" in document.splitlines()
    assert printed.out.strip() == document.split("\n\n", 2)[2].strip()


@pytest.mark.parametrize("name, says", [
    ("garbled", "| clock | unreadable: "),
    ("missing", "| clock.duty_pct | missing | 40 to 60 | no |"),
    ("low_swing", "| clock.swing_pct | 94.9 | >= 95 | no |"),
    ("unfinished", "| every bench | not run | | not judged |"),
])
def test_a_run_that_does_not_hold_fails(cases, monkeypatch, tmp_path, capsys, name, says):
    code, document, printed = read_only(monkeypatch, tmp_path, ["held", name], capsys)
    assert code == 1
    assert says in document
    assert f"rows that do not hold at {name}" in printed.err


def test_module_entry_point_reads_the_runs(tmp_path):
    # the default folders are relative, so the run starts in an empty folder
    result = subprocess.run([sys.executable, "-m", "devtick.crossings", "--read-only"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=60,
                            env=dict(os.environ, PYTHONPATH=str(ROOT)))
    assert result.returncode == 1
    assert "| slow_1v98 | ss, 0 C, 1.98 V, res and cap high | every bench | not run | | not judged |" in result.stdout
    assert (tmp_path / "doc" / "crossings.md").is_file()
