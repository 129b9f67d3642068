"""Device sizing tables for devtick, from ngspice sweeps of the SKY130 models."""

import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from collections import namedtuple
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CORNER_FILE = ROOT / "signoff" / "corners.limits.toml"
LADDER_FILE = ROOT / "circuits" / "bias_ladder.spice"
BUILD = ROOT / "build" / "sizing"
DOC = ROOT / "doc" / "sizing.md"
PLOTS = ROOT / "doc" / "plots"
LIBRARY = "sky130A/libs.tech/combined"

BOLTZMANN_OVER_CHARGE = 8.617333262e-5

# devices
WIDTH, FEED_LENGTH = 0.42, 0.15
LATCH_LENGTHS = (0.15, 0.3, 0.5, 1.0, 2.0)
AREA = WIDTH * 0.29
PERIMETER = 2 * (WIDTH + 0.29)
RATIO_POINTS = (0.2, 0.5, 0.7)
THRESHOLD_DENSITY = 100e-9
CODE_ZERO_CURRENT = 0.2e-9
MULTIPLE, MULTIPLE_POINTS, MULTIPLE_TOLERANCE = 500, (0.15, 0.5), 1e-3

# sweeps
# The gate sweep starts below zero because the fast pfet feed passes the code-0 current before its
# gate reaches the rail.
SWEEP_START, SWEEP_STEP = -0.4, 0.001
GMIN, ABSTOL = 1e-18, 1e-15
RAMP_START, RAMP_TIME, RAMP_STEP = 10e-9, 1e-6, 1e-9
RES_TEMPERATURES = (0, 70)

# res_high_po
SEGMENT_WIDTH = 0.35
LADDER_CURRENT = 100e-9
SHEET_WIDTH, SHEET_LENGTHS, SHEET_CURRENT = 5.0, (50.0, 100.0), 1e-6

PLOT_FILES = (("sizing_gm_id.png", "gm/ID against drain current per square"),
              ("sizing_feed_current.png", "Feed drain current against gate voltage"))
DONE = "sizing run complete"
ERROR_LINE = re.compile(
    r"^\s*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|no such command|"
    r"unable to open|undefined parameter|too (few|many) parameters for subcircuit|"
    r"could not find|unknown (subckt|model)|no convergence|source stepping failed|transient op started",
    re.I | re.M)
SEGMENT_LINE = re.compile(r"xr\d+(\s+\S+){3}\s+sky130_fd_pr__res_high_po\s+w=([\d.]+)\s+l=([\d.]+)\s+mult=1")
DIODE_LINE = re.compile(r"xmd\d+\s+tap0\s+tap0\s+vss\s+vss\s+sky130_fd_pr__nfet_01v8\s+"
                        r"w=([\d.]+)\s+l=([\d.]+)\s.*\bm=(\d+)")


class SizingError(RuntimeError):
    pass


Corner = namedtuple("Corner", "name process vdd temp res cap", defaults=("typ", "typ"))
Ladder = namedtuple("Ladder", "segments segment diodes copies")


@dataclass(frozen=True)
class Device:
    kind: str
    length: float
    multiplier: str = ""

    @property
    def name(self):
        return f"{self.kind}_l{self.length:g}".replace(".", "p") + self.multiplier.replace("=", "")


FEEDS = {kind: Device(kind, FEED_LENGTH) for kind in "np"}
CANDIDATES = [Device(kind, length) for kind in "np" for length in LATCH_LENGTHS]
MULTIPLIED = [Device("n", FEED_LENGTH, f"{key}={MULTIPLE}") for key in ("m", "mult")]
SWEPT = CANDIDATES + MULTIPLIED
RAILS = {"n": ("0", "gn", "dn"), "p": ("vdd", "gp", "dp")}

# vectors of each file the deck writes, after the scale
DRAINS = [f"i(vd_{device.name})" for device in SWEPT]
RESISTORS = ["v(segment)", "v(sheet0)", "v(sheet1)"]
FILES = {"half": ("v-sweep", DRAINS + RESISTORS), "full": ("v-sweep", DRAINS),
         "ramp": ("time", ["v(gn)"] + [f"i(vg_c_{device.name})" for device in CANDIDATES]),
         "temperature": ("temp-sweep", RESISTORS)}


# inputs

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


