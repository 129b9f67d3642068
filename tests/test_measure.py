import math
import shutil
import subprocess

import numpy as np
import pytest

from devtick import measure
from devtick.measure import MeasureError
from devtick.wrdata import WaveformError, read_wrdata, write_wrdata

VDD = 1.8
US = 1e-6


def clock_vertices(rises, highs, low=0.0, high=VDD, edge=2e-9):
    """PWL clock whose mid-swing rising edges fall exactly at rises."""
    times, values = [0.0], [low]
    for rise, width in zip(rises, highs):
        times += [rise - edge / 2, rise + edge / 2, rise + width - edge / 2, rise + width + edge / 2]
        values += [low, high, high, low]
    return np.array(times), np.array(values)


def resample(end, *pieces, points=400):
    """Merge PWL pieces onto one grid that holds every vertex."""
    grid = np.union1d(np.linspace(0.0, end, points), np.concatenate([t for t, _ in pieces]))
    grid = grid[grid <= end]
    return grid, [np.interp(grid, t, v) for t, v in pieces]


# reader

def test_reads_ngspice_output(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed to check the wrdata layout"
    deck = tmp_path / "probe.sp"
    deck.write_text("""wrdata layout probe
vring ring 0 dc 1.8
vdd vdd 0 dc 1.8
vclk clk 0 pulse(0 1.8 0.5u 10n 10n 0.49u 1u)
r1 ring 0 10k
r2 vdd 0 1meg
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5n 6u
wrdata probe.dat v(clk) i(vring) i(vdd)
.endc
.end
""")
    subprocess.run([ngspice, "-b", deck.name], cwd=tmp_path, check=True,
                   capture_output=True, timeout=60)

    data = read_wrdata(tmp_path / "probe.dat", ["v(clk)", "i(vring)", "i(vdd)"])
    time = data["time"]
    assert time[0] == 0.0 and time[-1] == pytest.approx(6 * US)

    # ngspice reports the supply current as negative
    assert data["i(vring)"] == pytest.approx(np.full_like(time, -1.8e-4))
    assert data["i(vdd)"] == pytest.approx(np.full_like(time, -1.8e-6))

    edges = measure.rising_edges(time, data["v(clk)"], VDD)
    assert edges == pytest.approx(0.505 * US + np.arange(6) * US, rel=1e-6)
    assert measure.frequency(time, data["v(clk)"], VDD, 4) == pytest.approx(1e6, rel=1e-6)
    power = measure.average_power(time, data["v(clk)"], -data["i(vring)"], VDD, 4)
    assert power == pytest.approx(1.8 * 1.8e-4, rel=1e-6)


def test_round_trip_matches_ngspice_layout(tmp_path):
    path = tmp_path / "wave.dat"
    write_wrdata(path, {"time": [0.0, 1e-9], "v(clk)": [0.0, 1.8], "i(vring)": [-1.8e-4, -1.8e-4]})
    lines = path.read_text().splitlines()
    assert lines[0] == " time            v(clk)          i(vring)       "
    assert lines[2] == " 1.00000000e-09  1.80000000e+00 -1.80000000e-04 "

    data = read_wrdata(path)
    assert list(data) == ["time", "v(clk)", "i(vring)"]
    assert data["v(clk)"].tolist() == [0.0, 1.8]


def test_returns_requested_names_only(tmp_path):
    path = tmp_path / "wave.dat"
    write_wrdata(path, {"time": [0.0, 1.0, 2.0], "v(clk)": [0, 1, 0], "v(done)": [0, 0, 1]})
    data = read_wrdata(path, ["v(done)"])
    assert list(data) == ["time", "v(done)"]
    assert data["v(done)"].tolist() == [0, 0, 1]
    assert read_wrdata(path, ["V(DONE)"])["V(DONE)"].tolist() == [0, 0, 1]


GOOD = (
    " time            v(clk)          i(vring)       \n"
    " 0.00000000e+00  0.00000000e+00 -1.00000000e-05 \n"
    " 1.00000000e-09  1.80000000e+00 -1.00000000e-05 \n"
    " 2.00000000e-09  0.00000000e+00 -1.00000000e-05 \n"
)


def test_good_table_reads(tmp_path):
    path = tmp_path / "good.dat"
    path.write_text(GOOD)
    assert read_wrdata(path)["time"].tolist() == [0.0, 1e-9, 2e-9]


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("\n\n", "empty"),
    (GOOD.split("\n", 1)[1], "no header"),
    (GOOD.split("\n", 1)[0] + "\n", "no data"),
    (GOOD.replace("-1.00000000e-05 \n 2.00", "\n 2.00", 1), "columns"),
    (GOOD + " 3.00000000e-09  0.0 -1.0e-05  4.0 \n", "columns"),
    (GOOD.replace("1.80000000e+00", "1.8O000000e+00"), "not a number"),
    (GOOD.replace("1.80000000e+00", "nan"), "nan"),
    (GOOD.replace("1.80000000e+00", "inf"), "bad.dat:3: nan or inf"),
    (GOOD.replace("-1.00000000e-05 \n 2.00", "-inf \n 2.00"), "bad.dat:3: nan or inf"),
    (GOOD.split("\n", 1)[0] + "\n\n   \n\n", "no data"),
    (GOOD.replace("2.00000000e-09", "1.00000000e-09"), "does not increase"),
    (GOOD.replace("2.00000000e-09", "0.50000000e-09"), "does not increase"),
    (GOOD.replace(" i(vring)", " v(clk)  "), "repeated"),
    (GOOD.replace(" time ", " freq "), "not the time"),
])
def test_garbled_tables_fail(tmp_path, text, message):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(WaveformError, match=message):
        read_wrdata(path)


