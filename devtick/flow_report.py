"""Figures of the stock OpenROAD flow of devtick_trim, from its own reports: python3 -m devtick.flow_report [WORK_HOME]."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PLATFORM = "sky130hd"
DESIGN = "devtick_trim"
VARIANT = "base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

ROUTE_JSON = "5_2_route.json"
FINAL_JSON = "6_report.json"
SLACK_REPORT = "6_corner_slack.rpt"

ROUTE_DRC = "detailedroute__route__drc_errors"
FINAL_WS = {"setup": "finish__timing__setup__ws", "hold": "finish__timing__hold__ws"}
STDCELL_COUNT = "finish__design__instance__count__stdcell"
STDCELL_AREA = "finish__design__instance__area__stdcell"
CLASS_COUNT = "finish__design__instance__count__class:"
CLASS_AREA = "finish__design__instance__area__class:"
# physical-only cells inside the stdcell totals, which hold no logic (fill cells are outside them)
PHYSICAL_CLASSES = ("tap_cell", "endcap_cell")

# OpenSTA gives about 1e30 for a corner with no constrained path
UNCONSTRAINED = 1e29
# the report's four decimals against the metrics' own rounding
AGREE_NS = 0.002

SLACK_LINE = re.compile(r"^(\S+)\s+(setup|hold)\s+(\S+)$")


class FlowReportError(ValueError):
    pass


def _number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise FlowReportError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise FlowReportError(f"{where}: {text!r} is not a finite number")
    return value


def read_metrics(path):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"{path}: missing (has the flow run to its end? flow/run.sh)")
    try:
        data = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise FlowReportError(f"{path}: not readable as JSON ({error})") from None
    if not isinstance(data, dict):
        raise FlowReportError(f"{path}: not a JSON object of metrics")
    return data


def metric(data, key, path):
    if key not in data:
        raise FlowReportError(f"{path}: no {key}")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float, str)):
        raise FlowReportError(f"{path}: {key} is {value!r}, not a number")
    return _number(value, f"{path}: {key}")


def read_corner_slacks(path):
    """{(corner, check): slack_ns} from the report that flow/final_corners.tcl writes."""
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"{path}: missing (flow/final_corners.tcl writes it after the final report)")
    slacks = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        where = f"{path}:{number}"
        match = SLACK_LINE.match(line)
        if not match:
            raise FlowReportError(f"{where}: can't parse {line!r} (expected 'CORNER setup|hold SLACK')")
        corner, check, text = match.groups()
        if corner not in CORNERS:
            raise FlowReportError(f"{where}: unknown corner {corner!r} (expected one of {', '.join(CORNERS)})")
        if (corner, check) in slacks:
            raise FlowReportError(f"{where}: {corner} {check} given twice")
        value = _number(text, where)
        if abs(value) >= UNCONSTRAINED:
            raise FlowReportError(f"{where}: {corner} {check} slack {text} means no constrained path")
        slacks[corner, check] = value
    for corner in CORNERS:
        for check in CHECKS:
            if (corner, check) not in slacks:
                raise FlowReportError(f"{path}: no {check} slack for the {corner} corner")
    return slacks


def logic_cells(data, path):
    """(area_um2, cells) of the standard cells less the physical-only ones."""
    area = metric(data, STDCELL_AREA, path)
    count = metric(data, STDCELL_COUNT, path)
    for name in PHYSICAL_CLASSES:
        if CLASS_COUNT + name in data:
            count -= metric(data, CLASS_COUNT + name, path)
            area -= metric(data, CLASS_AREA + name, path)
    if count <= 0 or area <= 0:
        raise FlowReportError(f"{path}: no logic cells left after taking out {', '.join(PHYSICAL_CLASSES)}")
    if count != int(count):
        raise FlowReportError(f"{path}: cell count {count} is not whole")
    return area, int(count)


# Synchroniser stages in the synthesised netlist
# Yosys writes it flat, as kit cells joined by one-bit nets. Every net that leaves a flop on another
# clock, and every asynchronous input, must enter the reference domain through two flops in a row
# with nothing between them but buffers.
SYNTH_NETLISTS = ("1_2_yosys.v", "1_synth.v")
DESTINATION_CLOCK = "clk_ref"
ASYNC_INPUTS = ("en", "start")
SYNC_STAGES = 2
# output pins of the sky130_fd_sc_hd cells; every other pin is an input
OUTPUT_PINS = frozenset(("X", "Y", "Q", "Q_N", "Z", "COUT", "SUM", "HI", "LO", "GCLK"))

NETLIST_TOKEN = re.compile(r"\\\S+|\(\*|\*\)|[A-Za-z_][A-Za-z0-9_$]*|\d+'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+|\d+|\S")
IDENTIFIER = re.compile(r"\\?[A-Za-z_]\S*")
CONSTANT = re.compile(r"\d+'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+")


def _netlist_statements(text, path):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    statement = []
    attribute = False
    for token in NETLIST_TOKEN.findall(text):
        if token == "(*":
            attribute = True
        elif token == "*)":
            if not attribute:
                raise FlowReportError(f"{path}: '*)' outside an attribute")
            attribute = False
        elif attribute:
            continue
        elif token in (";", "endmodule"):
            if statement:
                yield statement
            statement = []
            if token == "endmodule":
                yield [token]
        else:
            statement.append(token)
    if attribute or statement:
        raise FlowReportError(f"{path}: the netlist ends inside a statement")


def _identifier(token):
    return token[1:] if token.startswith("\\") else token


class Netlist:
    """Ports, cells and assignments of one flat module."""

    def __init__(self, path):
        self.path = path
        self.inputs = set()
        self.buses = set()
        self.cells = {}
        self.aliases = {}

    def net(self, parts, where):
        """The one-bit net of a connection: a name, a bit of a bus or a constant (None when open)."""
        if not parts:
            return None
        if len(parts) == 1 and CONSTANT.fullmatch(parts[0]):
            return "constant"
        if len(parts) == 1 and IDENTIFIER.fullmatch(parts[0]):
            name = _identifier(parts[0])
            if name in self.buses:
                raise FlowReportError(f"{self.path}: {where}: the bus {name} on one bit")
            return name
        if len(parts) == 4 and IDENTIFIER.fullmatch(parts[0]) and parts[1:4:2] == ["[", "]"] and parts[2].isdigit():
            return f"{_identifier(parts[0])}[{parts[2]}]"
        raise FlowReportError(f"{self.path}: {where}: can't read the net {' '.join(parts)!r}")

    def declare(self, statement):
        kind, names = statement[0], statement[1:]
        bits = None
        if names[:1] == ["["]:
            if len(names) < 5 or names[2] != ":" or names[4] != "]" or not (names[1].isdigit() and names[3].isdigit()):
                raise FlowReportError(f"{self.path}: can't read the range in {' '.join(statement)!r}")
            bits = range(min(int(names[1]), int(names[3])), max(int(names[1]), int(names[3])) + 1)
            names = names[5:]
        for token in names:
            if token == ",":
                continue
            if not IDENTIFIER.fullmatch(token):
                raise FlowReportError(f"{self.path}: can't read the declaration {' '.join(statement)!r}")
            name = _identifier(token)
            if kind == "inout":
                raise FlowReportError(f"{self.path}: inout {name}, whose direction the check can't tell")
            if bits is not None:
                self.buses.add(name)
            if kind == "input":
                self.inputs.update([f"{name}[{bit}]" for bit in bits] if bits is not None else [name])

    def assign(self, statement):
        if "=" not in statement:
            raise FlowReportError(f"{self.path}: can't read {' '.join(statement)!r}")
        split = statement.index("=")
        target = self.net(statement[1:split], "assign")
        source = self.net(statement[split + 1:], "assign")
        if target in (None, "constant") or source is None or target in self.aliases:
            raise FlowReportError(f"{self.path}: can't read {' '.join(statement)!r}")
        self.aliases[target] = source

    def instance(self, statement):
        cell, name, body = statement[0], _identifier(statement[1]), statement[2:]
        where = f"instance {name}"
        if len(body) < 2 or body[0] != "(" or body[-1] != ")":
            raise FlowReportError(f"{self.path}: can't read {where} of {cell}")
        body = body[1:-1]
        pins = {}
        position = 0
        while position < len(body):
            if body[position] == ",":
                position += 1
                continue
            if body[position] != "." or body[position + 2:position + 3] != ["("] or ")" not in body[position + 3:]:
                raise FlowReportError(f"{self.path}: {where}: can't read its pins (connected by name?)")
            pin = body[position + 1]
            close = body.index(")", position + 3)
            net = self.net(body[position + 3:close], f"{where} pin {pin}")
            if net is not None:
                pins[pin] = net
            position = close + 1
        if name in self.cells:
            raise FlowReportError(f"{self.path}: {where} given twice")
        self.cells[name] = (cell, pins)

    def resolve(self, net):
        seen = set()
        while net in self.aliases:
            if net in seen:
                raise FlowReportError(f"{self.path}: assignments loop through {net}")
            seen.add(net)
            net = self.aliases[net]
        return net


def read_netlist(path, design=DESIGN):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"{path}: missing (has the flow's synthesis run? flow/run.sh)")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise FlowReportError(f"{path}: not readable ({error})") from None
    netlist = Netlist(path)
    modules = []
    inside = False
    for statement in _netlist_statements(text, path):
        head = statement[0]
        if head == "module":
            if inside or len(statement) < 2:
                raise FlowReportError(f"{path}: can't read {' '.join(statement[:3])!r}")
            modules.append(_identifier(statement[1]))
            inside = True
        elif head == "endmodule":
            if not inside:
                raise FlowReportError(f"{path}: endmodule outside a module")
            inside = False
        elif not inside:
            raise FlowReportError(f"{path}: {' '.join(statement[:3])!r} outside a module")
        elif modules[-1] != design:
            continue
        elif head in ("input", "output", "inout", "wire"):
            netlist.declare(statement)
        elif head == "assign":
            netlist.assign(statement)
        elif len(statement) >= 2 and IDENTIFIER.fullmatch(head):
            netlist.instance(statement)
        else:
            raise FlowReportError(f"{path}: can't read {' '.join(statement[:4])!r}")
    if inside:
        raise FlowReportError(f"{path}: module {modules[-1]} has no endmodule")
    if design not in modules:
        raise FlowReportError(f"{path}: no module {design}")
    for cell, _ in netlist.cells.values():
        if cell in modules:
            raise FlowReportError(f"{path}: {design} instantiates the module {cell}, so the netlist is not flat")
    if not netlist.cells:
        raise FlowReportError(f"{path}: module {design} has no cells")
    return netlist


class Connectivity:
    """Drivers and loads of every net, and the clock port behind every flop."""

    def __init__(self, netlist):
        self.path = netlist.path
        self.inputs = netlist.inputs
        self.cells = {}
        self.drivers = {}
        self.loads = {}
        for name, (cell, pins) in netlist.cells.items():
            pins = {pin: netlist.resolve(net) for pin, net in pins.items()}
            self.cells[name] = (cell, pins)
            for pin, net in pins.items():
                if pin not in OUTPUT_PINS:
                    self.loads.setdefault(net, []).append((name, pin))
                elif net in self.drivers or net in self.inputs:
                    raise FlowReportError(f"{self.path}: net {net} has two drivers")
                else:
                    self.drivers[net] = (name, pin)
        self.clocks = {name: self.clock_port(pins["CLK"], name)
                       for name, (_, pins) in self.cells.items() if "CLK" in pins}

    def clock_port(self, net, flop):
        # through the clock tree's buffers and inverters, and clock gates
        for _ in range(64):
            if net in self.inputs:
                return net
            if net not in self.drivers:
                raise FlowReportError(f"{self.path}: the clock of {flop} comes from no port or cell")
            name, pin = self.drivers[net]
            cell, pins = self.cells[name]
            inputs = [other for other in pins if other not in OUTPUT_PINS]
            if pin == "GCLK" and "CLK" in pins:
                net = pins["CLK"]
            elif inputs == ["A"]:
                net = pins["A"]
            else:
                raise FlowReportError(f"{self.path}: can't trace the clock of {flop} through {cell} {name}")
        raise FlowReportError(f"{self.path}: the clock of {flop} is not traced within 64 cells")

    def outputs(self, name):
        return [net for pin, net in self.cells[name][1].items() if pin in OUTPUT_PINS]

    def direct_loads(self, net):
        """Loads of a net, seen through plain buffers."""
        loads, nets, seen = [], [net], set()
        while nets:
            net = nets.pop()
            if net in seen:
                continue
            seen.add(net)
            for name, pin in self.loads.get(net, []):
                if set(self.cells[name][1]) == {"A", "X"}:
                    nets.extend(self.outputs(name))
                else:
                    loads.append((name, pin))
        return loads

    def reached_flops(self, net):
        """{flop: reached on its D pin through buffers alone} for the flops that a net reaches through logic."""
        direct = {name for name, pin in self.direct_loads(net) if name in self.clocks and pin == "D"}
        reached, nets, seen = set(), [net], set()
        while nets:
            net = nets.pop()
            if net in seen:
                continue
            seen.add(net)
            for name, _ in self.loads.get(net, []):
                if name in self.clocks:
                    reached.add(name)
                else:
                    nets.extend(self.outputs(name))
        return {name: name in direct for name in reached}


def sync_stages(path, destination=DESTINATION_CLOCK, async_inputs=ASYNC_INPUTS):
    """(missing stages, crossing bits, notes) over every bit that crosses into the destination clock."""
    graph = Connectivity(read_netlist(path))
    if destination not in graph.inputs:
        raise FlowReportError(f"{path}: no input {destination}")

    sources = []
    for port in async_inputs:
        if port not in graph.inputs:
            raise FlowReportError(f"{path}: no input {port}, so its synchroniser can't be found")
        sources.append((port, None))
    for name, clock in sorted(graph.clocks.items()):
        if clock != destination:
            sources.extend((net, clock) for net in graph.outputs(name))

    missing = 0
    bits = 0
    notes = []
    crossed = set()
    for net, clock in sources:
        reached = {name: direct for name, direct in graph.reached_flops(net).items() if graph.clocks[name] != clock}
        if not reached:
            if clock is None:
                raise FlowReportError(f"{path}: input {net} reaches no flop, so its synchroniser can't be found")
            continue
        bits += 1
        crossed.add(clock)
        worst = SYNC_STAGES
        for name, direct in sorted(reached.items()):
            stages = 0
            if direct and graph.clocks[name] == destination:
                stages = 1
                loads = [load for output in graph.outputs(name) for load in graph.direct_loads(output)]
                if loads and all(pin == "D" and graph.clocks.get(load) == destination for load, pin in loads):
                    stages = 2
            if stages < worst:
                worst = stages
                notes.append(f"{net} enters {graph.clocks[name]} at {name} through {stages} of "
                             f"{SYNC_STAGES} synchroniser flops")
        missing += SYNC_STAGES - worst

    uncrossed = sorted(set(graph.clocks.values()) - {destination} - crossed)
    if uncrossed:
        raise FlowReportError(f"{path}: no flop on {uncrossed[0]} reaches {destination}, "
                              f"so the synchroniser from {uncrossed[0]} can't be found")
    return missing, bits, notes


def synth_netlist(work):
    results = Path(work) / "results" / PLATFORM / DESIGN / VARIANT
    for name in SYNTH_NETLISTS:
        if (results / name).is_file():
            return results / name
    raise FlowReportError(f"{results}: synthesised netlist missing ({' or '.join(SYNTH_NETLISTS)}; "
                          f"has the flow run? flow/run.sh)")


def figures(work, notes=None):
    work = Path(work)
    logs = work / "logs" / PLATFORM / DESIGN / VARIANT
    reports = work / "reports" / PLATFORM / DESIGN / VARIANT

    route_path = logs / ROUTE_JSON
    violations = metric(read_metrics(route_path), ROUTE_DRC, route_path)
    if violations < 0 or violations != int(violations):
        raise FlowReportError(f"{route_path}: {ROUTE_DRC} is {violations}, not a count")

    final_path = logs / FINAL_JSON
    final = read_metrics(final_path)
    slacks = read_corner_slacks(reports / SLACK_REPORT)
    worst = {check: min(slacks[corner, check] for corner in CORNERS) for check in CHECKS}
    for check in CHECKS:
        flow_ws = metric(final, FINAL_WS[check], final_path)
        if abs(flow_ws - worst[check]) > AGREE_NS:
            raise FlowReportError(
                f"{reports / SLACK_REPORT}: worst {check} slack {worst[check]:.4f} ns disagrees with "
                f"{FINAL_WS[check]} = {flow_ws} in {final_path} (a stale report?)"
            )
    area, cells = logic_cells(final, final_path)

    result = {
        "route_violations": int(violations),
        "setup_slack_ns": worst["setup"],
        "hold_slack_ns": worst["hold"],
        "area_um2": area,
        "cells": cells,
    }
    for corner in CORNERS:
        for check in CHECKS:
            result[f"{check}_slack_{corner}_ns"] = slacks[corner, check]

    missing, bits, sync_notes = sync_stages(synth_netlist(work))
    result["sync_missing_stages"] = missing
    result["sync_bits"] = bits
    if notes is not None:
        notes.extend(sync_notes)
    return result


def format_figures(result):
    lines = []
    for name, value in result.items():
        if isinstance(value, int):
            lines.append(f"{name} = {value}")
        elif name == "area_um2":
            lines.append(f"{name} = {value:.2f}")
        else:
            lines.append(f"{name} = {value:.4f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("work", nargs="?", default=str(ROOT / "build" / "flow"),
                        help="the flow's WORK_HOME (default: build/flow of the project)")
    args = parser.parse_args(argv)
    notes = []
    try:
        result = figures(args.work, notes)
    except FlowReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"flow_report: {note}", file=sys.stderr)
    print(format_figures(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
