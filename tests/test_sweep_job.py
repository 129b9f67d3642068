import csv
import os
import re
import stat
import sys

import numpy as np
import pytest

from devtick import post, sweep_job
from devtick.wrdata import write_wrdata

VDD = 1.8
COUNT = re.compile(r" +\d+ of 32 at \d+:\d\d$")


def write_code(folder, code, frequency=None, energy=0.7e-12, duty=0.5, edges=10, tail=0.5):
    """One code's record as the sweep deck writes it, with constant supply currents."""
    frequency = frequency or 5e3 * 1.4 ** code
    period = 1 / frequency
    rises = period * (1.0 + np.arange(edges))
    times, values = [0.0], [0.0]
    for rise in rises:
        times += [rise - 1e-3 * period, rise + 1e-3 * period,
                  rise + (duty - 1e-3) * period, rise + (duty + 1e-3) * period]
        values += [0.0, VDD, VDD, 0.0]
    end = rises[-1] + tail * period
    time = np.union1d(np.linspace(0.0, end, 60), times)
    time = time[time <= end]
    folder.mkdir(parents=True, exist_ok=True)
    write_wrdata(post.sweep_record(folder, code), {
        "time": time,
        "v(clk)": np.interp(time, times, values),
        "i(vring)": np.full_like(time, -energy * frequency / VDD),
        "i(vdd)": np.full_like(time, -0.2e-6),
    })


class Lines:
    def __init__(self):
        self.lines = []

    def write(self, text):
        self.lines += [line for line in text.split("\n") if line]

    def flush(self):
        pass

    def take(self):
        lines, self.lines = self.lines, []
        return lines


def figures_of(lines):
    """The lines without their count and elapsed time, which must end every one."""
    assert all(COUNT.search(line) for line in lines), lines
    return [COUNT.sub("", line) for line in lines]


# watcher

def test_a_line_per_complete_code(tmp_path):
    folder = tmp_path / "sweep" / "typ"
    out = Lines()
    watcher = sweep_job.Watcher("typ", [folder], VDD, out=out)
    watcher.poll()
    assert out.take() == []

    # a record is complete once the next code's record is there
    for code in range(3):
        write_code(folder, code)
    watcher.poll()
    lines = out.take()
    assert figures_of(lines) == [
        "typ code  0:    5.000 kHz      0.700 pJ      0.363 uW   50.0 %",
        "typ code  1:    7.000 kHz      0.700 pJ      0.365 uW   50.0 %",
    ]
    assert [line.split(" at ")[0][-8:] for line in lines] == [" 1 of 32", " 2 of 32"]
    watcher.poll()
    assert out.take() == []

    # and the last one once the simulation has ended
    watcher.poll(ended=True)
    assert figures_of(out.take()) == ["typ code  2:    9.800 kHz      0.700 pJ      0.367 uW   50.0 %"]

    for code in range(3, 32):
        write_code(folder, code)
    watcher.poll()
    lines = out.take()
    assert [line.split(":")[0] for line in lines] == [f"typ code {code:2d}" for code in range(3, 31)]
    assert lines[-1].startswith("typ code 30:  121.007 MHz ")
    assert " 31 of 32 at " in lines[-1]
    watcher.poll(ended=True)
    assert len(out.take()) == 1
    watcher.check()

    table = watcher.table("typ: tt, 1.8 V, 27 C; extracted cero_ring").splitlines()
    assert table[0] == "typ: tt, 1.8 V, 27 C; extracted cero_ring"
    assert len(table) == 3 + 32
    assert table[3] == "   0    5.000 kHz      0.700 pJ      0.363 uW   50.0 %"