def test_missing_file_and_vector_fail(tmp_path):
    with pytest.raises(WaveformError, match="no such file"):
        read_wrdata(tmp_path / "absent.dat")
    path = tmp_path / "good.dat"
    path.write_text(GOOD)
    with pytest.raises(WaveformError, match="no vector 'i\\(vdd\\)'"):
        read_wrdata(path, ["v(clk)", "i(vdd)"])


# crossings

def test_crossings_interpolate_both_edges():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    signal = [0.0, 2.0, 0.0, 2.0, 0.0]
    assert measure.crossings(time, signal, 0.5, "rising") == pytest.approx([0.25, 2.25])
    assert measure.crossings(time, signal, 0.5, "falling") == pytest.approx([1.75, 3.75])


def test_crossings_alternate_when_a_sample_sits_on_the_level():
    time = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    signal = [0.0, 1.0, 0.5, 1.0, 2.0, 0.0]
    assert measure.crossings(time, signal, 1.0, "rising") == pytest.approx([1.0, 3.0])
    assert measure.crossings(time, signal, 1.0, "falling") == pytest.approx([1.0, 4.5])


def test_crossings_reject_an_unknown_edge():
    with pytest.raises(MeasureError):
        measure.crossings([0.0, 1.0], [0.0, 1.0], 0.5, "both")


def test_rising_edges_skip_a_clock_that_starts_high():
    time = np.array([0.0, 0.4, 0.6, 1.4, 1.6, 2.0]) * US
    clock = np.array([VDD, VDD, 0.0, 0.0, VDD, VDD])
    assert measure.rising_edges(time, clock, VDD) == pytest.approx([1.5 * US])


# periods and frequency

RISES = np.array([1.0, 2.0, 3.0, 5.0, 8.0, 9.5]) * US
HIGHS = np.array([0.2, 0.5, 0.2, 0.9, 0.2, 0.8]) * US


def test_periods_follow_rising_edges():
    time, (clock,) = resample(11 * US, clock_vertices(RISES, HIGHS))
    assert measure.periods(time, clock, VDD) == pytest.approx(
        np.array([1.0, 1.0, 2.0, 3.0, 1.5]) * US, rel=1e-9)