def read_ladder(text):
    segments, diodes = [], []
    for line in (line.strip() for line in text.splitlines()):
        if line.startswith(("xr", "xmd")):
            found = (SEGMENT_LINE if line.startswith("xr") else DIODE_LINE).fullmatch(line)
            if not found:
                raise SizingError(f"ladder line does not parse: {line[:60]}")
            (segments if line.startswith("xr") else diodes).append(found.groups())
    if not segments or not diodes:
        raise SizingError("the ladder has no res_high_po segments or no diode")
    if {float(width) for _, width, _ in segments} != {SEGMENT_WIDTH}:
        raise SizingError(f"the ladder's segments are not all w {SEGMENT_WIDTH:g}")
    if {(float(width), float(length)) for width, length, _ in diodes} != {(WIDTH, FEED_LENGTH)}:
        raise SizingError("the ladder's diode units are not feed-sized")
    if len({copies for *_, copies in diodes}) != 1:
        raise SizingError("the ladder's diode instances differ in m")
    lengths = tuple(float(length) for *_, length in segments)
    return Ladder(lengths, min(lengths), len(diodes), int(diodes[0][2]))


def model_lines(corner, pdk_root):
    library = Path(pdk_root) / LIBRARY
    lines = [f".lib {library}/sky130.lib.spice {corner.process}"]
    if corner.res == "typ":
        return lines

    # The kit pairs its passive corners with typical transistors only, so the passive files are loaded
    # again after the transistor section. A later .param replaces an earlier one in ngspice.
    return lines + [f".include {library}/{name}.spice" for name in (
        f"continuous/parameters_res_{corner.res}", f"continuous/parameters_cap_{corner.cap}",
        f"rescap/res_{corner.res}__cap_{corner.cap}", f"rescap/res_{corner.res}__cap_{corner.cap}__lin")]


# deck

DECK = """\
* devtick sizing sweeps, {corner.name} corner
{models}
.temp {corner.temp:g}
* The default gmin (1e-12 S) across every junction would read as about 1 pA of leakage, more than
* the nfet's own at typical. Below 1e-15 A, abstol let ngspice accept a wrong sweep point.
.options gmin={GMIN:g} abstol={ABSTOL:g}

* supply and bias
vsupply vdd 0 {vdd}
vgate gn 0 dc 0 pwl(0 0 {RAMP_START:g} 0 {ramp_end:g} {vdd})
egate vdd gp gn 0 1
vdrainn dn 0 {half:g}
vdrainp vdd dp {half:g}

* drain current sweeps
{drains}

* gate charge, drain at the rail
{gates}

* res_high_po
isegment 0 segment {LADDER_CURRENT:g}
xsegment segment 0 0 sky130_fd_pr__res_high_po w={SEGMENT_WIDTH} l={segment:g}
isheet0 0 sheet0 {SHEET_CURRENT:g}
xsheet0 sheet0 0 0 sky130_fd_pr__res_high_po w={SHEET_WIDTH} l={SHEET_LENGTHS[0]}
isheet1 0 sheet1 {SHEET_CURRENT:g}
xsheet1 sheet1 0 0 sky130_fd_pr__res_high_po w={SHEET_WIDTH} l={SHEET_LENGTHS[1]}

.control
set wr_vecnames
set wr_singlescale
dc vgate {SWEEP_START} {vdd} {SWEEP_STEP}
wrdata half.txt {half_vectors}
alter vdrainn dc={vdd}
alter vdrainp dc={vdd}
dc vgate 0 {vdd} {vdd}
wrdata full.txt {full_vectors}
alter vdrainn dc={half:g}
alter vdrainp dc={half:g}
tran {RAMP_STEP:g} {ramp_stop:g} 0 {RAMP_STEP:g}
wrdata ramp.txt {ramp_vectors}
dc temp {RES_TEMPERATURES[0]} {RES_TEMPERATURES[1]} {temp_step}
wrdata temperature.txt {temperature_vectors}
echo {DONE}
.endc
.end
"""


def constants():
    return {name: value for name, value in globals().items() if name.isupper()}


def instance(device, tag, drain):
    rail, gate, _ = RAILS[device.kind]
    line = (f"x{tag}_0 {drain} g_{tag} {rail} {rail} sky130_fd_pr__{device.kind}fet_01v8 w={WIDTH} "
            f"l={device.length} ad={AREA:.4f} as={AREA:.4f} pd={PERIMETER:.2f} ps={PERIMETER:.2f} {device.multiplier}")
    return [f"vg_{tag} {gate} g_{tag} 0", line.rstrip()]


