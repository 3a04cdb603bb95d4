#!/usr/bin/env python3
"""Device area of each cell, and its area estimated from the drawn blocks' ratio of drawn area to it."""
import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PARAMETER = re.compile(r"^([a-z]+)=([0-9.eE+-]+)$")
MOS = re.compile(r"^sky130_fd_pr__[np]fet_")
PASSIVE = re.compile(r"^sky130_fd_pr__(res_|cap_mim)")
LEF_SIZE = re.compile(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;")


class AreaError(Exception):
    pass


def device_area(text, where="netlist"):
    """Transistor and passive device areas in um2 of one flat subcircuit.

    A transistor counts its gate (w x l) and its source and drain diffusion (as + ad), a kit
    resistor or MIM capacitor its body (w x l).
    """
    transistors = passives = 0.0
    devices = 0
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*") or line.startswith("."):
            continue
        if line.startswith("+"):
            raise AreaError(f"{where}:{number}: continuation lines are not read")
        fields = line.split()
        if fields[0][0] in "cCrR":
            continue
        if fields[0][0] not in "xX":
            raise AreaError(f"{where}:{number}: unexpected element {fields[0]}")
        model = next((f for f in fields[1:] if f.startswith("sky130_fd_pr__")), None)
        if model is None:
            raise AreaError(f"{where}:{number}: instance of no kit device")
        values = {}
        for field in fields[fields.index(model) + 1:]:
            match = PARAMETER.match(field)
            if not match:
                raise AreaError(f"{where}:{number}: cannot read parameter {field}")
            values[match.group(1)] = float(match.group(2))
        for name in ("w", "l"):
            if name not in values:
                raise AreaError(f"{where}:{number}: {model} has no {name}")
        if MOS.match(model):
            if "as" not in values or "ad" not in values:
                raise AreaError(f"{where}:{number}: {model} has no as or ad")
            transistors += values["w"] * values["l"] + values["as"] + values["ad"]
        elif PASSIVE.match(model):
            passives += values["w"] * values["l"]
        else:
            raise AreaError(f"{where}:{number}: unknown kit device {model}")
        devices += 1
    if devices == 0:
        raise AreaError(f"{where}: no devices")
    return transistors, passives


def joined_lines(text):
    """(line number, line) with comments dropped and continuation lines joined."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split(";")[0].strip()
        if line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise AreaError(f"line {number}: continuation of nothing")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        elif line:
            lines.append((number, line))
    return lines


def instance_counts(texts, top, leaves):
    """How many times each leaf cell is placed under top, through the subcircuits of texts."""
    bodies = {}
    current = None
    for where, text in texts:
        for number, line in joined_lines(text):
            lower = line.lower()
            if lower.startswith(".subckt"):
                current = line.split()[1]
                bodies[current] = []
            elif lower.startswith(".ends"):
                current = None
            elif current and line[0] in "xX":
                names = [f for f in line.split()[1:] if "=" not in f]
                if not names:
                    raise AreaError(f"{where}:{number}: instance with no subcircuit")
                bodies[current].append(names[-1])
    if top not in bodies:
        raise AreaError(f"no subcircuit {top}")

    counts = {}

    def walk(name, times, path):
        if name in path:
            raise AreaError(f"{name} contains itself")
        for child in bodies[name]:
            if child in leaves:
                counts[child] = counts.get(child, 0) + times
            elif child in bodies:
                walk(child, times, path + (name,))
            else:
                raise AreaError(f"{name} places {child}, which is neither a cell nor a subcircuit")

    walk(top, 1, ())
    return counts


def lef_area(text, where="LEF"):
    for line in text.splitlines():
        match = LEF_SIZE.match(line)
        if match:
            return float(match.group(1)) * float(match.group(2))
    raise AreaError(f"{where}: no SIZE statement")


def estimate(cells, drawn):
    """Rows (cell, device um2, low um2, high um2, source) of every cell.

    cells maps a name to its (transistor, passive) device areas. An undrawn cell is estimated
    between the lowest and the highest ratio of drawn area to device area among the drawn cells,
    except that its passives take the lowest ratio at both ends: a resistor or capacitor body
    needs little wiring beside it.
    """
    if not drawn:
        raise AreaError("no drawn cell to take the ratio from")
    ratios = {name: drawn[name] / sum(cells[name]) for name in drawn}
    low, high = min(ratios.values()), max(ratios.values())
    rows = []
    for name in sorted(cells):
        transistors, passives = cells[name]
        devices = transistors + passives
        if name in drawn:
            rows.append((name, devices, drawn[name], drawn[name], "drawn"))
        else:
            rows.append((name, devices, devices * low, transistors * high + passives * low,
                         "estimate"))
    return ratios, rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cells", default=str(ROOT / "cells"))
    parser.add_argument("--layout", default=str(ROOT / "build" / "layout"))
    parser.add_argument("--drawn", nargs="+", default=["padmon", "bstlatch"])
    parser.add_argument("--hierarchy", nargs="+",
                        default=[str(ROOT / "lane" / name) for name in
                                 ("lane.spice", "txslice.spice", "rxslice.spice", "zqcal.spice")])
    parser.add_argument("--tops", nargs="+", default=["lane", "zqcal"])
    parser.add_argument("--extra", nargs="*", default=["relring"],
                        help="cells placed once beside the tops")
    args = parser.parse_args()

    cells = {}
    for path in sorted(Path(args.cells).glob("*.spice")):
        cells[path.stem] = device_area(path.read_text(), str(path))
    drawn = {}
    for name in args.drawn:
        lef = Path(args.layout) / f"{name}.lef"
        if not lef.is_file():
            raise AreaError(f"no abstract {lef} (make layout)")
        if name not in cells:
            raise AreaError(f"drawn cell {name} has no schematic")
        drawn[name] = lef_area(lef.read_text(), str(lef))

    ratios, rows = estimate(cells, drawn)
    for name, ratio in ratios.items():
        print(f"ratio_{name} = {ratio:.2f}")
    print("| cell | device area (um2) | area (um2) | source |")
    print("|---|---|---|---|")
    for name, devices, low, high, source in rows:
        area = f"{low:.0f}" if source == "drawn" else f"{low:.0f} to {high:.0f}"
        print(f"| {name} | {devices:.1f} | {area} | {source} |")

    texts = []
    for name in args.hierarchy:
        path = Path(name)
        if not path.is_file():
            raise AreaError(f"no netlist {path}")
        texts.append((str(path), path.read_text()))
    counts = {}
    for top in args.tops:
        for name, times in instance_counts(texts, top, set(cells)).items():
            counts[name] = counts.get(name, 0) + times
    for name in args.extra:
        if name not in cells:
            raise AreaError(f"extra cell {name} has no schematic")
        counts[name] = counts.get(name, 0) + 1
    placed = {row[0]: row for row in rows}
    low = sum(times * placed[name][2] for name, times in counts.items())
    high = sum(times * placed[name][3] for name, times in counts.items())
    print("placed: " + ", ".join(f"{name} x{times}" for name, times in sorted(counts.items())))
    print(f"analog_area_low_um2 = {low:.0f}")
    print(f"analog_area_high_um2 = {high:.0f}")


if __name__ == "__main__":
    try:
        main()
    except AreaError as problem:
        print(f"device_area: {problem}", file=sys.stderr)
        sys.exit(1)
