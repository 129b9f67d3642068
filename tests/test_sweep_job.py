import os
import stat

import numpy as np
import pytest

from devtick import post, sweep_job
from devtick.wrdata import write_wrdata

VDD = 1.8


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


# watcher

def test_a_line_per_complete_code(tmp_path):
    folder = tmp_path / "sweep" / "typ"
    out = Lines()
    watcher = sweep_job.Watcher("typ", folder, VDD, out=out)
    watcher.poll()
    assert out.take() == []

    # a record is complete once the next code's record is there
    for code in range(3):
        write_code(folder, code)
    watcher.poll()
    assert out.take() == [
        "typ code  0:    5.000 kHz      0.700 pJ      0.363 uW   50.0 %",
        "typ code  1:    7.000 kHz      0.700 pJ      0.365 uW   50.0 %",
    ]
    watcher.poll()
    assert out.take() == []

    # and the last one once the simulation has ended
    watcher.poll(ended=True)
    assert out.take() == ["typ code  2:    9.800 kHz      0.700 pJ      0.367 uW   50.0 %"]

    for code in range(3, 32):
        write_code(folder, code)
    watcher.poll()
    lines = out.take()
    assert [line.split(":")[0] for line in lines] == [f"typ code {code:2d}" for code in range(3, 31)]
    assert lines[-1].startswith("typ code 30:  121.007 MHz ")
    watcher.poll(ended=True)
    assert len(out.take()) == 1
    watcher.check()

    table = watcher.table().splitlines()
    assert table[0] == "typ, 1.8 V"
    assert len(table) == 3 + 32
    assert table[3] == "   0    5.000 kHz      0.700 pJ      0.363 uW   50.0 %"


def test_records_of_an_earlier_run_wait(tmp_path):
    folder = tmp_path / "sweep" / "slow"
    for code in range(2):
        write_code(folder, code)
    since = os.stat(post.sweep_record(folder, 1)).st_mtime + 60
    out = Lines()
    watcher = sweep_job.Watcher("slow", folder, VDD, since=since, out=out)
    watcher.poll(ended=True)
    assert out.take() == []
    with pytest.raises(sweep_job.JobError, match="no record for codes 0 to 31"):
        watcher.check()


def test_a_stalled_code_is_reported_and_fails(tmp_path):
    folder = tmp_path / "sweep" / "fast"
    for code in range(32):
        write_code(folder, code, edges=4 if code == 0 else 10, tail=30 if code == 0 else 0.5)
    write_code(folder, 7, duty=0.3)
    out = Lines()
    watcher = sweep_job.Watcher("fast", folder, VDD, out=out)
    watcher.poll(ended=True)
    lines = out.take()
    assert len(lines) == 32
    assert lines[0].startswith("fast code  0: ") and "stalled" in lines[0]
    assert lines[7].endswith(" 30.0 %")
    with pytest.raises(sweep_job.JobError, match="codes 0 could not be measured"):
        watcher.check()


