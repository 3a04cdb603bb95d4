#!/usr/bin/env python3
"""Loads of the logic's outputs: input charge of the analog pins they reach, fan-out and wire.

As a signoff command bench it measures each pin's charge over a full swing and prints
cin_<cell>__<pin>_ff. With --write it reads those printouts and writes the set_load lines.
"""
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LOGIC = ROOT / "rtl" / "dobbit_phy.sv"
NETLISTS = [ROOT / "lane" / name for name in ("lane.spice", "txslice.spice", "rxslice.spice", "zqcal.spice")]
CELLS = ROOT / "cells"
SDC = ROOT / "flow" / "port_loads.sdc"

# pins of each cell in the fixture: measured, following the fixture's level, fixed bias (fraction
# of the supply, or a current), and outputs
FIXTURES = {
    "ser2": {"measure": ["da", "db"], "follow": ["clk200"]},
    "drv_leg": {"measure": ["oe", "term"] + [f"p{i}" for i in range(6)] + [f"n{i}" for i in range(6)],
                "follow": ["d"], "fixed": {"pad": 0.5}},
    "bstlatch": {"measure": ["en", "r0", "r1", "r2", "s0", "s1", "s2", "s3"], "follow": ["din", "mon"]},
    "dly": {"measure": [f"c{i}" for i in range(7)], "follow": ["in"]},
    "vrefdac": {"measure": [f"c{i}" for i in range(5)]},
    "rxstrobe": {"measure": ["gate"], "fixed": {"dqs": 0.5, "vref": 0.5, "ibias": "50u"}},
    "rxdiv": {"measure": ["en"], "follow": ["clk"]},
    "relring": {"measure": ["en"]},
    "zqswap": {"measure": ["sel", "swap"], "fixed": {"zq": 0.5, "mid": 0.5, "vref": 0.5}},
    "slicer": {"measure": ["clk"], "fixed": {"inp": 0.5, "inn": 0.47}},
}
LEVELS = ("low", "high")
SLOT = 3e-9
START = 1e-9
EDGE = 50e-12
BEFORE = 30e-12

# Outputs that reach no lane netlist: the write strobe is serialised and driven by a copy of the
# transmit slice, so its bits load like d and its enable like oe; relring_en drives the ring alone.
ALIKE = {"dqs_d": "d", "dqs_oe": "oe"}
OWN_BLOCK = {"relring_en": [("relring", "en")]}
# outputs to the controller's own flops, which sit beside the logic
CONTROLLER = {"rdata", "rdata_valid", "reg_rdata", "rd_cmd"}

# Route from the logic's edge to the blocks, and a short branch for each pin it reaches
ROUTE_FF = 20.0
BRANCH_FF = 2.0

FIGURE = re.compile(r"^cin_(\w+?)__(\w+)_ff\s*=\s*(\S+)\s*$")
CHARGE = re.compile(r"^(q_\w+)\s*=\s*(\S+)")


class LoadError(Exception):
    pass


# logic ports

def logic_outputs(text):
    """Output bits of the logic top, in port order: [(port, index or None)]."""
    bits = []
    for match in re.finditer(r"^\s*output\s+logic\s*(\[(\d+):(\d+)\])?\s*(\w+)", text, re.M):
        if match.group(1):
            high, low = int(match.group(2)), int(match.group(3))
            bits += [(match.group(4), i) for i in range(low, high + 1)]
        else:
            bits.append((match.group(4), None))
    if not bits:
        raise LoadError("the logic top has no output ports")
    return bits


def port_name(port, index):
    return port if index is None else f"{port}[{index}]"


def net_name(port, index):
    return port if index is None else f"{port}{index}"


# netlists

def subckts(text):
    """Subcircuits of a netlist: name -> (ports, element lines)."""
    joined = re.sub(r"\n\+", " ", text)
    found, current = {}, None
    for line in joined.splitlines():
        fields = line.split(";")[0].split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            current = fields[1]
            found[current] = (fields[2:], [])
        elif keyword == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(fields)
    return found


def parse_cap(value):
    scale = {"f": 1.0, "p": 1e3, "n": 1e6}
    match = re.fullmatch(r"([0-9.]+(?:e-?\d+)?)([fpn])?", value.lower())
    if not match:
        raise LoadError(f"capacitor value {value} is not understood")
    return float(match.group(1)) * (scale[match.group(2)] if match.group(2) else 1e15)


