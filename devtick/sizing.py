"""Sizing tables for the devtick feed, latch and ladder devices, from ngspice sweeps of the SKY130 models."""

import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CORNER_FILE = ROOT / "signoff" / "corners.limits.toml"
BUILD = ROOT / "build" / "sizing"
DOC = ROOT / "doc" / "sizing.md"
PLOTS = ROOT / "doc" / "plots"
LIBRARY = "sky130A/libs.tech/combined"

BOLTZMANN_OVER_CHARGE = 8.617333262e-5

# devices
WIDTH = 0.42
FEED_LENGTH = 0.15
LATCH_LENGTHS = (0.15, 0.3, 0.5, 1.0, 2.0)
DIFFUSION = 0.29
GATE_POINTS = (0.2, 0.3, 0.4, 0.5, 0.6, 0.7)
RATIO_POINTS = (0.2, 0.5, 0.7)
THRESHOLD_DENSITY = 100e-9
CODE_ZERO_CURRENT = 0.2e-9
MULTIPLE = 500
MULTIPLE_POINTS = (0.15, 0.5)
MULTIPLE_TOLERANCE = 1e-3

# sweeps
# The gate sweep starts below zero because the fast pfet feed passes the code-0 current before its
# gate reaches the rail.
SWEEP_START = -0.4
SWEEP_STEP = 0.001
JUMP_LIMIT = 0.5
GMIN = 1e-18
ABSTOL = 1e-15
PLOT_FLOOR = 1e-14
RAMP_START = 10e-9
RAMP_TIME = 1e-6
RAMP_STEP = 1e-9
RES_TEMPERATURES = (0, 70)

# res_high_po
SEGMENT_WIDTH = 0.35
SEGMENT_LENGTH = 159.85  # 160.0 kOhm at typical
LADDER_CURRENT = 100e-9
SHEET_WIDTH = 5.0
SHEET_LENGTHS = (50.0, 100.0)
SHEET_CURRENT = 1e-6

PLOT_FILES = (("sizing_gm_id.png", "gm/ID against drain current per square"),
              ("sizing_feed_current.png", "Feed drain current against gate voltage"))

PNG_METADATA = {"Software": None, "Source": "devtick/sizing.py (make sizing), ngspice sweeps of the kit's models"}

DONE = "sizing run complete"
ERROR_LINE = re.compile(
    r"^\s*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|no such command|"
    r"unable to open|undefined parameter|too (few|many) parameters for subcircuit|"
    r"could not find|unknown (subckt|model)|no convergence|source stepping failed|transient op started",
    re.I | re.M)


class SizingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"


@dataclass(frozen=True)
class Device:
    kind: str
    length: float
    series: int = 1
    m: int = 1
    mult: int = 1

    @property
    def name(self):
        if self.series > 1:
            return f"{self.kind}_stack{self.series}"
        name = f"{self.kind}_l{self.length:g}".replace(".", "p")
        if self.m > 1:
            name += f"_m{self.m}"
        if self.mult > 1:
            name += f"_mult{self.mult}"
        return name

    @property
    def label(self):
        if self.series > 1:
            return f"{self.series} x L {self.length:g} in series"
        return f"L {self.length:g}"

    @property
    def model(self):
        return {"n": "sky130_fd_pr__nfet_01v8", "p": "sky130_fd_pr__pfet_01v8"}[self.kind]


def latch_devices(kind):
    return [Device(kind, length) for length in LATCH_LENGTHS] + [Device(kind, FEED_LENGTH, series=2)]


def multiplied_devices():
    return [Device("n", FEED_LENGTH, m=MULTIPLE), Device("n", FEED_LENGTH, mult=MULTIPLE),
            Device("n", FEED_LENGTH, m=MULTIPLE, mult=MULTIPLE)]


FEEDS = {kind: Device(kind, FEED_LENGTH) for kind in "np"}
SWEPT = latch_devices("n") + latch_devices("p") + multiplied_devices()
CAPACITORS = latch_devices("n") + latch_devices("p")


# corners

def read_corners(text):
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"corner file does not parse: {error}") from None
    if data.get("kit") != "sky130":
        raise SizingError(f"corner file names kit {data.get('kit')!r}, and these sweeps use sky130 models")
    corners = []
    for entry in data.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                            entry.get("res", "typ"), entry.get("cap", "typ"))
        except KeyError as error:
            raise SizingError(f"corner {entry.get('name', '?')} has no {error.args[0]}") from None
        if corner.process not in ("tt", "ss", "ff", "sf", "fs"):
            raise SizingError(f"corner {corner.name}: unknown process {corner.process!r}")
        if (corner.res, corner.cap) != ("typ", "typ") and not {corner.res, corner.cap} <= {"low", "high"}:
            raise SizingError(f"corner {corner.name}: res {corner.res!r} with cap {corner.cap!r} has no kit files")
        corners.append(corner)
    if not corners:
        raise SizingError("corner file lists no corners")
    return corners


