import math
import re
from pathlib import Path

import numpy as np
import pytest

from devtick import sizing
from devtick.sizing import SizingError

CASES = Path(__file__).resolve().parent / "cases"
CORNERS = (CASES / "sizing_corners.toml").read_text()
LADDER = (CASES / "sizing_ladder.spice").read_text()
SWEEP = (CASES / "sizing_half.txt").read_text()
LOG = (CASES / "sizing_ngspice.log").read_text()

ROOM = 27.0
UT_ROOM = sizing.BOLTZMANN_OVER_CHARGE * 300.15


def exponential(n=1.4, temp=ROOM, floor=0.0, start=-0.2, stop=0.8):
    voltages = np.arange(start, stop + 1e-9, 0.001)
    return voltages, 1e-12 * np.exp(voltages / (n * sizing.thermal_voltage(temp))) + floor


# ngspice output

def test_read_table_columns():
    table = sizing.read_table(SWEEP, "v-sweep", ["i(vd_a)", "v(b)"])
    assert table["v-sweep"].tolist() == [0.0, 0.1, 0.2]
    assert table["i(vd_a)"][2] == pytest.approx(1e-10)
    assert table["v(b)"][0] == pytest.approx(0.02)


@pytest.mark.parametrize("text", [
    "",
    SWEEP.split("\n", 1)[1],
    SWEEP.replace("1.00000000e-11  2.00000000e-02", "1.00000000e-11"),
    SWEEP.replace("1.00000000e-11", "1.0000000#e-11"),
    SWEEP.replace("1.00000000e-11", "nan"),
    SWEEP.replace("2.00000000e-01  1.00000000e-10", "1.00000000e-01  1.00000000e-10"),
    SWEEP.split("\n")[0] + "\n",
], ids=["empty", "no header", "short row", "bad number", "nan", "scale repeats", "no rows"])
def test_read_table_rejects_garbled(text):
    with pytest.raises(SizingError):
        sizing.read_table(text, "v-sweep", ["i(vd_a)", "v(b)"])


def test_read_table_wants_every_vector_and_scale():
    with pytest.raises(SizingError, match=r"with i\(vd_c\)"):
        sizing.read_table(SWEEP, "v-sweep", ["i(vd_c)"])
    with pytest.raises(SizingError, match="not time"):
        sizing.read_table(SWEEP, "time", ["i(vd_a)"])


def test_missing_or_garbled_run_file_fails(tmp_path):
    with pytest.raises(SizingError, match="half.txt: not written"):
        sizing.load_corner(tmp_path)
    (tmp_path / "half.txt").write_text("Error: no such vector i(vd_n_l0p15)\n")
    with pytest.raises(SizingError, match="half.txt"):
        sizing.load_corner(tmp_path)


def test_log_checks():
    sizing.check_log(LOG)
    with pytest.raises(SizingError, match="stopped"):
        sizing.check_log(LOG.replace("sizing run complete\n", ""))
    with pytest.raises(SizingError, match="exited with 1"):
        sizing.check_log(LOG, 1)
    for line in ["Error: unknown subckt: xn_l0p15_0 d 0 0 0 sky130_fd_pr__nfet_01v8",
                 "Error on line 12 : vgate gn 0 dc 0 pwl(",
                 "doAnalyses: TRAN:  Timestep too small; time = 1e-07",
                 "Warning: source stepping failed\nNote: Transient op started"]:
        with pytest.raises(SizingError, match="ngspice reported"):
            sizing.check_log(line + "\n" + LOG)


def test_glitch_in_sweep_fails():
    voltages, currents = exponential()
    sizing.check_smooth("n_l0p15", voltages, currents)
    currents[500] *= 1000
    with pytest.raises(SizingError, match="n_l0p15: the current jumps at 0.300"):
        sizing.check_smooth("n_l0p15", voltages, currents)


# arithmetic

def test_crossing_and_log_value():
    voltages, currents = exponential()
    target = 1e-12 * math.exp(0.3 / (1.4 * UT_ROOM))
    assert sizing.crossing(voltages, currents, target) == pytest.approx(0.3, abs=1e-6)
    assert sizing.log_value(0.3, voltages, currents) == pytest.approx(target, rel=1e-6)
    for target in (1.0, 1e-20):
        with pytest.raises(SizingError):
            sizing.crossing(voltages, currents, target)
    with pytest.raises(SizingError):
        sizing.log_value(0.9, voltages, currents)