def trace(circuits, leaves, name, net):
    """Cell pins and wire capacitance (fF) on a net of subcircuit name, through the hierarchy."""
    pins, wire = [], 0.0
    for fields in circuits[name][1]:
        kind = fields[0][0].lower()
        if kind == "c" and net in fields[1:3]:
            wire += parse_cap(fields[3])
        elif kind == "x":
            nodes = [field for field in fields[1:] if "=" not in field]
            model, nodes = nodes[-1], nodes[:-1]
            for position, node in enumerate(nodes):
                if node != net:
                    continue
                if model in circuits:
                    inner = circuits[model][0][position]
                    more, extra = trace(circuits, leaves, model, inner)
                    pins += more
                    wire += extra
                elif model in leaves:
                    pins.append((model, leaves[model][position]))
                else:
                    raise LoadError(f"{name}: instance {fields[0]} of unknown {model}")
    return pins, wire


def fan_out(outputs, circuits, leaves, tops=("lane", "zqcal")):
    """Cell pins and netlist wire of every output bit; controller outputs are left out."""
    result = {}
    for port, index in outputs:
        if port in CONTROLLER:
            continue
        source = ALIKE.get(port, port)
        if port in OWN_BLOCK:
            result[(port, index)] = (list(OWN_BLOCK[port]), 0.0)
            continue
        net = net_name(source, index)
        for top in tops:
            if net in circuits[top][0]:
                pins, wire = trace(circuits, leaves, top, net)
                if not pins:
                    raise LoadError(f"{port_name(port, index)} reaches no cell pin in {top}")
                result[(port, index)] = (pins, wire)
                break
        else:
            raise LoadError(f"output {port_name(port, index)} reaches no analog block")
    return result


def loads(fan, cin):
    """Load of each output bit in fF: pins, the netlist's own wire, route and branches."""
    result = {}
    for bit, (pins, wire) in fan.items():
        total = wire + ROUTE_FF + BRANCH_FF * len(pins)
        for pin in pins:
            if pin not in cin:
                raise LoadError(f"no measured input charge for {pin[0]}.{pin[1]}")
            total += cin[pin]
        result[bit] = total
    return result


# measurement

def fixture(header, netlist, fixtures):
    """Deck with each cell twice, its other inputs low and high, every measured pin pulsed once."""
    leaves = {name: ports for name, (ports, _) in subckts(Path(netlist).read_text()).items()}
    lines = ["Dobbit port loads: input charge of the pins the logic drives",
             f".include {header}", f".include {netlist}", "", "Vdd vdd 0 {vdd}", "Vss vss 0 0", ""]
    measures, stop = [], START
    for cell, plan in fixtures.items():
        if cell not in leaves:
            raise LoadError(f"cell {cell} is not in the netlist")
        ports = leaves[cell]
        for level in LEVELS:
            instance = f"{cell}_{level}"
            nodes = []
            for port in ports:
                node = f"{instance}_{port}"
                if port in ("vdd", "vss"):
                    node = port
                elif port in plan["measure"]:
                    slot = plan["measure"].index(port)
                    rise = START + SLOT * slot
                    fall = rise + SLOT / 2
                    lines.append(f"V{node} {node} 0 PWL(0 0 {rise - EDGE / 2:.4e} 0 {rise + EDGE / 2:.4e} {{vdd}} "
                                 f"{fall - EDGE / 2:.4e} {{vdd}} {fall + EDGE / 2:.4e} 0)")
                    for edge, when in (("r", rise), ("f", fall)):
                        measures.append(f"meas tran q_{node}_{edge} integ i(V{node}) "
                                        f"from={when - BEFORE:.4e} to={when + SLOT / 2 - BEFORE:.4e}")
                    stop = max(stop, fall + SLOT / 2)
                elif port in plan.get("follow", []):
                    lines.append(f"V{node} {node} 0 {'{vdd}' if level == 'high' else 0}")
                elif port in plan.get("fixed", {}):
                    value = plan["fixed"][port]
                    if isinstance(value, str):
                        lines.append(f"I{node} vdd {node} {value}")
                    else:
                        lines.append(f"V{node} {node} 0 {{vdd*{value}}}")
                else:
                    lines.append(f"C{node} {node} vss 1f")
                nodes.append(node)
            lines.append(f"X{instance} {' '.join(nodes)} {cell}")
        lines.append("")
    lines += [".control", "set num_threads=1", f"tran 2p {stop:.4e} 0 10p", *measures, ".endc", ".end", ""]
    return "\n".join(lines)


def charges(text):
    """q_<node>_<edge> measures of an ngspice log, in coulombs."""
    found = {}
    for line in text.splitlines():
        match = CHARGE.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise LoadError(f"measure {match.group(1)} is not a number: {line.strip()}") from None
    return found