@pytest.mark.parametrize("count, expected", [(1, 1 / 1.5), (2, 2 / 4.5), (3, 3 / 6.5), (5, 5 / 8.5)])
def test_frequency_from_the_last_periods(count, expected):
    time, (clock,) = resample(11 * US, clock_vertices(RISES, HIGHS))
    assert measure.frequency(time, clock, VDD, count) == pytest.approx(expected * 1e6, rel=1e-9)


def test_frequency_needs_enough_periods():
    time, (clock,) = resample(11 * US, clock_vertices(RISES, HIGHS))
    with pytest.raises(MeasureError, match="5 full clock periods found, 6 needed"):
        measure.frequency(time, clock, VDD, 6)
    with pytest.raises(MeasureError, match="0 full clock periods"):
        measure.frequency(time, np.zeros_like(time), VDD, 1)


def test_frequency_uses_half_the_supply():
    # a 0.8 V clock never reaches half of 1.8 V
    time, (clock,) = resample(11 * US, clock_vertices(RISES, HIGHS, high=0.8))
    with pytest.raises(MeasureError):
        measure.frequency(time, clock, VDD, 1)
    assert measure.frequency(time, clock, 0.8, 1) == pytest.approx(1e6 / 1.5, rel=1e-9)


# swing

def test_swing_over_the_measured_periods_only():
    rises = np.arange(1, 8) * US
    time, values = clock_vertices(rises, np.full(7, 0.5 * US), low=0.1, high=1.7)
    # overshoot in the first period, outside the last four
    values[2] = 2.5
    time, (clock,) = resample(8 * US, (time, values))
    assert measure.swing_percent(time, clock, VDD, 4) == pytest.approx(100 * 1.6 / 1.8)
    assert measure.swing_percent(time, clock, VDD, 6) == pytest.approx(100 * 2.4 / 1.8)


# duty cycle

@pytest.mark.parametrize("share", [0.3, 0.5, 0.7])
def test_duty_of_a_steady_clock(share):
    rises = np.arange(1, 9) * US
    time, (clock,) = resample(9 * US, clock_vertices(rises, np.full(8, share * US)))
    assert measure.duty_percent(time, clock, VDD, 4) == pytest.approx(100 * share, rel=1e-6)


def test_duty_averages_each_period():
    # the last three periods are 2, 3 and 1.5 us, high for 0.2, 0.9 and 0.2 us
    time, (clock,) = resample(11 * US, clock_vertices(RISES, HIGHS))
    expected = 100 * (0.2 / 2 + 0.9 / 3 + 0.2 / 1.5) / 3
    assert measure.duty_percent(time, clock, VDD, 3) == pytest.approx(expected, rel=1e-6)
    assert measure.duty_percent(time, clock, VDD, 1) == pytest.approx(100 * 0.2 / 1.5, rel=1e-6)


def test_duty_uses_half_the_supply():
    # a trapezoid clock with slow edges: above 0.9 V for half of each period, above 0.45 V for more
    rises = np.arange(1, 7) * US
    time, (clock,) = resample(7 * US, clock_vertices(rises, np.full(6, 0.5 * US), edge=0.2 * US))
    assert measure.duty_percent(time, clock, VDD, 4) == pytest.approx(50.0, rel=1e-6)
    assert measure.duty_percent(time, clock, VDD / 2, 4) == pytest.approx(60.0, rel=1e-6)


def test_duty_needs_enough_periods():
    time, (clock,) = resample(11 * US, clock_vertices(RISES, HIGHS))
    with pytest.raises(MeasureError, match="6 needed"):
        measure.duty_percent(time, clock, VDD, 6)


# stalled clocks

def stopped_clock(edges, tail):
    """1 MHz clock with the given number of rising edges, and the record running on tail us past the last."""
    rises = np.arange(1, edges + 1) * US
    return resample(rises[-1] + tail * US, clock_vertices(rises, np.full(edges, 0.5 * US)))