def test_gm_over_id_and_slope_factor():
    voltages, currents = exponential(n=1.4)
    assert sizing.gm_over_id(voltages, currents)[400] == pytest.approx(1 / (1.4 * UT_ROOM), rel=1e-6)
    assert sizing.slope_factor(voltages, currents, 2e-10, ROOM) == pytest.approx(1.4, rel=1e-4)

    # A floor near the bottom must not move n where the device carries the named current
    voltages, currents = exponential(n=1.6, temp=70.0, floor=1e-13)
    assert sizing.slope_factor(voltages, currents, 2e-10, 70.0) == pytest.approx(1.6, rel=1e-3)


def test_mean_capacitance_of_a_ramp():
    times = np.arange(0, 1031) * 1e-9
    gate = np.clip((times - 10e-9) / 1e-6, 0.0, 1.0) * 1.8
    current = np.gradient(0.5e-15 * gate + 0.05e-15 * gate ** 2, times)
    assert sizing.mean_capacitance(times, gate, current) == pytest.approx(0.5e-15 + 0.05e-15 * 1.8, rel=1e-6)
    with pytest.raises(SizingError, match="does not rise"):
        sizing.mean_capacitance(times, gate[::-1], current)


def test_magnitude_keeps_signs_apart():
    assert sizing.magnitude([1e-12, 2e-12], "n").tolist() == [1e-12, 2e-12]
    assert sizing.magnitude([-1e-12, -2e-12], "p").tolist() == [1e-12, 2e-12]
    for currents, kind in (([1e-12, -2e-12], "n"), ([1e-12], "p"), ([0.0], "n")):
        with pytest.raises(SizingError):
            sizing.magnitude(currents, kind)


def test_constant():
    assert sizing.constant([0.016, 0.016, 0.016], "v") == 0.016
    with pytest.raises(SizingError):
        sizing.constant([0.016, 0.017], "v")


# inputs and deck

def test_read_corners():
    typ, slow = sizing.read_corners(CORNERS)
    assert (typ.process, typ.vdd, typ.temp, typ.res) == ("tt", 1.8, 27.0, "typ")
    assert (slow.process, slow.vdd, slow.temp, slow.res, slow.cap) == ("ss", 1.62, 0.0, "high", "high")
    for text in [CORNERS.replace('"sky130"', '"nokit"'), CORNERS.replace("vdd = 1.62\n", ""),
                 CORNERS.replace('cap = "high"', 'cap = "typ"'), CORNERS.replace('"ss"', '"sx"'),
                 'kit = "sky130"\n', "kit = "]:
        with pytest.raises(SizingError):
            sizing.read_corners(text)


def test_committed_corners_read():
    assert [corner.name for corner in sizing.read_corners(sizing.CORNER_FILE.read_text())] == ["typ", "slow", "fast"]


def test_passive_corner_follows_the_transistor_section():
    typ, slow = sizing.read_corners(CORNERS)
    assert sizing.model_lines(typ, "/pdk") == [".lib /pdk/sky130A/libs.tech/combined/sky130.lib.spice tt"]
    lines = sizing.model_lines(slow, "/pdk")
    assert lines[0].endswith("sky130.lib.spice ss")
    assert [line.rsplit("/", 1)[1] for line in lines[1:]] == [
        "parameters_res_high.spice", "parameters_cap_high.spice", "res_high__cap_high.spice",
        "res_high__cap_high__lin.spice"]


def test_read_ladder():
    assert sizing.read_ladder(LADDER) == ((176.1, 171.0, 171.0), 171.0, 2, 10)


@pytest.mark.parametrize("text", [
    "",
    LADDER.replace("l=176.1", "l=1#6.1"),
    LADDER.replace("pd=1.42 ps=1.42 m=10\n.ends", "pd=1.42 ps=1.42\n.ends"),
    LADDER.replace("pd=1.42 ps=1.42 m=10\n.ends", "pd=1.42 ps=1.42 m=5\n.ends"),
    LADDER.replace("w=0.35 l=171.0 mult=1\nxmd0", "w=0.5 l=171.0 mult=1\nxmd0"),
    LADDER.replace("xmd0 tap0 tap0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15", "xmd0 tap0 tap0 vss vss "
                   "sky130_fd_pr__nfet_01v8 w=0.42 l=0.3"),
    "\n".join(line for line in LADDER.splitlines() if not line.startswith("xmd")),
], ids=["empty", "bad length", "no m", "m differs", "segment width", "diode length", "no diode"])
def test_read_ladder_rejects_garbled(text):
    with pytest.raises(SizingError):
        sizing.read_ladder(text)


