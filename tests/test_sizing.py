import math
import re

import numpy as np
import pytest

from devtick import sizing
from devtick.sizing import SizingError

ROOM = 27.0
UT_ROOM = sizing.BOLTZMANN_OVER_CHARGE * 300.15

CORNERS = """
kit = "sky130"

[[corner]]
name = "typ"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.62
temp = 0
res = "high"
cap = "high"
"""

SWEEP = """ v-sweep         i(vd_a)         v(b)
 0.00000000e+00  1.00000000e-12  2.00000000e-02
 1.00000000e-01  1.00000000e-11  2.00000000e-02
 2.00000000e-01  1.00000000e-10  2.00000000e-02
"""

LOG = """Note: Compatibility modes selected: hs a
Circuit: * devtick sizing sweeps, typ corner
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 2201
sizing run complete
"""


def exponential(n=1.4, temp=ROOM, floor=0.0, start=-0.2, stop=0.8):
    voltages = np.arange(start, stop + 1e-9, 0.001)
    ut = sizing.thermal_voltage(temp)
    return voltages, 1e-12 * np.exp(voltages / (n * ut)) + floor


# tables

def test_read_table_columns():
    table = sizing.read_table(SWEEP, "v-sweep", ["i(vd_a)", "v(b)"])
    assert table["v-sweep"].tolist() == [0.0, 0.1, 0.2]
    assert table["i(vd_a)"][2] == pytest.approx(1e-10)
    assert table["v(b)"][0] == pytest.approx(0.02)