def deck(corner, pdk_root, segment):
    drains = [line for device in SWEPT for line in [f"vd_{device.name} {RAILS[device.kind][2]} d_{device.name} 0",
                                                     *instance(device, device.name, f"d_{device.name}")]]
    gates = [line for device in CANDIDATES for line in instance(device, f"c_{device.name}", RAILS[device.kind][0])]
    vectors = {f"{name}_vectors": " ".join(names) for name, (_, names) in FILES.items()}
    return DECK.format(**constants(), **vectors, corner=corner, models="\n".join(model_lines(corner, pdk_root)),
                       vdd=corner.vdd, half=corner.vdd / 2, ramp_end=RAMP_START + RAMP_TIME,
                       ramp_stop=RAMP_TIME + 2 * RAMP_START, segment=segment,
                       temp_step=RES_TEMPERATURES[1] - RES_TEMPERATURES[0], drains="\n".join(drains),
                       gates="\n".join(gates))


# ngspice output

def check_log(text, returncode=0):
    errors = " | ".join([line.strip()[:160] for line in text.splitlines() if ERROR_LINE.search(line)][:5])
    if returncode != 0:
        raise SizingError(f"ngspice exited with {returncode}: {errors or 'no error line'}")
    if errors:
        raise SizingError(f"ngspice reported: {errors}")
    if DONE not in text:
        raise SizingError("ngspice stopped before the end of its control block")


def read_table(text, scale, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) < 2:
        raise SizingError("table has no header or no rows")
    header = [field.lower() for field in lines[0]]
    missing = [name for name in names if name.lower() not in header]
    if header[0] != scale or missing:
        raise SizingError(f"table header is not {scale} with {', '.join(missing or names)}")
    if any(len(fields) != len(header) for fields in lines):
        raise SizingError("a table line has more or fewer fields than the header")
    try:
        table = np.array([[float(field) for field in fields] for fields in lines[1:]])
    except ValueError as error:
        raise SizingError(f"table line does not parse: {error}") from None
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0):
        raise SizingError(f"table holds nan or inf, or its {scale} does not increase")
    return {name: table[:, header.index(name.lower())] for name in [scale, *names]}


def load_corner(folder):
    data = {}
    for name, (scale, names) in FILES.items():
        path = folder / f"{name}.txt"
        try:
            if not path.is_file():
                raise SizingError("not written")
            data[name] = read_table(path.read_text(errors="replace"), scale, names)
        except SizingError as error:
            raise SizingError(f"{path.name}: {error}") from None
    return data