def test_committed_ladder_reads():
    ladder = sizing.read_ladder(sizing.LADDER_FILE.read_text())
    assert ladder.segment == min(ladder.segments) and ladder.diodes * ladder.copies >= 100


def test_deck():
    typ, _ = sizing.read_corners(CORNERS)
    text = sizing.deck(typ, "/pdk", 171.0)
    assert text.startswith("* devtick sizing sweeps, typ corner\n")
    assert text.rstrip().endswith(".end")
    assert "{" not in text and "}" not in text
    mosfets = [line for line in text.splitlines() if re.search(r"sky130_fd_pr__[np]fet_01v8", line)]
    assert len(mosfets) == len(sizing.SWEPT) + len(sizing.CANDIDATES)
    for line in mosfets:
        assert re.search(r" w=0\.42 l=[0-9.]+ ad=0\.1218 as=0\.1218 pd=1\.42 ps=1\.42( m=500| mult=500)?$", line), line
    assert "xn_l0p15m500_0 d_n_l0p15m500 g_n_l0p15m500 0 0 sky130_fd_pr__nfet_01v8" in text
    assert "xc_p_l0p5_0 vdd g_c_p_l0p5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 " in text
    assert "xsegment segment 0 0 sky130_fd_pr__res_high_po w=0.35 l=171\n" in text
    assert "\ndc vgate -0.4 1.8 0.001\n" in text and "\nalter vdrainn dc=0.9\n" in text
    for name, (_, vectors) in sizing.FILES.items():
        assert f"wrdata {name}.txt {' '.join(vectors)}\n" in text


# text

def test_amperes_and_numbers():
    assert [sizing.amperes(value) for value in (3.29e-12, 51.4e-12, 791e-12, 1.04e-6, 35.9e-15, 100e-9, 9.999e-10)] \
        == ["3.29 pA", "51.4 pA", "791 pA", "1.04 uA", "35.9 fA", "100 nA", "1.00 nA"]
    for value in (0.0, -1e-12, float("nan")):
        with pytest.raises(SizingError):
            sizing.amperes(value)
    with pytest.raises(SizingError):
        sizing.number(float("nan"), 2)
    assert [sizing.ratio_text(value) for value in (0.1404, 5.437, 32.04, 7196.24)] == ["0.140", "5.44", "32.0", "7196"]


def test_tables_refuse_blanks():
    assert sizing.table(["a", "b"], [["1", "2"]]).splitlines() == ["| a | b |", "| --- | --- |", "| 1 | 2 |"]
    assert sizing.table(["a", "b"], [["|Vgs|", "2"]]).splitlines()[2] == "| \\|Vgs\\| | 2 |"
    for row in (["1", ""], ["1", "nan"], ["1"]):
        with pytest.raises(SizingError):
            sizing.table(["a", "b"], [row])


# the whole path on made-up sweeps

MADE_UP = {"n": (1e-12, 1.4), "p": (1e-9, 2.0)}


def strength(device):
    """Current of a device over that of its feed, in the made-up sweeps: mult is ignored as in ngspice."""
    return (sizing.FEED_LENGTH / device.length) * (sizing.MULTIPLE if device.multiplier.startswith("m=") else 1)