def test_interleaved_runs_report_codes_as_they_end(tmp_path):
    folders = [tmp_path / f"run{first}" for first in range(4)]
    out = Lines()
    watcher = sweep_job.Watcher("typ", folders, VDD, out=out)

    # code 0 is still being written, while the runs of codes 1 and 3 have logged their stops
    for code in range(4):
        write_code(folders[code], code)
    for code in (1, 3):
        (folders[code] / "run.log").write_text(f"noise\ncode {code} stopped at 0.004 s\n")
    (folders[2] / "run.log").write_text("code 22 stopped at 0.001 s\n")
    assert watcher.poll() == 2
    lines = out.take()
    assert [line.split(":")[0] for line in lines] == ["typ code  1", "typ code  3"]
    assert " 1 of 32 at " in lines[0] and " 2 of 32 at " in lines[1]

    # a run's next record completes its code as well
    write_code(folders[0], 4)
    assert watcher.poll() == 1
    assert out.take()[0].startswith("typ code  0:    5.000 kHz ")

    # every code sits in the folder of its run
    for code in range(5, 32):
        write_code(folders[code % 4], code)
    watcher.poll(ended=True)
    assert len(out.take()) == 29
    watcher.check()
    assert [watcher.results[code].frequency for code in (2, 4, 31)] == pytest.approx(
        [5e3 * 1.4 ** code for code in (2, 4, 31)], rel=1e-7)


def test_records_of_an_earlier_run_wait(tmp_path):
    folder = tmp_path / "sweep" / "slow"
    for code in range(2):
        write_code(folder, code)
    (folder / "run.log").write_text("code 0 stopped at 0.004 s\n")
    since = os.stat(post.sweep_record(folder, 1)).st_mtime + 60
    out = Lines()
    watcher = sweep_job.Watcher("slow", [folder], VDD, since=since, out=out)
    watcher.poll(ended=True)
    assert out.take() == []
    with pytest.raises(sweep_job.JobError, match="no record for codes 0, 1, 2, .*, 31 in "):
        watcher.check()


def test_a_stalled_code_is_reported_and_fails(tmp_path):
    folder = tmp_path / "sweep" / "fast"
    for code in range(32):
        write_code(folder, code, edges=4 if code == 0 else 10, tail=30 if code == 0 else 0.5)
    write_code(folder, 7, duty=0.3)
    out = Lines()
    watcher = sweep_job.Watcher("fast", [folder], VDD, out=out)
    watcher.poll(ended=True)
    lines = out.take()
    assert len(lines) == 32
    assert lines[0].startswith("fast code  0: ") and "stalled" in lines[0]
    assert figures_of(lines[7:8])[0].endswith(" 30.0 %")
    with pytest.raises(sweep_job.JobError, match="codes 0 could not be measured"):
        watcher.check()


def test_the_csv_has_the_columns_of_the_sign_off_table(tmp_path):
    folder = tmp_path / "run"
    for code in range(32):
        write_code(folder, code)
    watcher = sweep_job.Watcher("typ", [folder], VDD, out=Lines())
    watcher.poll(ended=True)
    watcher.write_csv(tmp_path / "typ.csv")
    assert post.main(["sweep", str(folder), "--vdd", str(VDD)]) == 0
    assert (tmp_path / "typ.csv").read_text() == (folder / "sweep_table.csv").read_text()


# configuration and what signoff printed

def write_config(root):
    (root / "signoff").mkdir(exist_ok=True)
    (root / "signoff" / "devtick.toml").write_text(
        'include = "signoff/corners.toml"\n\n'
        '[[cell]]\nname = "cero_ring"\nlayout = "build/layout/cero_ring.gds"\n\n'
        '[[cell]]\nname = "tap_mux"\nschematic = "circuits/tap_mux.spice"\n')
    (root / "signoff" / "corners.toml").write_text(
        '[[corner]]\nname = "typ"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n\n'
        '[[corner]]\nname = "slow"\nprocess = "ss"\nvdd = 1.62\ntemp = 0\n')