def test_corner_supplies_follow_includes(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    write_config(tmp_path)
    assert sweep_job.corner_supplies("signoff/devtick.toml") == {"typ": 1.8, "slow": 1.62}
    with pytest.raises(sweep_job.JobError, match="absent.toml"):
        sweep_job.corner_supplies("signoff/absent.toml")


# the whole job, with a stand-in for signoff that copies prepared records

def write_config(root):
    (root / "signoff").mkdir(exist_ok=True)
    (root / "signoff" / "devtick.toml").write_text('include = "signoff/corners.toml"\n')
    (root / "signoff" / "corners.toml").write_text(
        '[[corner]]\nname = "typ"\nvdd = 1.8\n\n[[corner]]\nname = "slow"\nvdd = 1.62\n')


FAKE_SIGNOFF = """#!/bin/sh
echo "$@" > signoff.args
for corner in $(echo "$5" | tr , ' '); do
  folder=build/signoff/devtick.sim.sweep/spec/sweep/$corner
  mkdir -p "$folder"
  cp "$STAGE"/sweep_*.dat "$folder"/
  if [ -f "$STAGE/sweep_table.csv" ]; then cp "$STAGE/sweep_table.csv" "$folder"/; fi
  echo "sweep $corner: f_bottom_khz=5"
done
echo "Not a sign-off. Schematic of bias_ladder, tap_mux; runs in build/signoff/devtick.sim.sweep/spec"
exit "${FAKE_STATUS:-0}"
"""


@pytest.fixture
def project(tmp_path, monkeypatch):
    write_config(tmp_path)
    tools = tmp_path / "tools"
    tools.mkdir()
    fake = tools / "signoff"
    fake.write_text(FAKE_SIGNOFF)
    fake.chmod(fake.stat().st_mode | stat.S_IXUSR)

    stage = tmp_path / "stage"
    for code in range(32):
        write_code(stage, code)
    assert post.main(["sweep", str(stage), "--vdd", "1.8"]) == 0

    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("STAGE", str(stage))
    monkeypatch.setattr(sweep_job, "POLL_SECONDS", 0.01)
    return tmp_path, stage


def test_the_job_prints_codes_table_and_plot(project, capsys):
    pytest.importorskip("matplotlib", reason="the plot extra draws the sweep plot")
    root, _ = project
    capsys.readouterr()
    assert sweep_job.main(["--corner", "typ"]) == 0
    out = capsys.readouterr().out
    assert (root / "signoff.args").read_text().split() == [
        "sim", "signoff/devtick.toml", "sweep", "--corner", "typ", "--samples", "0"]
    assert sum(line.startswith("typ code ") for line in out.splitlines()) == 32
    assert "typ, 1.8 V" in out and "supply power" in out
    assert "vdd_ring supply alone" in out and "100 nA bench bias" in out
    assert "signoff sim: Not a sign-off. Schematic of bias_ladder, tap_mux; runs in" in out
    assert "sweep plot of typ in build/sweep.png" in out
    assert (root / "build" / "sweep.png").stat().st_size > 1000
    assert "sweep typ: f_bottom_khz=5" in (root / "build" / "sweep.signoff.log").read_text()


def test_the_job_runs_several_corners(project, capsys):
    pytest.importorskip("matplotlib", reason="the plot extra draws the sweep plot")
    assert sweep_job.main(["--corner", "typ,slow"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert sum(line.startswith("typ code ") for line in lines) == 32
    assert sum(line.startswith("slow code ") for line in lines) == 32
    assert "typ, 1.8 V" in lines and "slow, 1.62 V" in lines
    assert "sweep plot of typ, slow in build/sweep.png" in lines


def test_the_job_fails_with_signoff(project, capsys, monkeypatch):
    monkeypatch.setenv("FAKE_STATUS", "3")
    assert sweep_job.main([]) == 1
    captured = capsys.readouterr()
    assert "exit code 3" in captured.err
    assert "f_bottom_khz=5" in captured.out


def test_the_job_fails_on_a_bad_code(project, capsys):
    _, stage = project
    write_code(stage, 12, edges=10, tail=20)
    assert sweep_job.main([]) == 1
    captured = capsys.readouterr()
    assert "typ code 12: " in captured.out and "stalled" in captured.out
    assert "codes 12 could not be measured" in captured.err


def test_the_job_needs_a_fresh_table(project, capsys):
    _, stage = project
    (stage / "sweep_table.csv").unlink()
    assert sweep_job.main([]) == 1
    assert "sweep_table.csv: not written by this run" in capsys.readouterr().err


def test_the_job_needs_a_known_corner(project, capsys):
    assert sweep_job.main(["--corner", "nocorner"]) == 1
    assert "no corner nocorner" in capsys.readouterr().err


def test_the_job_needs_signoff(project, capsys, monkeypatch):
    monkeypatch.setenv("PATH", str(project[0] / "empty"))
    assert sweep_job.main([]) == 1
    assert "signoff" in capsys.readouterr().err