@pytest.mark.parametrize("text", [
    "",
    SWEEP.replace(" v-sweep         i(vd_a)         v(b)\n", ""),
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
    with pytest.raises(SizingError, match="no i\\(vd_c\\)"):
        sizing.read_table(SWEEP, "v-sweep", ["i(vd_c)"])
    with pytest.raises(SizingError, match="not 'time'"):
        sizing.read_table(SWEEP, "time", ["i(vd_a)"])


def test_garbled_run_folder_fails(tmp_path):
    with pytest.raises(SizingError, match="no half.txt"):
        sizing.load_corner(tmp_path)
    (tmp_path / "half.txt").write_text("Error: no such vector i(vd_n_l0p15)\n")
    with pytest.raises(SizingError, match="half.txt"):
        sizing.load_corner(tmp_path)


def test_log_checks():
    sizing.check_log(LOG)
    with pytest.raises(SizingError, match="stopped"):
        sizing.check_log(LOG.replace("sizing run complete\n", ""))
    for line in ["Error: unknown subckt: xn_l0p15_0 d 0 0 0 sky130_fd_pr__nfet_01v8",
                 "Error on line 12 : vgate gn 0 dc 0 pwl(",
                 "doAnalyses: TRAN:  Timestep too small; time = 1e-07",
                 "Warning: source stepping failed\nNote: Transient op started"]:
        with pytest.raises(SizingError, match="ngspice reported"):
            sizing.check_log(line + "\n" + LOG)


def test_glitch_in_sweep_fails():
    voltages, currents = exponential()
    sizing.check_smooth(voltages, currents)
    currents[500] *= 1000
    with pytest.raises(SizingError, match="jumps at 0.300"):
        sizing.check_smooth(voltages, currents)


# arithmetic

def test_crossing_and_log_value():
    voltages, currents = exponential()
    target = 1e-12 * math.exp(0.3 / (1.4 * UT_ROOM))
    assert sizing.crossing(voltages, currents, target) == pytest.approx(0.3, abs=1e-6)
    assert sizing.log_value(0.3, voltages, currents) == pytest.approx(target, rel=1e-6)
    with pytest.raises(SizingError):
        sizing.crossing(voltages, currents, 1.0)
    with pytest.raises(SizingError):
        sizing.crossing(voltages, currents, 1e-20)
    with pytest.raises(SizingError):
        sizing.log_value(0.9, voltages, currents)


def test_gm_over_id_and_slope_factor():
    voltages, currents = exponential(n=1.4)
    efficiency = sizing.gm_over_id(voltages, currents)
    assert efficiency[400] == pytest.approx(1 / (1.4 * UT_ROOM), rel=1e-6)
    assert sizing.slope_factor(voltages, currents, 2e-10, ROOM) == pytest.approx(1.4, rel=1e-4)

    # A floor near the bottom must not move n where the device carries the named current
    voltages, currents = exponential(n=1.6, temp=70.0, floor=1e-13)
    assert sizing.slope_factor(voltages, currents, 2e-10, 70.0) == pytest.approx(1.6, rel=1e-3)


def test_threshold_of_a_known_curve():
    voltages = np.arange(0.0, 1.0, 0.001)
    currents = 1e-9 * np.exp(voltages / 0.05)
    expected = 0.05 * math.log(280e-9 / 1e-9)
    assert sizing.crossing(voltages, currents, 100e-9 * 0.42 / 0.15) == pytest.approx(expected, abs=1e-6)


def test_swing_offset():
    ut = sizing.thermal_voltage(ROOM)
    assert sizing.swing_offset(1.0, 1.5, ROOM) == pytest.approx(2 * 1.5 * ut)
    assert sizing.swing_offset(math.e ** 2, 1.5, ROOM) == pytest.approx(4 * 1.5 * ut)
    assert sizing.swing_offset(math.e ** -2, 1.5, ROOM) == pytest.approx(0.0, abs=1e-12)
    with pytest.raises(SizingError):
        sizing.swing_offset(0.0, 1.5, ROOM)


def test_gate_capacitance_from_a_ramp():
    vdd, start, ramp = 1.8, 10e-9, 1e-6
    times = np.arange(0.0, start + ramp + 10e-9, 1e-9)
    gate = np.clip((times - start) / ramp, 0.0, 1.0) * vdd
    capacitance = 0.5e-15 + 0.1e-15 * gate
    current = np.where((times > start) & (times < start + ramp), capacitance * vdd / ramp, 0.0)
    mean, local = sizing.gate_capacitance(times, gate, current, vdd, (0.2, 0.7))
    assert mean == pytest.approx(0.5e-15 + 0.1e-15 * vdd / 2, rel=2e-3)
    assert local == pytest.approx([0.52e-15, 0.57e-15], rel=1e-3)
    with pytest.raises(SizingError, match="outside the gate ramp"):
        sizing.gate_capacitance(times, gate, current, vdd, (2.0,))


def test_magnitude_keeps_signs_apart():
    assert sizing.magnitude([1e-12, 2e-12], "n").tolist() == [1e-12, 2e-12]
    assert sizing.magnitude([-1e-12, -2e-12], "p").tolist() == [1e-12, 2e-12]
    with pytest.raises(SizingError):
        sizing.magnitude([1e-12, -2e-12], "n")
    with pytest.raises(SizingError):
        sizing.magnitude([1e-12], "p")


def test_multiple_and_resistor_helpers():
    assert sizing.multiple_ratio(500e-9, 1e-9, 500) == pytest.approx(1.0)
    assert sizing.multiple_ratio(1e-9, 1e-9, 500) == pytest.approx(0.002)
    resistances = [325.0 * 50 / 5 + 700, 325.0 * 100 / 5 + 700]
    assert sizing.sheet_resistance(resistances, (50.0, 100.0), 5.0) == pytest.approx(325.0)
    with pytest.raises(SizingError):
        sizing.sheet_resistance(resistances[::-1], (50.0, 100.0), 5.0)
    assert sizing.constant([0.016, 0.016, 0.016], "v") == 0.016
    with pytest.raises(SizingError):
        sizing.constant([0.016, 0.017], "v")


# corners, deck and document

def test_read_corners():
    typ, slow = sizing.read_corners(CORNERS)
    assert (typ.process, typ.vdd, typ.temp, typ.res) == ("tt", 1.8, 27.0, "typ")
    assert (slow.process, slow.vdd, slow.temp, slow.res, slow.cap) == ("ss", 1.62, 0.0, "high", "high")
    for text in [CORNERS.replace('"sky130"', '"nokit"'), CORNERS.replace("vdd = 1.62\n", ""),
                 CORNERS.replace('cap = "high"', 'cap = "typ"'), 'kit = "sky130"\n', "kit = "]:
        with pytest.raises(SizingError):
            sizing.read_corners(text)


def test_passive_corner_follows_the_transistor_section():
    typ, slow = sizing.read_corners(CORNERS)
    assert sizing.model_lines(typ, "/pdk") == [".lib /pdk/sky130A/libs.tech/combined/sky130.lib.spice tt"]
    lines = sizing.model_lines(slow, "/pdk")
    assert lines[0].endswith("sky130.lib.spice ss")
    assert any(line.endswith("parameters_res_high.spice") for line in lines[1:])
    assert any(line.endswith("res_high__cap_high.spice") for line in lines[1:])


def test_deck_gives_every_mosfet_junctions():
    typ, _ = sizing.read_corners(CORNERS)
    text = sizing.deck(typ, "/pdk")
    assert text.startswith("* ")
    assert text.rstrip().endswith(".end")
    mosfets = [line for line in text.splitlines() if re.search(r"sky130_fd_pr__[np]fet_01v8", line)]
    assert len(mosfets) == sum(device.series for device in sizing.SWEPT + sizing.CAPACITORS)
    for line in mosfets:
        for key in ("ad", "as", "pd", "ps"):
            assert re.search(rf"\b{key}=[0-9.]+", line), line
    assert "m=500" in text and "mult=500" in text


def test_engineering_units():
    assert sizing.engineering(3.29e-12, "A") == "3.29 pA"
    assert sizing.engineering(51.4e-12, "A") == "51.4 pA"
    assert sizing.engineering(791e-12, "A") == "791 pA"
    assert sizing.engineering(1.04e-6, "A") == "1.04 uA"
    assert sizing.engineering(35.9e-15, "A") == "35.9 fA"
    assert sizing.engineering(100e-9, "A") == "100 nA"
    assert sizing.engineering(9.999e-10, "A") == "1.00 nA"
    for value in (0.0, -1e-12, float("nan")):
        with pytest.raises(SizingError):
            sizing.engineering(value, "A")


def test_tables_refuse_blanks():
    assert sizing.table(["a", "b"], [["1", "2"]]).splitlines()[2] == "| 1 | 2 |"
    assert sizing.table(["a", "b"], [["|Vgs|", "2"]]).splitlines()[2] == "| \\|Vgs\\| | 2 |"
    for row in (["1", ""], ["1", None], ["1", "nan"], ["1"]):
        with pytest.raises(SizingError):
            sizing.table(["a", "b"], [row])
    with pytest.raises(SizingError):
        sizing.number(float("nan"), 2)
    assert sizing.ratio_text(0.1404) == "0.140"
    assert sizing.ratio_text(5.437) == "5.44"
    assert sizing.ratio_text(7196.24) == "7196"