def model_lines(corner, pdk_root):
    library = Path(pdk_root) / LIBRARY
    lines = [f".lib {library}/sky130.lib.spice {corner.process}"]
    if corner.res == "typ":
        return lines

    # The kit pairs its passive corners with typical transistors only, so the passive files are loaded
    # again after the transistor section. A later .param replaces an earlier one in ngspice.
    return lines + [
        f".include {library}/continuous/parameters_res_{corner.res}.spice",
        f".include {library}/continuous/parameters_cap_{corner.cap}.spice",
        f".include {library}/rescap/res_{corner.res}__cap_{corner.cap}.spice",
        f".include {library}/rescap/res_{corner.res}__cap_{corner.cap}__lin.spice",
    ]


def passive_label(corner):
    if corner.res == "typ":
        return "nominal res and cap"
    return f"res {corner.res}, cap {corner.cap}"


# deck

def instance(device, tag, drain, gate, rail):
    area = WIDTH * DIFFUSION
    perimeter = 2 * (WIDTH + DIFFUSION)
    geometry = f"w={WIDTH} l={device.length} ad={area:.4f} as={area:.4f} pd={perimeter:.2f} ps={perimeter:.2f}"
    if device.m > 1:
        geometry += f" m={device.m}"
    if device.mult > 1:
        geometry += f" mult={device.mult}"
    nodes = [drain] + [f"{tag}_{index}" for index in range(1, device.series)] + [rail]
    return [f"x{tag}_{index} {nodes[index]} {gate} {nodes[index + 1]} {rail} {device.model} {geometry}"
            for index in range(device.series)]


