"""Clock, energy and code-table measurements on simulated waveforms."""

import math

import numpy as np


class MeasureError(ValueError):
    pass


def _supply(vdd):
    try:
        value = float(vdd)
    except (TypeError, ValueError):
        value = math.nan
    if not (math.isfinite(value) and value > 0):
        raise MeasureError(f"supply voltage must be a positive number, got {vdd!r}")
    return value


def crossings(time, signal, level, edge="rising"):
    """Times where signal crosses level, linearly interpolated.

    A sample exactly at the level counts as above it, so rising and falling
    crossings always alternate.
    """
    if edge not in ("rising", "falling"):
        raise MeasureError(f"edge must be 'rising' or 'falling', got {edge!r}")
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.ndim != 1:
        raise MeasureError("time and signal must be 1-D arrays of the same length")

    above = signal >= level
    if edge == "rising":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])

    t0, t1 = time[index], time[index + 1]
    s0, s1 = signal[index], signal[index + 1]
    return t0 + (level - s0) * (t1 - t0) / (s1 - s0)


def rising_edges(time, clock, vdd):
    return crossings(time, clock, _supply(vdd) / 2, "rising")


def periods(time, clock, vdd):
    return np.diff(rising_edges(time, clock, vdd))


def measured_span(time, clock, vdd, count):
    """First and last rising edge of the last count full periods."""
    if count < 1:
        raise MeasureError(f"period count must be at least 1, got {count}")
    edges = rising_edges(time, clock, vdd)
    if len(edges) < count + 1:
        raise MeasureError(
            f"{max(len(edges) - 1, 0)} full clock periods found, {count} needed")
    return edges[-count - 1], edges[-1]


def frequency(time, clock, vdd, count):
    """Mean frequency of the last count full periods, in Hz."""
    start, stop = measured_span(time, clock, vdd, count)
    return count / (stop - start)


def swing_percent(time, clock, vdd, count):
    """Peak-to-peak clock over the last count periods, in percent of vdd."""
    start, stop = measured_span(time, clock, vdd, count)
    time = np.asarray(time, dtype=float)
    clock = np.asarray(clock, dtype=float)
    inside = (time >= start) & (time <= stop)
    values = np.concatenate([clock[inside], np.interp([start, stop], time, clock)])
    return 100.0 * (values.max() - values.min()) / _supply(vdd)


def duty_percent(time, clock, vdd, count):
    """Share of each of the last count periods with clock above vdd / 2, averaged, in percent."""
    start, _ = measured_span(time, clock, vdd, count)
    rises = rising_edges(time, clock, vdd)
    rises = rises[rises >= start]
    falls = crossings(time, clock, _supply(vdd) / 2, "falling")

    # crossings alternate, so the first fall after each rise lies inside its period
    highs = falls[np.searchsorted(falls, rises[:-1], side="right")] - rises[:-1]
    return 100.0 * float(np.mean(highs / np.diff(rises)))


def check_running(time, clock, vdd, count, stop_edges, slack=1.5):
    """Fail a record whose clock stopped before the end of the run.

    The decks end the transient at their stop_edges-th rising edge, so a record
    with fewer edges, or with its last edge more than slack periods (of the
    last count) before its end, ran to the time limit on a stalled ring.
    """
    edges = rising_edges(time, clock, vdd)
    if len(edges) < stop_edges:
        raise MeasureError(
            f"clock stalled: {len(edges)} rising edges where the deck stops at {stop_edges}")
    start, stop = measured_span(time, clock, vdd, count)
    period = (stop - start) / count
    idle = float(np.asarray(time, dtype=float)[-1]) - edges[-1]
    if idle > slack * period:
        raise MeasureError(
            f"clock stalled: last rising edge {idle / period:.3g} periods before the end "
            f"of the record, at most {slack:g} allowed")


def integrate(time, values, start, stop):
    """Trapezoidal integral from start to stop on the simulator's own points."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1:
        raise MeasureError("time and values must be 1-D arrays of the same length")
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(
            f"integration span {start:.6g} to {stop:.6g} s is outside the record "
            f"({time[0]:.6g} to {time[-1]:.6g} s)")

    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    samples = np.concatenate([np.interp([start], time, values), values[inside],
                              np.interp([stop], time, values)])
    return float(np.sum(np.diff(points) * (samples[1:] + samples[:-1]) / 2))


def _delivered_charge(time, clock, current, vdd, count):
    start, stop = measured_span(time, clock, vdd, count)
    charge = integrate(time, current, start, stop)
    # ngspice gives a source's current into its positive terminal, so a
    # supply that delivers shows negative; callers negate it before passing
    if charge <= 0:
        raise MeasureError(
            f"supply delivered {charge:.4g} C over the measured periods "
            "(pass the delivered current, which is minus the ngspice source current)")
    return charge, stop - start


def energy_per_cycle(time, clock, current, vdd, count):
    """Supply energy per clock cycle over the last count periods, in J."""
    charge, _ = _delivered_charge(time, clock, current, vdd, count)
    return _supply(vdd) * charge / count


def average_power(time, clock, current, vdd, count):
    """Supply power averaged over the last count periods, in W."""
    charge, span = _delivered_charge(time, clock, current, vdd, count)
    return _supply(vdd) * charge / span


def _positive_frequencies(frequencies):
    values = np.asarray(frequencies, dtype=float)
    if values.ndim != 1 or len(values) == 0:
        raise MeasureError("need a non-empty list of frequencies")
    if not np.all(np.isfinite(values) & (values > 0)):
        raise MeasureError(f"frequencies must be positive, got {values.tolist()}")
    return values


def adjacent_ratios(frequencies):
    """f[k + 1] / f[k] for each pair of neighbouring codes."""
    values = _positive_frequencies(frequencies)
    if len(values) < 2:
        raise MeasureError("need at least two codes for a ratio")
    return values[1:] / values[:-1]


def nearest_code(frequencies, target):
    """Code whose frequency is nearest target on a log scale (lower code on a tie)."""
    values = _positive_frequencies(frequencies)
    if not target > 0:
        raise MeasureError(f"target frequency must be positive, got {target!r}")
    return int(np.argmin(np.abs(np.log(values / target))))


def settled_cycles(periods, tolerance=0.02, final_count=4):
    """Number of leading periods before the clock stays within tolerance of its final period.

    The final period is the mean of the last final_count periods, and those
    must themselves be settled, or the record is too short to judge.
    """
    values = np.asarray(periods, dtype=float)
    if values.ndim != 1:
        raise MeasureError("periods must be a 1-D list")
    if len(values) < final_count + 2:
        raise MeasureError(
            f"{len(values)} periods are too few to judge settling, "
            f"{final_count + 2} needed")
    if not np.all(np.isfinite(values) & (values > 0)):
        raise MeasureError("periods must be positive")

    final = values[-final_count:].mean()
    outside = np.flatnonzero(np.abs(values - final) > tolerance * final)
    settled_from = int(outside[-1]) + 1 if len(outside) else 0
    if settled_from > len(values) - final_count:
        raise MeasureError(
            f"clock has not settled within {tolerance:.0%} by the end of the record "
            f"({len(values)} periods)")
    return settled_from