def made_up_data(corner):
    voltages = np.arange(sizing.SWEEP_START, corner.vdd + 1e-9, sizing.SWEEP_STEP)
    ut = sizing.thermal_voltage(corner.temp)
    sign = {"n": 1.0, "p": -1.0}

    def current(device, gate):
        scale, n = MADE_UP[device.kind]
        return sign[device.kind] * strength(device) * scale * np.exp(gate / (n * ut))

    segment = np.full_like(voltages, 171e3 * sizing.LADDER_CURRENT)
    half = {"v-sweep": voltages, "v(segment)": segment}
    half.update({f"v(sheet{index})": np.full_like(voltages, (325.0 * length / 5 + 700) * sizing.SHEET_CURRENT)
                 for index, length in enumerate(sizing.SHEET_LENGTHS)})
    half.update({f"i(vd_{device.name})": current(device, voltages) for device in sizing.SWEPT})
    ends = np.array([0.0, corner.vdd])
    full = {"v-sweep": ends, **{f"i(vd_{device.name})": current(device, ends) for device in sizing.SWEPT}}

    # 0.5 fF of gate per 0.15 um of length, over a ramp of exactly 1000 steps
    times = np.arange(0, 1031) * 1e-9
    rate = np.where((np.arange(1031) >= 10) & (np.arange(1031) < 1010), corner.vdd / 1e-6, 0.0)
    ramp = {"time": times, "v(gn)": np.clip((times - 10e-9) / 1e-6, 0.0, 1.0) * corner.vdd}
    for device in sizing.CANDIDATES:
        ramp[f"i(vg_c_{device.name})"] = sign[device.kind] * 0.5e-15 * device.length / sizing.FEED_LENGTH * rate
    heat = {"temp-sweep": np.array([0.0, 70.0]), "v(segment)": segment[:2] * np.array([1.0, 1.0372])}
    return {"half": half, "full": full, "ramp": ramp, "temperature": heat}


@pytest.fixture(scope="module")
def made_up_document():
    corners = sizing.read_corners(CORNERS)
    results = [(corner, sizing.corner_figures(corner, made_up_data(corner))) for corner in corners]
    return results, sizing.document(results, "ngspice-45", sizing.read_ladder(LADDER))


def test_document_from_made_up_sweeps(made_up_document):
    results, text = made_up_document
    lines = text.splitlines()
    assert lines[0] == "Generated by devtick/sizing.py with `make sizing`. Do not edit."
    assert "{" not in text and "}" not in text

    # thresholds at 280 nA and gate voltages at 200 pA, n UT ln(I/I0)
    assert "| nfet | typ | 454 | 1.40 | 192 |" in lines
    assert "| pfet | typ | 291 | 2.00 | -83 |" in lines

    # an L 0.3 candidate carries half the feed's current
    on_typ = sizing.amperes(0.5e-12 * math.exp(1.8 / (1.4 * UT_ROOM)))
    on_slow = sizing.amperes(0.5e-12 * math.exp(1.62 / (1.4 * sizing.thermal_voltage(0.0))))
    assert f"| nfet | 0.3 | 500 fA | 500 fA | {on_typ} | {on_slow} | 2.00 |" in lines
    assert re.search(r"^\| pfet \| 0\.15 \| 1\.00 nA \| 1\.00 nA \| .* \| 1\.00 \|$", text, re.M)
    assert re.search(r"^\| pfet \| 2 \| .* \| 13\.3 \|$", text, re.M)

    assert "| 0.15 | 0.500 | 0.500 | 0.500 | 0.500 |" in lines
    assert "| 0.3 | 1.000 | 1.000 | 1.000 | 1.000 |" in lines

    assert "| m=500 | 1.0000 | 1.0000 | 1.0000 | 1.0000 | yes |" in lines
    assert "| mult=500 | 0.0020 | 0.0020 | 0.0020 | 0.0020 | no |" in lines
    assert "- mult=500 does not multiply the current of a single unit by 500 within 0.1% at every corner" in text
    assert "ngspice multiplies the current by m but not by mult" in text
    assert "one mismatch draw for its 10 copies" in text
    assert "2 kit instances of 10 feed units each" in text

    ratio = math.exp(17.1e-3 / (1.4 * UT_ROOM))
    assert f"| typ | 325.0 | 171.0 | 17.10 | 3.72 | {ratio:.3f} |" in lines
    assert "l 171 um, the length of the ladder's lower 2 segments" in text and "up to 176.1 um at the top" in text
    assert sizing.misses(results) == [line[2:] for line in lines if line.startswith("- mult=500")]


def test_a_broken_sweep_fails():
    corner = sizing.read_corners(CORNERS)[0]
    data = made_up_data(corner)
    data["ramp"]["v(gn)"] = data["ramp"]["v(gn)"][::-1].copy()
    with pytest.raises(SizingError, match="gate ramp"):
        sizing.corner_figures(corner, data)
    data = made_up_data(corner)
    data["full"]["i(vd_p_l0p5)"] *= -1
    with pytest.raises(SizingError, match="pfet current has the wrong sign"):
        sizing.corner_figures(corner, data)
