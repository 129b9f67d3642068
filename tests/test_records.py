import numpy as np
import pytest

from devtick import post, records
from devtick.post import CodeFigures
from devtick.wrdata import write_wrdata
from test_post import clock_wave

STILL = {"double": 0.0, "half_step": 0.0, "half_step_energy": 0.0}


def figures(frequency=1e6, energy=0.8e-12):
    return CodeFigures(frequency, energy, frequency * energy, 50.0)


# moves and limits

def test_moves_known_answer():
    moved = records.moves({"base": figures(), "double": figures(1.003e6),
                           "half_step": figures(0.992e6, 0.812e-12)})
    assert moved == pytest.approx({"double": 0.3, "half_step": -0.8, "half_step_energy": 1.5})


@pytest.mark.parametrize("kind", list(STILL))
@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_largest_move_of_either_sign(kind, sign):
    small = {"double": 0.1, "half_step": -0.2, "half_step_energy": 0.3}
    large = dict(small, **{kind: sign * 2.0})
    for order in ([small, large], [large, small]):
        worst = records.largest(order)
        assert worst[kind] == pytest.approx(2.0)
        assert not records.holds(worst)


@pytest.mark.parametrize("kind, move, passes", [
    ("double", 0.5, True), ("double", 0.51, False), ("double", -0.51, False),
    ("half_step", -1.0, True), ("half_step", 1.01, False), ("half_step", -1.01, False),
    ("half_step_energy", 1.0, True), ("half_step_energy", -1.01, False),
])
def test_limits(kind, move, passes):
    assert records.holds(records.largest([STILL, dict(STILL, **{kind: move})])) == passes


# reading the runs

def write_record(folder, code, frequency, energy, vdd):
    period = 1 / frequency
    # sixteen rising edges, as many as the doubled run stops at
    rises = period * np.arange(1.0, 17.0)
    time, clock = clock_wave(rises, rises[-1] + 0.6 * period, high=vdd)
    folder.mkdir(parents=True, exist_ok=True)
    write_wrdata(post.sweep_record(folder, code), {
        "time": time,
        "v(clk)": clock,
        "i(vring)": np.full_like(time, -energy / (vdd * period)),
        "i(vdd)": np.full_like(time, -0.3e-6),
    })


def write_runs(root, moved=None):
    """Every run at every corner and code, 1 MHz a code and 0.8 pJ; moved gives {(run, corner, code): (percent in f, in energy)}."""
    moved = moved or {}
    for name, _, _ in records.RUNS:
        for corner, vdd in records.SUPPLIES.items():
            for code in records.CODES:
                frequency, energy = 1e6 * (code + 1), 0.8e-12
                f_move, e_move = moved.get((name, corner, code), (0.0, 0.0))
                write_record(root / records.OUT / name / "spec" / "sweep" / corner, code,
                             frequency * (1 + f_move / 100), energy * (1 + e_move / 100), vdd)


def read_only(capsys):
    code = records.main(["--read-only"])
    captured = capsys.readouterr()
    return code, captured.out.splitlines(), captured.err


def test_runs_within_their_limits_pass(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    write_runs(tmp_path, {("double", "typ", 4): (-0.3, 0.0), ("half_step", "fast", 31): (0.6, -0.9)})
    code, lines, error = read_only(capsys)
    assert code == 0, error
    assert lines[0].startswith("| Corner | Code | Frequency (Hz) |")
    assert len(lines) == 2 + 10 + 2
    assert lines[3] == "| typ | 4 | 5e+06 | -0.300% | +0.000% | 0.8000 | +0.000% |"
    assert lines[11] == "| fast | 31 | 3.2e+07 | +0.000% | +0.600% | 0.8000 | -0.900% |"
    assert lines[-1] == ("largest moves: doubled run 0.300% (limit 0.5%), half step 0.600% in frequency "
                         "and 0.900% in energy (limit 1%)")


@pytest.mark.parametrize("moved, says", [
    ({("double", "fast", 13): (-0.6, 0.0)}, "doubled run 0.600%"),
    ({("double", "typ", 0): (0.6, 0.0)}, "doubled run 0.600%"),
    ({("half_step", "typ", 21): (-1.2, 0.0)}, "half step 1.200% in frequency"),
    ({("half_step", "fast", 0): (0.0, -1.2)}, "and 1.200% in energy"),
])
def test_a_move_past_its_limit_fails(tmp_path, monkeypatch, capsys, moved, says):
    monkeypatch.chdir(tmp_path)
    write_runs(tmp_path, moved)
    code, lines, _ = read_only(capsys)
    assert code == 1
    assert says in lines[-1]


def test_a_missing_run_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    write_runs(tmp_path)
    (tmp_path / records.OUT / "half_step" / "spec" / "sweep" / "fast").rename(
        tmp_path / records.OUT / "half_step" / "spec" / "sweep" / "other")
    code, lines, error = read_only(capsys)
    assert code == 1 and "0 run folders for corner fast" in error
    assert not any(line.startswith("largest moves") for line in lines)


def test_a_stalled_record_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    write_runs(tmp_path)
    folder = tmp_path / records.OUT / "double" / "spec" / "sweep" / "typ"
    time, clock = clock_wave(np.arange(1.0, 11.0) * 1e-6, 40e-6)
    write_wrdata(post.sweep_record(folder, 13), {"time": time, "v(clk)": clock,
                                                "i(vring)": np.full_like(time, -1e-6),
                                                "i(vdd)": np.full_like(time, -1e-7)})
    code, _, error = read_only(capsys)
    assert code == 1 and error.startswith("devtick.records: ") and "sweep_13.dat" in error and "stalled" in error