def test_a_running_clock_passes():
    time, (clock,) = stopped_clock(8, 0.6)
    measure.check_running(time, clock, VDD, 4, 8)
    time, (clock,) = stopped_clock(9, 1.45)
    measure.check_running(time, clock, VDD, 4, 8)


def test_too_few_edges_fail():
    time, (clock,) = stopped_clock(7, 0.6)
    with pytest.raises(MeasureError, match="stalled: 7 rising edges where the deck stops at 8"):
        measure.check_running(time, clock, VDD, 4, 8)


def test_a_long_tail_fails():
    time, (clock,) = stopped_clock(8, 1.55)
    with pytest.raises(MeasureError, match="1.55 periods before the end"):
        measure.check_running(time, clock, VDD, 4, 8)
    measure.check_running(time, clock, VDD, 4, 8, slack=1.6)


def test_the_tail_is_judged_in_measured_periods():
    # the last four periods are 2 us, so a 2.5 us tail is 1.25 of them
    rises = np.array([1.0, 2.0, 3.0, 4.0, 6.0, 8.0, 10.0, 12.0]) * US
    time, (clock,) = resample(14.5 * US, clock_vertices(rises, np.full(8, 0.5 * US)))
    measure.check_running(time, clock, VDD, 4, 8)
    with pytest.raises(MeasureError, match="stalled"):
        measure.check_running(time, clock, VDD, 7, 8)


# integration, energy and power

def test_integrate_interpolates_the_ends():
    time = [0.0, 1.0, 2.0, 3.0]
    assert measure.integrate(time, [0.0, 1.0, 2.0, 3.0], 0.5, 2.5) == pytest.approx(3.0)
    # trapezoids on the simulator's points, not the exact integral of t**2
    assert measure.integrate(time, [0.0, 1.0, 4.0, 9.0], 0.5, 2.5) == pytest.approx(5.5)
    with pytest.raises(MeasureError, match="outside the record"):
        measure.integrate(time, [0.0, 1.0, 4.0, 9.0], 0.5, 3.5)


ENERGY_RISES = np.array([1.0, 2.0, 3.0, 4.5, 6.5]) * US
PULSE_CHARGES = np.array([1.0, 2.0, 3.0, 4.0, 8.0]) * 1e-12
BASE_CURRENT = 2e-6


def energy_bench():
    """Clock with one current pulse of known charge just after each rising edge."""
    clock = clock_vertices(ENERGY_RISES, np.full(5, 0.3 * US))
    width = 0.1 * US
    times, values = [0.0], [BASE_CURRENT]
    for rise, charge in zip(ENERGY_RISES, PULSE_CHARGES):
        start = rise + 0.05 * US
        times += [start, start + width / 2, start + width]
        values += [BASE_CURRENT, BASE_CURRENT + 2 * charge / width, BASE_CURRENT]
    times.append(7.5 * US)
    values.append(BASE_CURRENT)
    time, (signal, current) = resample(7.5 * US, clock, (np.array(times), np.array(values)))
    return time, signal, current


def test_energy_per_cycle_over_the_last_periods():
    time, clock, current = energy_bench()
    # last three periods span 2 to 6.5 us and hold the 2, 3 and 4 pC pulses
    charge = BASE_CURRENT * 4.5 * US + 9e-12
    expected = VDD * charge / 3
    assert measure.energy_per_cycle(time, clock, current, VDD, 3) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(10.8e-12)


def test_average_power_over_the_last_periods():
    time, clock, current = energy_bench()
    expected = VDD * (BASE_CURRENT * 4.5 * US + 9e-12) / (4.5 * US)
    assert measure.average_power(time, clock, current, VDD, 3) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(7.2e-6)


def test_energy_scales_with_supply():
    time, clock, current = energy_bench()
    low = measure.energy_per_cycle(time, clock * 0.9, current, 0.9 * VDD, 3)
    assert low == pytest.approx(0.9 * 10.8e-12, rel=1e-9)