def input_caps(found, vdd, fixtures=FIXTURES):
    """Largest charge over swing of each measured pin, both fixtures and both edges, in fF.

    ngspice gives a source's current positive into its plus node, so a rising edge that charges
    the pin integrates negative and a falling one positive.
    """
    caps = {}
    for cell, plan in fixtures.items():
        for pin in plan["measure"]:
            worst = 0.0
            for level in LEVELS:
                for edge, sign in (("r", -1.0), ("f", 1.0)):
                    name = f"q_{cell}_{level}_{pin}_{edge}"
                    if name not in found:
                        raise LoadError(f"ngspice printed no {name}")
                    charge = sign * found[name]
                    if charge <= 0:
                        raise LoadError(f"{name} = {found[name]:.3e} C has the wrong sign")
                    worst = max(worst, charge / vdd * 1e15)
            caps[(cell, pin)] = worst
    return caps


def measure():
    try:
        work = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        raise LoadError(f"{missing.args[0]} is not set: run this as a signoff command bench") from None
    # one deck a cell, two at a time, so the large cells run only as long as their own pulses
    cells = list(FIXTURES)
    text = ""
    for pair in (cells[i:i + 2] for i in range(0, len(cells), 2)):
        running = []
        for cell in pair:
            name = f"port_loads_{cell}"
            (work / f"{name}.sp").write_text(fixture(header, netlist, {cell: FIXTURES[cell]}))
            log = open(work / f"{name}.log", "w")
            running.append((name, log, subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=work,
                                                        stdout=log, stderr=subprocess.STDOUT)))
        for name, log, process in running:
            code = process.wait()
            log.close()
            printed = (work / f"{name}.log").read_text(errors="replace")
            lowered = printed.lower()
            problem = next((sign for sign in ("error", "timestep too small", "aborted") if sign in lowered), None)
            if code != 0 or problem:
                raise LoadError(f"{name}: ngspice exit {code}, {problem or 'no message'}; see {work / name}.log")
            text += printed
    for (cell, pin), value in input_caps(charges(text), vdd).items():
        print(f"cin_{cell}__{pin}_ff = {value:.4g}")


# writing

def read_caps(text):
    """cin figures of one bench printout; a cin line that does not parse fails."""
    caps = {}
    for line in text.splitlines():
        if not line.startswith("cin_"):
            continue
        match = FIGURE.match(line.strip())
        if not match:
            raise LoadError(f"unreadable line: {line.strip()}")
        try:
            caps[(match.group(1), match.group(2))] = float(match.group(3))
        except ValueError:
            raise LoadError(f"not a number: {line.strip()}") from None
    expected = {(cell, pin) for cell, plan in FIXTURES.items() for pin in plan["measure"]}
    missing = sorted(expected - set(caps))
    if missing:
        raise LoadError(f"no figure for {', '.join(f'{c}.{p}' for c, p in missing)}")
    return caps


def worst_caps(printouts):
    caps = {}
    for text in printouts:
        for pin, value in read_caps(text).items():
            caps[pin] = max(caps.get(pin, 0.0), value)
    if not caps:
        raise LoadError("no printout to read")
    return caps


def sdc_text(outputs, load, source_line):
    lines = [f"# Generated by benches/port_loads.py {source_line}; do not edit",
             "# load of each logic output in pF, rounded up: measured input charge of the analog pins it reaches,",
             f"# the lane's own wire capacitors, {ROUTE_FF:g} fF of route and {BRANCH_FF:g} fF for each pin",
             "# The lane has no transistor write strobe yet, so dqs_d and dqs_oe are loaded as d and oe,",
             "# as by a copy of the transmit slice."]
    for port, index in outputs:
        if (port, index) in load:
            tenths = math.ceil(load[(port, index)] * 10 - 1e-6)
            lines.append(f"set_load {tenths / 1e4:.4f} [get_ports {{{port_name(port, index)}}}]")
    return "\n".join(lines) + "\n"


def write(logs, label, target):
    outputs = logic_outputs(LOGIC.read_text())
    circuits = {}
    for path in NETLISTS:
        circuits |= subckts(path.read_text())
    leaves = {}
    for path in sorted(CELLS.glob("*.spice")):
        leaves |= {name: ports for name, (ports, _) in subckts(path.read_text()).items()}
    printouts = []
    for log in logs:
        try:
            printouts.append(Path(log).read_text())
        except OSError as error:
            raise LoadError(f"cannot read {log}: {error}") from None
    load = loads(fan_out(outputs, circuits, leaves), worst_caps(printouts))
    Path(target).write_text(sdc_text(outputs, load, label))
    for port, index in outputs:
        if (port, index) in load:
            print(f"{port_name(port, index)}: {load[(port, index)]:.1f} fF")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--write", nargs="+", metavar="LOG", help="bench printouts to take the largest load from")
    parser.add_argument("--label", default="", help="what the printouts came from, for the file's first line")
    parser.add_argument("--out", default=str(SDC))
    args = parser.parse_args()
    if args.write:
        write(args.write, args.label or "from " + ", ".join(args.write), args.out)
    else:
        measure()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except LoadError as error:
        print(f"port loads: {error}", file=sys.stderr)
        sys.exit(1)