def run_corner(corner, pdk_root, segment, folder):
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.txt"):
        old.unlink()
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    (folder / "deck.sp").write_text(deck(corner, pdk_root, segment))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    with open(folder / "ngspice.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                env=environment)
    try:
        check_log((folder / "ngspice.log").read_text(errors="replace"), result.returncode)
        return corner_figures(corner, load_corner(folder))
    except SizingError as error:
        raise SizingError(f"{corner.name}: {error} (see {folder.relative_to(ROOT)})") from None


# arithmetic

def thermal_voltage(temp):
    return BOLTZMANN_OVER_CHARGE * (temp + 273.15)


def magnitude(current, kind):
    """A pfet's drain current flows out of its drain, so it is negated."""
    current = np.asarray(current, dtype=float) * (1 if kind == "n" else -1)
    if np.any(current <= 0):
        raise SizingError(f"{kind}fet current has the wrong sign or is zero")
    return current


def log_value(x, xs, ys):
    if not xs[0] - 1e-9 <= x <= xs[-1] + 1e-9:
        raise SizingError(f"{x:g} lies outside the sweep ({xs[0]:g} to {xs[-1]:g})")
    return float(np.exp(np.interp(x, xs, np.log(ys))))


def crossing(xs, ys, target):
    """First x where a rising ys reaches target, interpolated on a log scale."""
    above = np.nonzero(ys >= target)[0]
    if len(above) == 0 or above[0] == 0:
        raise SizingError(f"the sweep never crosses {target:.3g} from below")
    index = above[0]
    low, high = math.log(ys[index - 1]), math.log(ys[index])
    return float(xs[index - 1] + (xs[index] - xs[index - 1]) * (math.log(target) - low) / (high - low))


def check_smooth(name, voltages, currents):
    """A sweep point that ngspice settled wrongly shows as a jump in the curvature of ln(ID)."""
    curvature = np.abs(np.diff(np.log(currents), 2))
    if len(curvature) and curvature.max() > 0.5:
        raise SizingError(f"{name}: the current jumps at {voltages[int(curvature.argmax()) + 1]:.3f} V")
    return currents


def gm_over_id(voltages, currents):
    return np.gradient(np.log(currents), voltages)


def slope_factor(voltages, currents, current, temp):
    """n = 1/(UT gm/ID) where the device carries current."""
    at = crossing(voltages, currents, current)
    return 1.0 / (thermal_voltage(temp) * float(np.interp(at, voltages, gm_over_id(voltages, currents))))


def mean_capacitance(times, gate_voltage, gate_current):
    swing = gate_voltage[-1] - gate_voltage[0]
    if abs(gate_voltage[0]) > 1e-9 or swing <= 0:
        raise SizingError("the gate ramp does not rise from 0 V")
    return float(np.sum(np.diff(times) * (gate_current[1:] + gate_current[:-1]) / 2)) / swing


def constant(values, what):
    values = np.asarray(values, dtype=float)
    if np.ptp(values) > 1e-6 * abs(values[0]):
        raise SizingError(f"{what} changes during the gate sweep")
    return float(values[0])


# figures

def corner_figures(corner, data):
    half, full, ramp = data["half"], data["full"], data["ramp"]
    voltages = half["v-sweep"]
    if not np.allclose(full["v-sweep"], [0, corner.vdd], rtol=0, atol=1e-6):
        raise SizingError(f"the full-drain sweep is not 0 and {corner.vdd} V")
    currents = {device: check_smooth(device.name, voltages, magnitude(half[f"i(vd_{device.name})"], device.kind))
                for device in SWEPT}
    feeds = {kind: currents[FEEDS[kind]] for kind in "np"}
    figures = {"curves": {kind: (voltages, feeds[kind], gm_over_id(voltages, feeds[kind])) for kind in "np"}}
    figures["feed"] = {kind: {"threshold": crossing(voltages, feed, THRESHOLD_DENSITY * WIDTH / FEED_LENGTH),
                              "slope": slope_factor(voltages, feed, CODE_ZERO_CURRENT, corner.temp),
                              "code_zero": crossing(voltages, feed, CODE_ZERO_CURRENT)} for kind, feed in feeds.items()}

    # pfet gate current is negated because gp falls while gn rises
    figures["latch"] = {}
    for device in CANDIDATES:
        off, on = magnitude(full[f"i(vd_{device.name})"], device.kind)
        ratios = [log_value(point, voltages, feeds[device.kind]) / log_value(point, voltages, currents[device])
                  for point in RATIO_POINTS]
        gate = (1 if device.kind == "n" else -1) * ramp[f"i(vg_c_{device.name})"]
        figures["latch"][device] = {"off": off, "on": on, "ratio": min(ratios),
                                    "capacitance": mean_capacitance(ramp["time"], ramp["v(gn)"], gate)}
    figures["multiple"] = {device: [log_value(point, voltages, currents[device])
                                    / (MULTIPLE * log_value(point, voltages, feeds["n"])) for point in MULTIPLE_POINTS]
                           for device in MULTIPLIED}
    figures["resistor"] = resistor_figures(corner, half, data["temperature"], figures["feed"]["n"]["slope"])
    return figures


def resistor_figures(corner, half, heat, slope):
    if not np.allclose(heat["temp-sweep"], RES_TEMPERATURES):
        raise SizingError(f"the temperature sweep is not {RES_TEMPERATURES}")
    step = constant(half["v(segment)"], "the segment voltage")

    # The slope of resistance against length leaves out the heads.
    short, long = (constant(half[f"v(sheet{index})"], "the sheet voltage") / SHEET_CURRENT for index in (0, 1))
    sheet = (long - short) / (SHEET_LENGTHS[1] - SHEET_LENGTHS[0]) * SHEET_WIDTH
    if sheet <= 0:
        raise SizingError("resistance does not grow with length")
    return {"sheet": sheet, "segment": step / LADDER_CURRENT, "step": step,
            "change": heat["v(segment)"][-1] / heat["v(segment)"][0] - 1,
            "ratio": math.exp(step / (slope * thermal_voltage(corner.temp)))}


# text

PREFIXES = ((1.0, ""), (1e-3, "m"), (1e-6, "u"), (1e-9, "n"), (1e-12, "p"), (1e-15, "f"), (1e-18, "a"))


def amperes(value):
    if not math.isfinite(value) or value <= 0:
        raise SizingError(f"cannot print {value!r} A")
    scale, prefix = next(item for item in PREFIXES if value >= item[0] * 0.9995 or item[1] == "a")
    scaled = value / scale
    return f"{scaled:.{2 if scaled < 9.995 else 1 if scaled < 99.95 else 0}f} {prefix}A"


def number(value, digits):
    if not math.isfinite(value):
        raise SizingError(f"a table value is missing ({value!r})")
    return f"{value:.{digits}f}"


def ratio_text(value):
    return number(value, 3 if value < 0.9995 else 2 if value < 9.995 else 1 if value < 99.95 else 0)


def table(header, rows):
    if any(len(row) != len(header) or any(str(cell).strip() in ("", "nan") for cell in row) for row in rows):
        raise SizingError("a table row has a blank")
    lines = [header, ["---"] * len(header), *rows]
    return "\n".join("| " + " | ".join(str(cell).replace("|", "\\|") for cell in line) + " |" for line in lines)


def multiplies(results, device):
    return all(abs(ratio - 1) <= MULTIPLE_TOLERANCE for _, figures in results for ratio in figures["multiple"][device])


def tables(results):
    names, figures = [corner.name for corner, _ in results], [figures for _, figures in results]
    each = lambda heading: [heading.format(name) for name in names]  # noqa: E731
    low, high = RES_TEMPERATURES
    return {
        "corners": table(["Corner", "Transistors", "Passives", "VDD (V)", "Temperature (C)"], [
            [corner.name, corner.process, "nominal res and cap" if corner.res == "typ" else
             f"res {corner.res}, cap {corner.cap}", f"{corner.vdd:g}", f"{corner.temp:g}"] for corner, _ in results]),
        "feeds": table(["Feed", "Corner", "Vt (mV)", "n", f"Vgs at {amperes(CODE_ZERO_CURRENT)} (mV)"], [
            [f"{kind}fet", corner.name, number(feed["threshold"] * 1000, 0), number(feed["slope"], 2),
             number(feed["code_zero"] * 1000, 0)]
            for kind in "np" for corner, corner_figures in results for feed in [corner_figures["feed"][kind]]]),
        "latches": table(["Type", "L (um)", *each("Off, {}"), *each("On, {}"), "Least Ifeed/Ilatch"], [
            [f"{device.kind}fet", f"{device.length:g}",
             *[amperes(item["latch"][device][key]) for key in ("off", "on") for item in figures],
             ratio_text(min(item["latch"][device]["ratio"] for item in figures))] for device in CANDIDATES]),
        "capacitances": table(["L (um)", *each("nfet, {} (fF)"), *each("pfet, {} (fF)")], [
            [f"{length:g}", *[number(item["latch"][Device(kind, length)]["capacitance"] * 1e15, 3)
                              for kind in "np" for item in figures]] for length in LATCH_LENGTHS]),
        "multiples": table(["Instance", *[f"{name}, {point:g} V" for point in MULTIPLE_POINTS for name in names],
                            "Within 0.1%"], [
            [device.multiplier, *[number(item["multiple"][device][index], 4)
                                  for index in range(len(MULTIPLE_POINTS)) for item in figures],
             "yes" if multiplies(results, device) else "no"] for device in MULTIPLIED]),
        "resistors": table(["Corner", "Sheet (ohm/sq)", "Segment (kOhm)", "Step (mV)", f"Change {low} to {high} C (%)",
                            "r"], [
            [corner.name, number(item["sheet"], 1), number(item["segment"] / 1e3, 1), number(item["step"] * 1e3, 2),
             number(item["change"] * 100, 2), number(item["ratio"], 3)]
            for corner, corner_figures in results for item in [corner_figures["resistor"]]]),
    }


def multiple_text(results, ladder):
    found = [device.multiplier.split("=")[0] for device in MULTIPLIED if multiplies(results, device)]
    if found != ["m"]:
        return f"The current is multiplied by: {', '.join(found) or 'neither of them'}."
    return ("ngspice multiplies the current by m but not by mult. The kit's subcircuit uses mult only in its "
            f"mismatch term, so each of the diode's instances is one mismatch draw for its {ladder.copies} copies "
            "(design note on the diode's mismatch).")


def misses_text(found):
    if not found:
        return "Every check of the sweep met its mark."
    return ("These checks of the sweep missed their mark and stay listed. `make sizing` reports them and does not "
            "fail on them.\n\n" + "\n".join(f"- {line}" for line in found))


def misses(results):
    return [f"{device.multiplier} does not multiply the current of a single unit by {MULTIPLE} within 0.1% at every "
            "corner (Multiplied instances)." for device in MULTIPLIED if not multiplies(results, device)]


DOCUMENT = """\
Generated by devtick/sizing.py with `make sizing`. Do not edit.

# Device sizing

Every delay cell of the ring is fed by a minimum-size nfet_01v8 and pfet_01v8 (W {WIDTH:g} um, L {FEED_LENGTH:g} um) running in weak inversion, and its latch and input devices must leak less than the feeds. The bias ladder is a string of res_high_po segments over a diode of feed units. The tables below give the device figures that these sizes come from. Every figure comes from the kit's device models, swept in {version} by devtick/sizing.py (`make sizing`) with one run a corner in build/sizing/CORNER/, which keeps its deck and log. No schematic or extracted layout is involved.

## Corners and bias

The corners are the specification's, read from signoff/corners.limits.toml. The kit's ss and ff sections carry nominal passives, and its res and cap corners come only with typical transistors. As the sign-off does, we load the passive corner's parameter files after the transistor section, and ngspice keeps the later definitions.

{corners}

An nfet has its source and body at vss and a pfet at vdd. Gate voltages are |Vgs| and drain voltages |Vds|, which is VDD/2 unless a table says otherwise. Every unit has ad = as = {AREA:.4f} um2 and pd = ps = {PERIMETER:.2f} um. Note that the runs set gmin to {GMIN:g} S and abstol to {ABSTOL:g} A. The default gmin (1e-12 S) sits across every junction, so at 0.9 V it alone would read as 0.9 pA, far above the nfet's off current at typical and slow. Currents under about 1 fA still carry a few percent of numerical noise.

## Feed devices

The threshold is the constant-current one, at {threshold_density:g} nA times W/L ({threshold_current} for the feed). The slope factor n is 1/(UT gm/ID) where the feed carries {code_zero}, the current of a feed at code 0, and the last column is the gate voltage that gives that current. A negative value means that the feed carries more than that current with its gate at the rail, so no bias within the rails brings it down to the code-0 current. Where the pfet feed does so, the cell opens its pfet feeds at the low codes (design note on the fast corner).

{feeds}

## Latch and input devices

The candidates are W {WIDTH:g} um at the lengths below, and the L {FEED_LENGTH:g} rows are the feeds themselves. Off leakage is at Vgs = 0 and on current at |Vgs| = VDD, both at |Vds| = VDD. The last column is the feed's current over the candidate's with both gates at {ratio_points} V (|Vds| = VDD/2), the least over those points and the corners, so a value above 1 means that the candidate is weaker than the feed at every one of them.

{latches}

## Gate capacitance

Each candidate's gate is ramped from 0 to VDD in {ramp_time:g} us with drain, source and body at its rail, and the gate charge over the swing gives the mean capacitance that enters the switched-capacitance budget (about 22 fF a cell).

{capacitances}

## Multiplied instances

The ladder's diode is {ladder.diodes} kit instances of {ladder.copies} feed units each, multiplied with m={ladder.copies}, and the replica and release timers are built from separate units. Each row below is one nfet_01v8 feed unit with the parameter shown, and the ratio is its drain current over {MULTIPLE} times that of a single unit at the same gate voltage (|Vds| = VDD/2). {multiple}

{multiples}

## res_high_po

The segment is sky130_fd_pr__res_high_po with w {SEGMENT_WIDTH:g} um (the width of res_high_po_0p35) and l {ladder.segment:g} um, the length of the ladder's lower {lower} segments. The {upper} segments above them are graded longer, up to {top:g} um at the top. The sheet resistance is the slope of resistance against length for w {SHEET_WIDTH:g} um and l {SHEET_LENGTHS[0]:g} and {SHEET_LENGTHS[1]:g} um, so it leaves out the heads. Values are at the corner's temperature, and the change is the segment's from {RES_TEMPERATURES[0]} to {RES_TEMPERATURES[1]} C at the corner's process. The step is the segment's drop at {ladder_current}, and r = exp(step/(n UT)) is the ratio of nfet feed currents between adjacent taps in weak inversion.

{resistors}

## Plots

Both plots come from the same runs ({corner_names}) on the kit's models, at |Vds| = VDD/2. The first gives gm/ID against drain current per square for the feeds, the second the feeds' drain current against gate voltage, with the code-0 current marked.

{plots}

## Listed misses

{misses}
"""


def document(results, version, ladder):
    lower = ladder.segments.count(ladder.segment)
    return DOCUMENT.format(
        **constants(), **tables(results), version=version, ladder=ladder, lower=lower,
        upper=len(ladder.segments) - lower, top=max(ladder.segments), threshold_density=THRESHOLD_DENSITY * 1e9,
        threshold_current=amperes(THRESHOLD_DENSITY * WIDTH / FEED_LENGTH), code_zero=amperes(CODE_ZERO_CURRENT),
        ladder_current=amperes(LADDER_CURRENT), ramp_time=RAMP_TIME * 1e6,
        corner_names=", ".join(corner.name for corner, _ in results),
        ratio_points=", ".join(f"{point:g}" for point in RATIO_POINTS[:-1]) + f" and {RATIO_POINTS[-1]:g}",
        multiple=multiple_text(results, ladder), misses=misses_text(misses(results)),
        plots="\n".join(f"![{title}](plots/{name})" for name, title in PLOT_FILES))


# plots

def plot(results, folder):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    colours, styles = ("tab:blue", "tab:orange", "tab:green", "tab:red", "tab:purple"), {"n": "-", "p": "--"}
    metadata = {"Software": None, "Source": "devtick/sizing.py (make sizing), ngspice sweeps of the kit's models"}
    pages = [("gm/ID", "Drain current per square, |ID|/(W/L) (A)", "gm/ID (1/V)"), ("current", "|Vgs| (V)", "|ID| (A)")]
    for (name, _), (title, xlabel, ylabel) in zip(PLOT_FILES, pages):
        figure, axes = pyplot.subplots(figsize=(6.4, 4.2), dpi=100)
        for colour, (corner, figures) in zip(colours, results):
            for kind in "np":
                voltages, currents, efficiency = figures["curves"][kind]
                style, label = styles[kind], f"{kind}fet, {corner.name}"
                if title == "gm/ID":
                    chosen = (voltages >= 0) & (currents >= 1e-14)
                    axes.semilogx(currents[chosen] * FEED_LENGTH / WIDTH, efficiency[chosen], style, color=colour,
                                  label=label)
                else:
                    axes.semilogy(voltages, currents, style, color=colour, label=label)
        if title == "current":
            axes.axhline(CODE_ZERO_CURRENT, color="grey", linewidth=0.8)
        axes.set_xlabel(xlabel)
        axes.set_ylabel(ylabel)
        axes.set_title(f"Feed {title}, W {WIDTH:g} um L {FEED_LENGTH:g} um, |Vds| = VDD/2")
        axes.grid(True, which="both", alpha=0.3)
        axes.legend(fontsize=8)
        figure.tight_layout()
        figure.savefig(folder / name, metadata=metadata)
        pyplot.close(figure)


# run

def read_inputs():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root or not (Path(pdk_root) / LIBRARY / "sky130.lib.spice").is_file():
        raise SizingError(f"no sky130.lib.spice under PDK_ROOT ({pdk_root!r})")
    if shutil.which("ngspice") is None:
        raise SizingError("ngspice is not on PATH")
    for path in (CORNER_FILE, LADDER_FILE):
        if not path.is_file():
            raise SizingError(f"{path.relative_to(ROOT)} is missing")
    result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    version = re.search(r"ngspice-\S+", result.stdout)
    if result.returncode != 0 or not version:
        raise SizingError("ngspice -v gives no version")
    return pdk_root, version[0], read_corners(CORNER_FILE.read_text()), read_ladder(LADDER_FILE.read_text())


def main():
    start = time.monotonic()
    try:
        pdk_root, version, corners, ladder = read_inputs()

        # two corners at a time, one ngspice thread each
        with ThreadPoolExecutor(max_workers=2) as pool:
            runs = [pool.submit(run_corner, corner, pdk_root, ladder.segment, BUILD / corner.name)
                    for corner in corners]
            results = [(corner, run.result()) for corner, run in zip(corners, runs)]
        text = document(results, version, ladder)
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