def test_corner_conditions_follow_includes(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    write_config(tmp_path)
    conditions = sweep_job.corner_conditions("signoff/devtick.toml")
    assert conditions == {"typ": ("tt", 1.8, 27.0), "slow": ("ss", 1.62, 0.0)}
    assert str(conditions["slow"]) == "ss, 1.62 V, 0 C"
    assert sweep_job.cell_layouts("signoff/devtick.toml") == {"cero_ring": "build/layout/cero_ring.gds"}
    with pytest.raises(sweep_job.JobError, match="absent.toml"):
        sweep_job.corner_conditions("signoff/absent.toml")

    (tmp_path / "signoff" / "corners.toml").write_text('[[corner]]\nname = "typ"\nvdd = 1.8\n')
    with pytest.raises(sweep_job.JobError, match="corner typ lacks 'process'"):
        sweep_job.corner_conditions("signoff/devtick.toml")


def test_a_missing_layout_names_its_target(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    write_config(tmp_path)
    with pytest.raises(sweep_job.JobError, match=r"cero_ring, build/layout/cero_ring.gds, is missing \(make layout builds it\)"):
        sweep_job.check_layouts("signoff/devtick.toml")
    (tmp_path / "build" / "layout").mkdir(parents=True)
    (tmp_path / "build" / "layout" / "cero_ring.gds").write_bytes(b"gds")
    sweep_job.check_layouts("signoff/devtick.toml")
    assert sweep_job.missing_files(["layout of x: there is no file build/x.gds"]) == [
        "build/x.gds is missing (no make target builds it)"]


def run_line(first, stride, text, corner="typ"):
    return f"sweep {corner} code_first={float(first)} code_stride={float(stride)}: {text}"


def post_miss(first, stride, code):
    folder = f"/x/spec/sweep/typ_code_first_{float(first)}_code_stride_{float(stride)}"
    return (f"the post of bench sweep exited with 1: devtick.post sweep: {folder}/sweep_{code:02d}.dat: "
            f"no such file; see {folder}/post.log")


def test_only_the_split_itself_may_fail_a_run():
    log = [run_line(0, 2, post_miss(0, 2, 1)), run_line(1, 2, post_miss(1, 2, 0)), "Not a sign-off."]
    assert sweep_job.run_faults(log, ["typ"], 2) == []
    assert sweep_job.run_faults([run_line(0, 1, "f_bottom_khz=2.0196, f_top_mhz=24.193")], ["typ"], 1) == []

    # the post missing a code of its own run, or any code of a whole run, is a fault
    assert sweep_job.run_faults([run_line(0, 2, post_miss(0, 2, 2)), log[1]], ["typ"], 2) == [
        "typ from code 0: " + post_miss(0, 2, 2)]
    assert len(sweep_job.run_faults([run_line(0, 1, post_miss(0, 1, 5))], ["typ"], 1)) == 1

    # as is an ngspice error, and a run that signoff did not report
    error = "ngspice: Error: singular matrix; see build/run.log"
    assert sweep_job.run_faults([log[0], run_line(1, 2, error)], ["typ"], 2) == ["typ from code 1: " + error]
    assert sweep_job.run_faults(log, ["typ", "slow"], 2) == [
        "signoff printed no line for the run of slow from code 0",
        "signoff printed no line for the run of slow from code 1"]


def test_views_come_from_the_run(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("* The cells of bench sweep\n* cero_ring, extracted by Magic\n.subckt cero_ring a\n"
                     ".ends\n* bias_ladder\n.subckt bias_ladder a\n.ends\n")
    summary = "Not a sign-off. Schematic of bias_ladder, tap_mux, bias_replica; runs in build/spec"
    assert sweep_job.views(summary, cells) == (
        "extracted cero_ring; schematic of bias_ladder, tap_mux, bias_replica")
    assert sweep_job.views("Not a sign-off. Configured netlists; runs in x", cells) == "extracted cero_ring"
    cells.write_text("* The cells of bench sweep\n* bias_ladder\n")
    assert sweep_job.views(summary, cells) == "schematic of bias_ladder, tap_mux, bias_replica"
    with pytest.raises(sweep_job.JobError, match="names no extracted block"):
        sweep_job.views("Not a sign-off. Configured netlists; runs in x", cells)
    with pytest.raises(sweep_job.JobError, match="no netlist of the run"):
        sweep_job.views(summary, tmp_path / "absent.spice")


# the whole job, with a stand-in for signoff that copies prepared records into the run folders

FAKE_SIGNOFF = """#!{python}
import os, shutil, sys, time
from pathlib import Path

words = sys.argv[1:]
Path("signoff.args").write_text(" ".join(words) + "\\n")
options = {{}}
for index, word in enumerate(words):
    if word.startswith("-"):
        options.setdefault(word, []).append(words[index + 1])
at = dict(word.split("=", 1) for word in options["--at"])
firsts, stride = [int(word) for word in at["code_first"].split(",")], int(at["code_stride"])
out, stage = Path(options["--out"][0]), Path(os.environ["STAGE"])
faulty = os.environ.get("FAKE_FAULT", "")
time.sleep(float(os.environ.get("FAKE_DELAY", "0")))

for corner in options["--corner"][0].split(","):
    for first in firsts:
        folder = out / "spec" / "sweep" / f"{{corner}}_code_first_{{float(first)}}_code_stride_{{float(stride)}}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "cells.spice").write_text("* The cells of bench sweep\\n* cero_ring, extracted by Magic\\n")
        with open(folder / "run.log", "w") as log:
            for code in range(first, 32, stride):
                shutil.copy(stage / f"sweep_{{code:02d}}.dat", folder)
                print(f"code {{code}} stopped at 0.001 s", file=log)
        text = "f_bottom_khz=5, f_top_mhz=121"
        if stride > 1:
            text = (f"the post of bench sweep exited with 1: devtick.post sweep: {{folder.resolve()}}/"
                    f"sweep_{{int(first == 0):02d}}.dat: no such file; see {{folder}}/post.log")
        if faulty == f"{{corner}}:{{first}}":
            text = "ngspice: Error: singular matrix; see " + str(folder / "run.log")
        print(f"sweep {{corner}} code_first={{float(first)}} code_stride={{float(stride)}}: {{text}}")
print("Not a sign-off. Schematic of bias_ladder, tap_mux, bias_replica; runs in " + str(out / "spec"))
sys.exit(int(os.environ.get("FAKE_STATUS", int(stride > 1))))
"""


@pytest.fixture
def project(tmp_path, monkeypatch):
    write_config(tmp_path)
    (tmp_path / "build" / "layout").mkdir(parents=True)
    (tmp_path / "build" / "layout" / "cero_ring.gds").write_bytes(b"gds")
    tools = tmp_path / "tools"
    tools.mkdir()
    fake = tools / "signoff"
    fake.write_text(FAKE_SIGNOFF.format(python=sys.executable))
    fake.chmod(fake.stat().st_mode | stat.S_IXUSR)

    stage = tmp_path / "stage"
    for code in range(32):
        write_code(stage, code)

    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("STAGE", str(stage))
    monkeypatch.setattr(sweep_job, "POLL_SECONDS", 0.01)
    monkeypatch.setattr(sweep_job, "free_cores", lambda: 4)
    return tmp_path, stage


def test_the_job_splits_the_codes_and_prints_codes_table_and_plot(project, capsys):
    root, _ = project
    capsys.readouterr()
    assert sweep_job.main(["--corner", "typ"]) == 0
    out = capsys.readouterr().out
    assert (root / "signoff.args").read_text().split() == [
        "sim", "signoff/devtick.toml", "sweep", "--corner", "typ", "--samples", "0",
        "--at", "code_first=0,1,2,3", "--at", "code_stride=4", "-j", "4", "--out", "build/signoff/devtick.sim.sweep"]
    lines = out.splitlines()
    assert lines[0] == "sweep of 32 codes at typ: tt, 1.8 V, 27 C, in 4 runs side by side, each on one code in 4"
    coded = [line for line in lines if line.startswith("typ code ")]
    assert len(coded) == 32 and all(COUNT.search(line) for line in coded)
    assert sorted(int(line[9:11]) for line in coded) == list(range(32))
    assert [int(line.split(" of 32")[0].split()[-1]) for line in coded] == list(range(1, 33))
    assert "typ: tt, 1.8 V, 27 C; extracted cero_ring; schematic of bias_ladder, tap_mux, bias_replica" in lines
    assert "supply power" in out
    assert "vdd_ring supply alone" in out and "100 nA bench bias" in out
    assert "signoff sim: Not a sign-off. Schematic of bias_ladder, tap_mux, bias_replica; runs in" in out
    assert "sweep plot of typ in build/sweep.png" in lines
    assert (root / "build" / "sweep.png").stat().st_size > 1000
    with open(root / "build" / "sweep.typ.csv", newline="") as handle:
        rows = list(csv.DictReader(handle))
    assert [int(row["code"]) for row in rows] == list(range(32))
    assert float(rows[5]["f_hz"]) == pytest.approx(5e3 * 1.4 ** 5, rel=1e-6)
    assert "sweep typ code_first=3.0 code_stride=4.0: the post" in (root / "build" / "sweep.signoff.log").read_text()


def test_one_job_runs_the_whole_sweep(project, capsys):
    root, _ = project
    assert sweep_job.main(["--jobs", "1"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].endswith("in one run")
    assert "--at code_first=0 --at code_stride=1 -j 1" in (root / "signoff.args").read_text()
    assert [line[:11] for line in lines if line.startswith("typ code ")] == [
        f"typ code {code:2d}" for code in range(32)]


def test_the_job_runs_several_corners(project, capsys):
    assert sweep_job.main(["--corner", "typ,slow", "--jobs", "2"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == ("sweep of 32 codes at typ: tt, 1.8 V, 27 C; slow: ss, 1.62 V, 0 C, "
                        "in 2 runs side by side, each on one code in 2")
    assert sum(line.startswith("typ code ") for line in lines) == 32
    assert sum(line.startswith("slow code ") for line in lines) == 32
    assert "slow: ss, 1.62 V, 0 C; extracted cero_ring; schematic of bias_ladder, tap_mux, bias_replica" in lines
    assert "sweep plot of typ, slow in build/sweep.png" in lines


def test_the_job_speaks_while_no_code_has_ended(project, capsys, monkeypatch):
    monkeypatch.setenv("FAKE_DELAY", "0.5")
    monkeypatch.setattr(sweep_job, "QUIET_SECONDS", 0.1)
    assert sweep_job.main([]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert re.fullmatch(r"sweep: typ 0 of 32 at 0:00", lines[2])


@pytest.mark.parametrize("cores, jobs", [(1, 1), (3, 3), (64, 16)])
def test_the_free_cores_set_the_runs(project, capsys, monkeypatch, cores, jobs):
    monkeypatch.setattr(sweep_job, "free_cores", lambda: cores)
    assert sweep_job.main([]) == 0
    assert f" -j {jobs} " in (project[0] / "signoff.args").read_text()


@pytest.mark.parametrize("jobs", ["0", "17"])
def test_the_runs_are_one_to_sixteen(project, capsys, jobs):
    with pytest.raises(SystemExit):
        sweep_job.main(["--jobs", jobs])
    assert "--jobs takes 1 to 16" in capsys.readouterr().err


def test_the_job_fails_on_a_run_that_failed(project, capsys, monkeypatch):
    monkeypatch.setenv("FAKE_FAULT", "typ:2")
    assert sweep_job.main([]) == 1
    captured = capsys.readouterr()
    assert "typ from code 2: ngspice: Error: singular matrix" in captured.err
    assert "code_first=2.0 code_stride=4.0: ngspice: Error" in captured.out


def test_the_job_fails_without_a_line_for_every_run(project, capsys, monkeypatch):
    monkeypatch.setenv("FAKE_STATUS", "3")
    monkeypatch.setattr(sweep_job, "sweep_command", lambda corners, jobs: [
        "signoff", "--corner", "typ", "--at", "code_first=0,1", "--at", "code_stride=4", "--out", str(sweep_job.RUN_FOLDER)])
    assert sweep_job.main([]) == 1
    error = capsys.readouterr().err
    assert "exit code 3" in error and "no line for the run of typ from code 2" in error


def test_the_job_fails_on_a_bad_code(project, capsys):
    _, stage = project
    write_code(stage, 12, edges=10, tail=20)
    assert sweep_job.main([]) == 1
    captured = capsys.readouterr()
    assert "typ code 12: " in captured.out and "stalled" in captured.out
    assert "codes 12 could not be measured" in captured.err


def test_the_job_needs_the_layout(project, capsys):
    root, _ = project
    (root / "build" / "layout" / "cero_ring.gds").unlink()
    assert sweep_job.main([]) == 1
    assert "build/layout/cero_ring.gds, is missing (make layout builds it)" in capsys.readouterr().err
    assert not (root / "signoff.args").exists()


def test_the_job_needs_a_known_corner(project, capsys):
    assert sweep_job.main(["--corner", "nocorner"]) == 1
    assert "no corner nocorner" in capsys.readouterr().err


def test_the_job_needs_signoff(project, capsys, monkeypatch):
    monkeypatch.setenv("PATH", str(project[0] / "empty"))
    assert sweep_job.main([]) == 1
    assert "signoff" in capsys.readouterr().err