def deck(corner, pdk_root):
    vdd = corner.vdd
    ramp_end = RAMP_START + RAMP_TIME
    lines = [f"* devtick sizing sweeps, {corner.name} corner", *model_lines(corner, pdk_root),
             f".temp {corner.temp:g}",
             # The default gmin (1e-12 S) across every junction would read as about 1 pA of leakage, more
             # than the nfet's own at typical. Below 1e-15 A, abstol let ngspice accept a wrong sweep point.
             f".options gmin={GMIN:g} abstol={ABSTOL:g}",
             "",
             "* supply and bias",
             f"vsupply vdd 0 {vdd}",
             f"vgate gn 0 dc 0 pwl(0 0 {RAMP_START:g} 0 {ramp_end:g} {vdd})",
             "egate vdd gp gn 0 1",
             f"vdrainn dn 0 {vdd / 2:g}",
             f"vdrainp vdd dp {vdd / 2:g}",
             "",
             "* drain current sweeps"]
    for device in SWEPT:
        rail, gate, drain = ("0", "gn", "dn") if device.kind == "n" else ("vdd", "gp", "dp")
        lines += [f"vd_{device.name} {drain} d_{device.name} 0", f"vg_{device.name} {gate} g_{device.name} 0"]
        lines += instance(device, device.name, f"d_{device.name}", f"g_{device.name}", rail)

    lines += ["", "* gate charge, drain at the rail"]
    for device in CAPACITORS:
        rail, gate = ("0", "gn") if device.kind == "n" else ("vdd", "gp")
        tag = f"c_{device.name}"
        lines += [f"vg_{tag} {gate} g_{tag} 0", *instance(device, tag, rail, f"g_{tag}", rail)]

    lines += ["", "* res_high_po",
              f"isegment 0 segment {LADDER_CURRENT:g}",
              f"xsegment segment 0 0 sky130_fd_pr__res_high_po w={SEGMENT_WIDTH} l={SEGMENT_LENGTH}"]
    for index, length in enumerate(SHEET_LENGTHS):
        lines += [f"isheet{index} 0 sheet{index} {SHEET_CURRENT:g}",
                  f"xsheet{index} sheet{index} 0 0 sky130_fd_pr__res_high_po w={SHEET_WIDTH} l={length}"]

    drains = " ".join(f"i(vd_{device.name})" for device in SWEPT)
    gates = " ".join(f"i(vg_{name})" for name in [FEEDS["n"].name, FEEDS["p"].name] +
                     [f"c_{device.name}" for device in CAPACITORS])
    resistors = "v(segment) " + " ".join(f"v(sheet{index})" for index in range(len(SHEET_LENGTHS)))
    low, high = RES_TEMPERATURES
    lines += ["", ".control",
              "set wr_vecnames",
              "set wr_singlescale",
              f"dc vgate {SWEEP_START} {vdd} {SWEEP_STEP}",
              f"wrdata half.txt {drains} {resistors}",
              f"alter vdrainn dc={vdd}",
              f"alter vdrainp dc={vdd}",
              f"dc vgate 0 {vdd} {vdd}",
              f"wrdata full.txt {drains}",
              f"alter vdrainn dc={vdd / 2:g}",
              f"alter vdrainp dc={vdd / 2:g}",
              f"tran {RAMP_STEP:g} {ramp_end + RAMP_START:g} 0 {RAMP_STEP:g}",
              f"wrdata ramp.txt v(gn) {gates}",
              f"dc temp {low} {high} {high - low}",
              f"wrdata temperature.txt {resistors}",
              f"echo {DONE}",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


# ngspice output

def error_lines(text):
    return [line.strip()[:160] for line in text.splitlines() if ERROR_LINE.search(line)]


def check_log(text):
    errors = error_lines(text)
    if errors:
        raise SizingError("ngspice reported: " + " | ".join(errors[:5]))
    if DONE not in text:
        raise SizingError("ngspice stopped before the end of its control block")


def read_table(text, scale, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise SizingError("empty table")
    header = [field.lower() for field in lines[0].split()]
    if header[0] != scale:
        raise SizingError(f"table starts with {header[0]!r}, not {scale!r}")
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise SizingError(f"table has no {', '.join(missing)}")
    if len(lines) < 2:
        raise SizingError("table has a header and no rows")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise SizingError(f"table line {number} has {len(fields)} fields, the header {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise SizingError(f"table line {number} does not parse: {line.strip()[:60]}") from None
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise SizingError("table holds nan or inf")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise SizingError(f"{scale} does not increase")
    return {name: table[:, header.index(name.lower())] for name in [scale, *names]}


def run_corner(corner, pdk_root, folder):
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.txt"):
        old.unlink()
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    (folder / "deck.sp").write_text(deck(corner, pdk_root))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    with open(folder / "ngspice.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                env=environment)
    text = (folder / "ngspice.log").read_text(errors="replace")
    where = folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder
    if result.returncode != 0:
        said = " | ".join(error_lines(text)[:3]) or "no error line"
        raise SizingError(f"{corner.name}: ngspice exited with {result.returncode}: {said} (see {where}/ngspice.log)")
    try:
        check_log(text)
        return load_corner(folder)
    except SizingError as error:
        raise SizingError(f"{corner.name}: {error} (see {where})") from None


def load_corner(folder):
    drains = [f"i(vd_{device.name})" for device in SWEPT]
    resistors = ["v(segment)"] + [f"v(sheet{index})" for index in range(len(SHEET_LENGTHS))]
    gates = [f"i(vg_{name})" for name in [FEEDS["n"].name, FEEDS["p"].name]]
    gates += [f"i(vg_c_{device.name})" for device in CAPACITORS]
    files = {"half": ("v-sweep", drains + resistors), "full": ("v-sweep", drains),
             "ramp": ("time", ["v(gn)"] + gates), "temperature": ("temp-sweep", resistors)}
    data = {}
    for name, (scale, names) in files.items():
        path = folder / f"{name}.txt"
        if not path.is_file():
            raise SizingError(f"ngspice wrote no {path.name}")
        try:
            data[name] = read_table(path.read_text(errors="replace"), scale, names)
        except SizingError as error:
            raise SizingError(f"{path.name}: {error}") from None
    return data


# arithmetic

def thermal_voltage(temp):
    return BOLTZMANN_OVER_CHARGE * (temp + 273.15)


def magnitude(current, kind):
    """Drain current as a positive number; a pfet's flows out of its drain."""
    current = np.asarray(current, dtype=float) * (1 if kind == "n" else -1)
    if np.any(current <= 0):
        raise SizingError(f"{kind}fet current has the wrong sign or is zero")
    return current


def log_value(x, xs, ys):
    """ys at x, interpolated on a log scale."""
    if not xs[0] - 1e-9 <= x <= xs[-1] + 1e-9:
        raise SizingError(f"{x:g} lies outside the sweep ({xs[0]:g} to {xs[-1]:g})")
    return float(np.exp(np.interp(x, xs, np.log(ys))))


def crossing(xs, ys, target):
    """First x where a rising positive ys reaches target, interpolated on a log scale."""
    above = np.nonzero(ys >= target)[0]
    if len(above) == 0 or above[0] == 0:
        raise SizingError(f"the sweep never crosses {target:.3g} from below")
    index = above[0]
    low, high = math.log(ys[index - 1]), math.log(ys[index])
    return float(xs[index - 1] + (xs[index] - xs[index - 1]) * (math.log(target) - low) / (high - low))


def check_smooth(voltages, currents):
    """A sweep point that ngspice settled wrongly shows as a jump in the curvature of ln(ID)."""
    curvature = np.abs(np.diff(np.log(currents), 2))
    if len(curvature) and curvature.max() > JUMP_LIMIT:
        raise SizingError(f"the current jumps at {voltages[int(curvature.argmax()) + 1]:.3f} V")


def gm_over_id(voltages, currents):
    return np.gradient(np.log(currents), voltages)


def slope_factor(voltages, currents, current, temp):
    """n = 1/(UT gm/ID) where the device carries current."""
    efficiency = gm_over_id(voltages, currents)
    at = crossing(voltages, currents, current)
    return 1.0 / (thermal_voltage(temp) * float(np.interp(at, voltages, efficiency)))


def swing_offset(ratio, factor, temp):
    """Vx = n UT ln(Ifeed/Ilatch) + 2 n UT."""
    if ratio <= 0:
        raise SizingError("current ratio must be positive")
    return factor * thermal_voltage(temp) * (math.log(ratio) + 2)


def gate_capacitance(times, gate_voltage, gate_current, swing, points):
    """Mean capacitance over the ramp (charge over swing) and the small-signal value at each point."""
    charge = float(np.sum(np.diff(times) * (gate_current[1:] + gate_current[:-1]) / 2))
    slope = np.gradient(gate_voltage, times)
    ramp = slope > 0.5 * np.max(slope)
    if np.count_nonzero(ramp) < 10:
        raise SizingError("the gate ramp has too few points")
    voltages, local = gate_voltage[ramp], gate_current[ramp] / slope[ramp]
    for point in points:
        if not voltages[0] <= point <= voltages[-1]:
            raise SizingError(f"{point:g} V lies outside the gate ramp")
    return charge / swing, [float(np.interp(point, voltages, local)) for point in points]


def multiple_ratio(multiplied, single, count):
    return multiplied / (count * single)


def sheet_resistance(resistances, lengths, width):
    """Sheet resistance from the slope of resistance against length, which drops the heads."""
    slope = (resistances[1] - resistances[0]) / (lengths[1] - lengths[0])
    if slope <= 0:
        raise SizingError("resistance does not grow with length")
    return slope * width


def constant(values, what):
    values = np.asarray(values, dtype=float)
    if np.ptp(values) > 1e-6 * abs(values[0]):
        raise SizingError(f"{what} changes during the gate sweep")
    return float(values[0])


# figures

def corner_figures(corner, data):
    half, full, ramp, heat = data["half"], data["full"], data["ramp"], data["temperature"]
    voltages, temp = half["v-sweep"], corner.temp

    def sweep(device):
        currents = magnitude(half[f"i(vd_{device.name})"], device.kind)
        try:
            check_smooth(voltages, currents)
        except SizingError as error:
            raise SizingError(f"{device.name}: {error}") from None
        return currents

    def endpoints(device):
        currents = magnitude(full[f"i(vd_{device.name})"], device.kind)
        if len(currents) != 2 or abs(full["v-sweep"][0]) > 1e-9 or abs(full["v-sweep"][-1] - corner.vdd) > 1e-6:
            raise SizingError(f"the full-drain sweep is not 0 and {corner.vdd} V")
        return currents

    figures = {"feed": {}, "latch": {}, "capacitance": {}, "multiple": {}, "curves": {}}
    feed_currents = {kind: sweep(FEEDS[kind]) for kind in "np"}
    for kind, device in FEEDS.items():
        currents = feed_currents[kind]
        efficiency = gm_over_id(voltages, currents)
        _, local = gate_capacitance(ramp["time"], ramp["v(gn)"], sign(kind) * ramp[f"i(vg_{device.name})"],
                                    corner.vdd, GATE_POINTS)
        figures["feed"][kind] = {
            "threshold": crossing(voltages, currents, THRESHOLD_DENSITY * WIDTH / FEED_LENGTH),
            "slope": slope_factor(voltages, currents, CODE_ZERO_CURRENT, temp),
            "off": endpoints(device)[0],
            "rail": log_value(0.0, voltages, currents),
            "code_zero": crossing(voltages, currents, CODE_ZERO_CURRENT),
            "current": [log_value(point, voltages, currents) for point in GATE_POINTS],
            "gm_id": [float(np.interp(point, voltages, efficiency)) for point in GATE_POINTS],
            "cgg": local,
        }
        figures["curves"][kind] = (voltages, currents, efficiency)
    figures["feed"]["p"]["match"] = [crossing(voltages, feed_currents["p"], current)
                                     for current in figures["feed"]["n"]["current"]]

    for kind in "np":
        feed = feed_currents[kind]
        efficiency = gm_over_id(voltages, feed)
        for device in latch_devices(kind):
            off, on = endpoints(device)
            currents = sweep(device)
            ratios = [log_value(point, voltages, feed) / log_value(point, voltages, currents)
                      for point in RATIO_POINTS]
            factors = [1.0 / (thermal_voltage(temp) * float(np.interp(point, voltages, efficiency)))
                       for point in RATIO_POINTS]
            mean, _ = gate_capacitance(ramp["time"], ramp["v(gn)"], sign(kind) * ramp[f"i(vg_c_{device.name})"],
                                       corner.vdd, [])
            figures["latch"][device.name] = {
                "off": off, "on": on, "ratio": ratios,
                "offset": [swing_offset(ratio, factor, temp) for ratio, factor in zip(ratios, factors)],
            }
            figures["capacitance"][device.name] = mean

    single = feed_currents["n"]
    for device in multiplied_devices():
        currents = sweep(device)
        figures["multiple"][device.name] = [
            multiple_ratio(log_value(point, voltages, currents), log_value(point, voltages, single), MULTIPLE)
            for point in MULTIPLE_POINTS]

    segment = constant(half["v(segment)"], "the segment voltage") / LADDER_CURRENT
    sheets = [constant(half[f"v(sheet{index})"], "the sheet resistor voltage") / SHEET_CURRENT
              for index in range(len(SHEET_LENGTHS))]
    cold, hot = heat["v(segment)"][0] / LADDER_CURRENT, heat["v(segment)"][-1] / LADDER_CURRENT
    if not np.allclose(heat["temp-sweep"][[0, -1]], RES_TEMPERATURES):
        raise SizingError(f"the temperature sweep is not {RES_TEMPERATURES}")
    step = segment * LADDER_CURRENT
    figures["resistor"] = {
        "sheet": sheet_resistance(sheets, SHEET_LENGTHS, SHEET_WIDTH),
        "segment": segment, "step": step, "change": hot / cold - 1,
        "ratio": math.exp(step / (figures["feed"]["n"]["slope"] * thermal_voltage(temp))),
    }
    return figures


def sign(kind):
    """The pfet gate falls while gn rises, so its gate current is negated."""
    return 1.0 if kind == "n" else -1.0


# document

PREFIXES = ((1.0, ""), (1e-3, "m"), (1e-6, "u"), (1e-9, "n"), (1e-12, "p"), (1e-15, "f"), (1e-18, "a"))


def engineering(value, unit):
    if not math.isfinite(value) or value <= 0:
        raise SizingError(f"cannot print {value!r} {unit}")
    for scale, prefix in PREFIXES:
        if value >= scale * 0.9995:
            break
    scaled = value / scale
    digits = 2 if scaled < 9.995 else 1 if scaled < 99.95 else 0
    return f"{scaled:.{digits}f} {prefix}{unit}"


def number(value, digits):
    if value is None or not math.isfinite(value):
        raise SizingError(f"a table value is missing ({value!r})")
    return f"{value:.{digits}f}"


def ratio_text(value):
    digits = 3 if value < 0.9995 else 2 if value < 9.995 else 1 if value < 99.95 else 0
    return number(value, digits)


def table(header, rows):
    for row in rows:
        if len(row) != len(header) or any(cell is None or str(cell).strip() in ("", "nan") for cell in row):
            raise SizingError(f"table row {row} has a blank")
    lines = ["| " + " | ".join(cell.replace("|", "\\|") for cell in header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell).replace("|", "\\|") for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def multiplies(results, device):
    return all(abs(ratio - 1) <= MULTIPLE_TOLERANCE for _, figures in results
               for ratio in figures["multiple"][device.name])


def multiple_summary(results):
    single_m, single_mult, both = multiplied_devices()
    if multiplies(results, single_m) and multiplies(results, both) and not multiplies(results, single_mult):
        return ("ngspice multiplies the current by m but not by mult. The kit's subcircuit uses mult only in "
                "its mismatch term, so a multiplied unit needs m for its current and mult for its mismatch.")
    found = [multiplied_label(device) for device in multiplied_devices() if multiplies(results, device)]
    return f"The current is multiplied by: {', '.join(found) if found else 'none of them'}."


def weaker_latches(results, kind):
    """Candidates weaker than the feed at every listed gate voltage and corner."""
    return [device.label for device in latch_devices(kind)[1:]
            if all(ratio > 1 for _, figures in results for ratio in figures["latch"][device.name]["ratio"])]


def main_points(results):
    points = []
    for kind in "np":
        for corner, figures in results:
            rail = figures["feed"][kind]["rail"]
            if rail > CODE_ZERO_CURRENT:
                points.append(f"At the {corner.name} corner the {kind}fet feed carries {engineering(rail, 'A')} "
                              "with its gate at the rail (|Vds| = VDD/2), more than the code-0 current of "
                              f"{engineering(CODE_ZERO_CURRENT, 'A')}, so no bias within the rails brings it "
                              "down to the code-0 current there.")
    for kind in "np":
        weaker = weaker_latches(results, kind)
        points.append(f"Latch candidates weaker than the {kind}fet feed at every corner and listed gate voltage: "
                      f"{', '.join(weaker) if weaker else 'none'}.")
    leaky, figures = max(results, key=lambda item: item[1]["feed"]["n"]["off"])
    for kind in "np":
        device = min(latch_devices(kind), key=lambda device: figures["latch"][device.name]["off"])
        points.append(f"The {kind}fet with the least off leakage at the {leaky.name} corner is {device.label} "
                      f"({engineering(figures['latch'][device.name]['off'], 'A')}).")
    return points


def misses(results):
    found = []
    for device in multiplied_devices():
        missed = [(corner.name, ratio) for corner, figures in results
                  for ratio in figures["multiple"][device.name] if abs(ratio - 1) > MULTIPLE_TOLERANCE]
        if missed:
            ratios = [ratio for _, ratio in missed]
            low, high = f"{min(ratios):.4f}", f"{max(ratios):.4f}"
            span = low if low == high else f"{low} to {high}"
            corners = sorted({name for name, _ in missed}, key=[corner.name for corner, _ in results].index)
            found.append(f"{multiplied_label(device)} gives {span} times the current "
                         f"of {MULTIPLE} single devices, not 1.000 within 0.1% ({len(missed)} of "
                         f"{len(results) * len(MULTIPLE_POINTS)} points, at {', '.join(corners)}).")
    return found


def multiplied_label(device):
    parts = [f"m={device.m}" if device.m > 1 else "", f"mult={device.mult}" if device.mult > 1 else ""]
    return " ".join(part for part in parts if part)


def document(results, version):
    corners = [corner for corner, _ in results]
    names = ", ".join(corner.name for corner in corners)
    millivolts = lambda value: number(1000 * value, 0)
    text = [
        "Generated by devtick/sizing.py with `make sizing`. Do not edit.",
        "",
        "# Device sizing tables",
        "",
        "Every delay cell of the ring is fed by a minimum-size nfet_01v8 and pfet_01v8 "
        f"(W {WIDTH:g} um, L {FEED_LENGTH:g} um) running in weak inversion, and its latch and input devices "
        "are meant to be weaker and leak less than the feeds. These tables give the device figures that "
        "the cell, ladder and replica are sized from. Every figure comes from the kit's device models "
        f"swept in {version} by devtick/sizing.py (`make sizing`), one run a corner in build/sizing/CORNER/ "
        "with its deck and log. No schematic or extracted layout is involved.",
        "",
        "## Main points",
        "",
        *[f"- {point}" for point in main_points(results)],
        "",
        "## Corners and bias",
        "",
        table(["Corner", "Transistors", "Passives", "VDD (V)", "Temperature (C)"],
              [[corner.name, corner.process, passive_label(corner), f"{corner.vdd:g}", f"{corner.temp:g}"]
               for corner in corners]),
        "",
        "The corners are the specification's, read from signoff/corners.limits.toml. Transistors come from the kit's "
        "`.lib sky130.lib.spice` section named in the table. The kit's ss and ff sections carry nominal "
        "passives, and its res and cap corners come only as sections with typical transistors "
        "(hh, ll, hl, lh). So, as the sign-off does, we load the parameter files of the passive corner "
        "(parameters_res_*, parameters_cap_* and rescap/res_*__cap_*) after the transistor section, "
        "and ngspice keeps the later definitions.",
        "",
        "An nfet has its source and body at vss and a pfet at vdd. Gate voltages are |Vgs| and drain "
        "voltages |Vds|, which is VDD/2 unless a table says otherwise. Every unit has "
        f"ad = as = {WIDTH * DIFFUSION:.4f} um2 and pd = ps = {2 * (WIDTH + DIFFUSION):.2f} um. "
        f"Note that the runs set gmin to {GMIN:g} S and abstol to {ABSTOL:g} A. The default gmin (1e-12 S) "
        "sits across every junction, so at 0.9 V it alone would read as 0.9 pA, far above the nfet's off "
        "current at typical and slow in the tables below. Currents under about 1 fA still carry a few percent of "
        "numerical noise.",
        "",
        "## Feed devices",
        "",
        "The threshold is the constant-current one, at "
        f"{THRESHOLD_DENSITY * 1e9:g} nA times W/L ({engineering(THRESHOLD_DENSITY * WIDTH / FEED_LENGTH, 'A')} "
        "for the feed). The slope factor n is 1/(UT gm/ID) where the feed carries "
        f"{engineering(CODE_ZERO_CURRENT, 'A')}, the current of a feed at code 0, and the next column is "
        "the gate voltage that gives that current. A negative value means that the device already carries "
        "more than that current with its gate at the rail. Off leakage is taken at Vgs = 0 and |Vds| = VDD.",
        "",
    ]
    rows = []
    for kind in "np":
        for corner, figures in results:
            feed = figures["feed"][kind]
            rows.append([f"{kind}fet", corner.name, millivolts(feed["threshold"]), number(feed["slope"], 2),
                         engineering(feed["off"], "A"), millivolts(feed["code_zero"])])
    text += [table(["Feed", "Corner", "Vt (mV)", "n", "Off leakage",
                    f"Vgs at {engineering(CODE_ZERO_CURRENT, 'A')} (mV)"], rows), ""]

    text += ["Drain current, gm/ID and gate capacitance at the gate voltages of the ladder's range "
             "(|Vds| = VDD/2). The capacitance is Cgg from a charge sweep: the gate is ramped from 0 to VDD "
             f"in {RAMP_TIME * 1e6:g} us with the drain held at VDD/2, and Cgg is the gate current over "
             "the ramp rate. The last pfet rows give the |Vgs| at which the pfet feed carries the nfet "
             "feed's current at the column's gate voltage, which is what the replica must produce. A negative "
             "value there needs a pfet gate above vdd.", ""]
    header = ["Feed", "Figure", "Corner"] + [f"{point:g} V" for point in GATE_POINTS]
    for kind in "np":
        rows = []
        quantities = [("Current", "current", lambda value: engineering(value, "A")),
                      ("gm/ID (1/V)", "gm_id", lambda value: number(value, 1)),
                      ("Cgg (fF)", "cgg", lambda value: number(value * 1e15, 3))]
        if kind == "p":
            quantities.append(("|Vgs| at the nfet's current (mV)", "match", millivolts))
        for title, key, form in quantities:
            for corner, figures in results:
                rows.append([f"{kind}fet", title, corner.name] + [form(value) for value in figures["feed"][kind][key]])
        text += [table(header, rows), ""]

    text += ["## Latch and input devices", "",
             f"The latch and input candidates are W {WIDTH:g} um at the lengths below, and two minimum devices "
             "in series with their gates tied. Off leakage is at Vgs = 0 and on current at |Vgs| = VDD, "
             "both at |Vds| = VDD.", ""]
    rows = []
    for kind in "np":
        for device in latch_devices(kind):
            cells = [f"{kind}fet", device.label]
            cells += [engineering(figures["latch"][device.name]["off"], "A") for _, figures in results]
            cells += [engineering(figures["latch"][device.name]["on"], "A") for _, figures in results]
            rows.append(cells)
    text += [table(["Type", "Device"] + [f"Off, {name}" for name in (c.name for c in corners)] +
                   [f"On, {name}" for name in (c.name for c in corners)], rows), ""]

    text += ["A ramp ends when the latch device beside a feed carries the feed's current, so the swing "
             "ends an offset Vx = n UT ln(Ifeed/Ilatch) + 2 n UT above the feed's gate voltage. The table gives "
             "Ifeed/Ilatch with both gates at V and |Vds| = VDD/2, and Vx with the feed's own local n at V. "
             "A minimum-length latch device gives a ratio of 1 and Vx = 2 n UT. A ratio below 1 means that "
             "the latch device is the stronger one at that gate voltage.", ""]
    header = ["Type", "Device", "Corner"] + [f"Ifeed/Ilatch at {point:g} V" for point in RATIO_POINTS]
    header += [f"Vx at {point:g} V (mV)" for point in RATIO_POINTS]
    rows = []
    for kind in "np":
        for device in latch_devices(kind)[1:]:
            for corner, figures in results:
                latch = figures["latch"][device.name]
                rows.append([f"{kind}fet", device.label, corner.name]
                            + [ratio_text(ratio) for ratio in latch["ratio"]]
                            + [millivolts(offset) for offset in latch["offset"]])
    text += [table(header, rows), ""]

    text += ["## Gate capacitance", "",
             "Each size's gate is ramped from 0 to VDD with drain, source and body at its rail, and the gate "
             "charge over the swing gives the mean capacitance that enters the switched-capacitance budget "
             "(about 22 fF a cell).", ""]
    rows = []
    for index, device in enumerate(latch_devices("n")):
        partner = latch_devices("p")[index]
        rows.append([device.label] + [number(figures["capacitance"][device.name] * 1e15, 3) for _, figures in results]
                    + [number(figures["capacitance"][partner.name] * 1e15, 3) for _, figures in results])
    text += [table(["Device"] + [f"nfet, {c.name} (fF)" for c in corners] + [f"pfet, {c.name} (fF)" for c in corners],
                   rows), ""]

    text += ["## Multiplied instances", "",
             f"The diode and replica are planned as kit instances multiplied by their unit count. Each row below "
             f"is one nfet_01v8 (W {WIDTH:g}, L {FEED_LENGTH:g}) with the parameters shown, and the ratio is its "
             f"drain current over {MULTIPLE} times that of a single device at the same bias (|Vds| = VDD/2). "
             + multiple_summary(results), ""]
    rows = []
    for device in multiplied_devices():
        for corner, figures in results:
            ratios = figures["multiple"][device.name]
            ok = all(abs(ratio - 1) <= MULTIPLE_TOLERANCE for ratio in ratios)
            rows.append([multiplied_label(device), corner.name] + [number(ratio, 4) for ratio in ratios]
                        + ["yes" if ok else "no"])
    text += [table(["Instance", "Corner"] + [f"Ratio at {point:g} V" for point in MULTIPLE_POINTS]
                   + ["Within 0.1%"], rows), ""]

    text += ["## res_high_po", "",
             f"The segment is sky130_fd_pr__res_high_po with w {SEGMENT_WIDTH:g} um (the width of "
             f"res_high_po_0p35) and l {SEGMENT_LENGTH:g} um, chosen for 160 kOhm at typical. The sheet resistance "
             f"is the slope of resistance against length for w {SHEET_WIDTH:g} um and l "
             f"{SHEET_LENGTHS[0]:g} and {SHEET_LENGTHS[1]:g} um, so it leaves out the heads. Values are at the "
             f"corner's temperature, and the change is the segment's from {RES_TEMPERATURES[0]} to "
             f"{RES_TEMPERATURES[1]} C at the corner's process. The step is the segment's drop at "
             f"{engineering(LADDER_CURRENT, 'A')}, and r = exp(step/(n UT)) is the ratio of nfet feed currents "
             "between adjacent taps in weak inversion.", ""]
    rows = []
    for corner, figures in results:
        resistor = figures["resistor"]
        rows.append([corner.name, passive_label(corner), number(resistor["sheet"], 1),
                     number(resistor["segment"] / 1e3, 1), number(resistor["step"] * 1e3, 2),
                     number(resistor["change"] * 100, 2), number(resistor["ratio"], 3)])
    text += [table(["Corner", "Passives", "Sheet (ohm/sq)", "Segment (kOhm)", "Step (mV)",
                    f"Change {RES_TEMPERATURES[0]} to {RES_TEMPERATURES[1]} C (%)", "r"], rows), ""]

    text += ["## Plots", "",
             f"Both plots come from the same runs ({names}) on the kit's models. The first is gm/ID against "
             "drain current per square for the feeds, the second the feed's drain current against gate "
             "voltage, both at |Vds| = VDD/2.", ""]
    text += [f"![{title}](plots/{name})" for name, title in PLOT_FILES]
    text.append("")

    found = misses(results)
    text += ["## Listed misses", ""]
    if found:
        text += ["These checks of the sweep missed their mark and stay listed. `make sizing` reports them "
                 "and does not fail on them.", ""]
        text += [f"- {line}" for line in found]
    else:
        text.append("Every check of the sweep met its mark.")
    return "\n".join(text) + "\n"


def plot(results, folder):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    colours = ["tab:blue", "tab:orange", "tab:green", "tab:red", "tab:purple"]
    styles = {"n": "-", "p": "--"}
    size = f"W {WIDTH:g} um L {FEED_LENGTH:g} um, |Vds| = VDD/2"
    pages = [
        ("gm/ID", "Drain current per square, |ID|/(W/L) (A)", "gm/ID (1/V)", "semilogx",
         lambda voltages, currents, efficiency: (currents * FEED_LENGTH / WIDTH, efficiency),
         lambda voltages, currents: (voltages >= 0) & (currents >= PLOT_FLOOR)),
        ("current", "|Vgs| (V)", "|ID| (A)", "semilogy",
         lambda voltages, currents, efficiency: (voltages, currents),
         lambda voltages, currents: np.ones_like(voltages, dtype=bool)),
    ]
    for (name, _), (title, xlabel, ylabel, scale, axes_data, keep) in zip(PLOT_FILES, pages):
        figure, axes = pyplot.subplots(figsize=(6.4, 4.2), dpi=100)
        for colour, (corner, figures) in zip(colours, results):
            for kind in "np":
                voltages, currents, efficiency = figures["curves"][kind]
                chosen = keep(voltages, currents)
                x, y = axes_data(voltages[chosen], currents[chosen], efficiency[chosen])
                getattr(axes, scale)(x, y, styles[kind], color=colour, label=f"{kind}fet, {corner.name}")
        if scale == "semilogy":
            axes.axhline(CODE_ZERO_CURRENT, color="grey", linewidth=0.8)
        axes.set_xlabel(xlabel)
        axes.set_ylabel(ylabel)
        axes.set_title(f"Feed {title}, {size}")
        axes.grid(True, which="both", alpha=0.3)
        axes.legend(fontsize=8)
        figure.tight_layout()
        figure.savefig(folder / name, metadata=PNG_METADATA)
        pyplot.close(figure)


def ngspice_version():
    result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    found = re.search(r"ngspice-\S+", result.stdout)
    if result.returncode != 0 or not found:
        raise SizingError("ngspice -v gives no version")
    return found.group(0)


def main():
    start = time.monotonic()
    try:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root or not (Path(pdk_root) / LIBRARY / "sky130.lib.spice").is_file():
            raise SizingError(f"no sky130.lib.spice under PDK_ROOT ({pdk_root!r})")
        if shutil.which("ngspice") is None:
            raise SizingError("ngspice is not on PATH")
        if not CORNER_FILE.is_file():
            raise SizingError(f"{CORNER_FILE.relative_to(ROOT)} is missing")
        corners = read_corners(CORNER_FILE.read_text())
        version = ngspice_version()

        # Two corners at a time, one ngspice thread each
        with ThreadPoolExecutor(max_workers=2) as pool:
            runs = [pool.submit(run_corner, corner, pdk_root, BUILD / corner.name) for corner in corners]
            data = [run.result() for run in runs]

        results = []
        for corner, corner_data in zip(corners, data):
            try:
                results.append((corner, corner_figures(corner, corner_data)))
            except SizingError as error:
                raise SizingError(f"{corner.name}: {error}") from None

        text = document(results, version)
    except SizingError as error:
        print(f"sizing: error: {error}", file=sys.stderr)
        return 1

    PLOTS.mkdir(parents=True, exist_ok=True)
    plot(results, PLOTS)
    DOC.write_text(text)
    for line in misses(results):
        print(f"sizing: listed miss: {line}")
    print(f"sizing: wrote {DOC.relative_to(ROOT)} from {len(corners)} corners in {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