def test_energy_rejects_the_ngspice_sign():
    time, clock, current = energy_bench()
    with pytest.raises(MeasureError, match="delivered"):
        measure.energy_per_cycle(time, clock, -current, VDD, 3)
    with pytest.raises(MeasureError, match="delivered"):
        measure.average_power(time, clock, -current, VDD, 3)
    with pytest.raises(MeasureError, match="delivered"):
        measure.energy_per_cycle(time, clock, np.zeros_like(current), VDD, 3)


def test_supply_must_be_positive():
    time, clock, current = energy_bench()
    for vdd in (0.0, -1.8, math.nan, "1.8V"):
        with pytest.raises(MeasureError, match="supply voltage"):
            measure.energy_per_cycle(time, clock, current, vdd, 3)


# code table

def test_adjacent_ratios():
    assert measure.adjacent_ratios([1.0, 2.0, 3.0, 6.0]) == pytest.approx([2.0, 1.5, 2.0])
    assert measure.adjacent_ratios([3.0, 1.5]) == pytest.approx([0.5])
    with pytest.raises(MeasureError):
        measure.adjacent_ratios([1.0])
    with pytest.raises(MeasureError):
        measure.adjacent_ratios([1.0, 0.0, 2.0])


@pytest.mark.parametrize("frequencies, code", [
    ([1e4, 6e4, 2e5], 1),
    ([1e4, 4e4, 1.5e5], 2),
    ([2e5, 6e4, 1e4], 1),
    ([1.5e5, 4e4, 1e4], 0),
    # nearer on a linear scale, farther on a log scale
    ([1e4, 3.5e4, 1.9e5], 2),
])
def test_nearest_code_in_log_terms(frequencies, code):
    assert measure.nearest_code(frequencies, 1e5) == code


def test_nearest_code_rejects_bad_input():
    with pytest.raises(MeasureError):
        measure.nearest_code([], 1e5)
    with pytest.raises(MeasureError):
        measure.nearest_code([1e4, -1e5], 1e5)
    with pytest.raises(MeasureError):
        measure.nearest_code([1e4, 1e5], 0.0)


# settling

@pytest.mark.parametrize("periods, cycles", [
    ([1.0] * 8, 0),
    ([2.0, 1.5, 1.1, 1.0, 1.0, 1.0, 1.0, 1.0], 3),
    ([1.0, 1.0, 1.5, 1.0, 1.0, 1.0, 1.0, 1.0], 3),
    ([0.5, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0], 1),
    ([1.03, 1.0, 1.019, 0.981, 1.0, 1.0, 1.0, 1.0], 1),
    ([3.0, 2.0, 1.0, 1.0, 1.0, 1.0], 2),
    # 0.99 is within 2% of the mean of the last four (1.01), not of the last (1.02)
    ([1.2, 1.1, 1.0, 1.03, 0.99, 1.02], 2),
])
def test_settled_cycles(periods, cycles):
    assert measure.settled_cycles(periods) == cycles


def test_settled_cycles_tolerance():
    periods = [1.1, 1.06, 1.0, 1.0, 1.0, 1.0, 1.0]
    assert measure.settled_cycles(periods) == 2
    assert measure.settled_cycles(periods, tolerance=0.08) == 1
    assert measure.settled_cycles(periods, tolerance=0.15) == 0


def test_settled_cycles_needs_a_long_enough_record():
    with pytest.raises(MeasureError, match="too few"):
        measure.settled_cycles([2.0, 1.0, 1.0, 1.0, 1.0])
    with pytest.raises(MeasureError, match="not settled"):
        measure.settled_cycles([1.0, 1.0, 1.0, 1.0, 1.2, 1.0, 1.0])
    with pytest.raises(MeasureError, match="not settled"):
        measure.settled_cycles([1.0, 1.0, 1.0, 1.0, 1.0, 1.1, 1.2, 1.3])
