#!/usr/bin/env python3
"""Behavioural ngspice subcircuit of one model of an IBIS file, at one of its typ, min or max columns."""

import argparse
import re
import sys

import numpy as np

COLUMNS = {"typ": 0, "min": 1, "max": 2}
TABLES = ("pulldown", "pullup", "gnd_clamp", "power_clamp")
# tables whose voltage is taken below the supply
BELOW_SUPPLY = ("pullup", "power_clamp")
SUFFIX = {"T": 1e12, "G": 1e9, "M": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class IbisFormatError(Exception):
    pass


def value(text):
    """An IBIS number ('NA' is None): 12.5mA, 1.0e-3, 0.5410/94.2p as a ratio."""
    text = text.strip()
    if text.upper() == "NA":
        return None
    if "/" in text:
        top, bottom = text.split("/", 1)
        return value(top) / value(bottom)
    match = re.fullmatch(r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)([TGMkmunpf]?)[A-Za-z]*", text)
    if not match:
        raise IbisFormatError(f"'{text}' is not an IBIS number")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def three(fields, where):
    """typ, min, max; a missing or NA min or max takes the typical value."""
    values = [value(field) for field in fields[:3]]
    if not values or values[0] is None:
        raise IbisFormatError(f"{where}: no typical value")
    values += [None] * (3 - len(values))
    return [values[0] if v is None else v for v in values]


class Model:
    def __init__(self, name):
        self.name = name
        self.model_type = None
        self.c_comp = None
        self.voltage_range = None
        self.tables = {}
        self.ramp = {}
        self.waveforms = []

    def supply(self, column):
        if self.voltage_range is None:
            raise IbisFormatError(f"[Model] {self.name} has no [Voltage Range]")
        return self.voltage_range[column]

    @property
    def drives(self):
        return self.model_type.lower() in ("output", "3-state", "i/o")


def keyword_of(line):
    match = re.match(r"^\[([^\]]+)\]\s*(.*)$", line)
    if not match:
        return None, None
    return match.group(1).strip().lower().replace(" ", "_"), match.group(2).strip()


def parse(text):
    """Models of an IBIS file, by name; every table row is read, and a malformed one fails."""
    models, model, section, wave = {}, None, None, None
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("|", 1)[0].rstrip()
        if not line.strip():
            continue
        where = f"line {number}"
        keyword, rest = keyword_of(line)
        if keyword is not None:
            section = keyword
            if keyword == "model":
                if not rest:
                    raise IbisFormatError(f"{where}: [Model] without a name")
                model = models[rest.split()[0]] = Model(rest.split()[0])
            elif keyword == "end":
                break
            elif model is None:
                continue
            elif keyword in ("temperature_range",):
                pass
            elif keyword == "voltage_range":
                model.voltage_range = three(rest.split(), where)
            elif keyword in TABLES:
                model.tables[keyword] = []
            elif keyword in ("rising_waveform", "falling_waveform"):
                wave = {"edge": keyword.split("_")[0], "r_fixture": None, "v_fixture": [None] * 3, "rows": []}
                model.waveforms.append(wave)
            elif keyword in ("model_selector", "component", "model_spec", "ramp", "package", "pin"):
                pass
            continue
        if model is None:
            continue
        fields = line.split()
        if section in ("model", "temperature_range", "voltage_range"):
            assignment = re.match(r"^(\w+)\s*=?\s*(.*)$", line.strip())
            name, rest = assignment.group(1).lower(), assignment.group(2)
            if name == "model_type":
                model.model_type = rest.split()[0]
            elif name == "c_comp":
                model.c_comp = three(rest.split(), where)
        elif section in TABLES:
            if len(fields) < 2:
                raise IbisFormatError(f"{where}: an I-V row needs a voltage and a current")
            model.tables[section].append([value(fields[0])] + three(fields[1:], where))
        elif section == "ramp":
            label = fields[0].lower()
            if label.startswith("dv/dt_"):
                model.ramp[label[-1]] = three(fields[1:], where)
            elif label.startswith("r_load"):
                model.ramp["r_load"] = value(line.split("=", 1)[1])
        elif section in ("rising_waveform", "falling_waveform"):
            if "=" in line:
                name, text_value = (part.strip() for part in line.split("=", 1))
                name = name.lower()
                if name == "r_fixture":
                    wave["r_fixture"] = value(text_value)
                elif name in ("v_fixture", "v_fixture_min", "v_fixture_max"):
                    wave["v_fixture"][("v_fixture", "v_fixture_min", "v_fixture_max").index(name)] = value(text_value)
                continue
            if len(fields) < 2:
                raise IbisFormatError(f"{where}: a waveform row needs a time and a voltage")
            wave["rows"].append([value(fields[0])] + three(fields[1:], where))
    for model in models.values():
        check(model)
    return models


def check(model):
    if not model.model_type:
        raise IbisFormatError(f"[Model] {model.name} has no Model_type")
    if model.c_comp is None:
        raise IbisFormatError(f"[Model] {model.name} has no C_comp")
    model.supply(0)
    for name, rows in model.tables.items():
        if len(rows) < 2:
            raise IbisFormatError(f"[Model] {model.name}: [{name}] has fewer than two rows")
        volts = [row[0] for row in rows]
        if any(b <= a for a, b in zip(volts, volts[1:])) and any(b >= a for a, b in zip(volts, volts[1:])):
            raise IbisFormatError(f"[Model] {model.name}: [{name}] voltages are not monotonic")
    if model.drives and not ({"pulldown", "pullup"} <= set(model.tables)):
        raise IbisFormatError(f"[Model] {model.name} drives but lacks [Pullup] or [Pulldown]")
    for wave in model.waveforms:
        fixture = wave["v_fixture"]
        if wave["r_fixture"] is None or fixture[0] is None or len(wave["rows"]) < 2:
            raise IbisFormatError(f"[Model] {model.name}: a waveform lacks R_fixture, V_fixture or rows")
        wave["v_fixture"] = [fixture[0] if v is None else v for v in fixture]


# I-V tables

def table(model, name, column):
    """(voltages, currents) of a table, voltages rising."""
    rows = sorted(model.tables[name], key=lambda row: row[0])
    return np.array([row[0] for row in rows]), np.array([row[1 + column] for row in rows])


def current(model, name, column, volts):
    """Table current into the pin at the pin voltage."""
    if name not in model.tables:
        return np.zeros_like(np.asarray(volts, dtype=float))
    x, y = table(model, name, column)
    across = model.supply(column) - np.asarray(volts) if name in BELOW_SUPPLY else np.asarray(volts)
    # straight lines past the ends, as ngspice's pwl does
    slope_low = (y[1] - y[0]) / (x[1] - x[0])
    slope_high = (y[-1] - y[-2]) / (x[-1] - x[-2])
    inside = np.interp(across, x, y)
    return np.where(across < x[0], y[0] + slope_low * (across - x[0]),
                    np.where(across > x[-1], y[-1] + slope_high * (across - x[-1]), inside))


def pwl_text(model, name, column):
    x, y = table(model, name, column)
    return ", ".join(f"{a:.6g}, {b:.6g}" for a, b in zip(x, y))


# switching

def switching_tables(model, column):
    """Pull-up and pull-down switching coefficients against time from the edge, for each edge:
    {'rising': (time, ku, kd), 'falling': ...}. Two waveforms of an edge into different fixtures
    give both coefficients; one waveform or none falls back on [Ramp]."""
    result = {}
    for edge in ("rising", "falling"):
        waves = [w for w in model.waveforms if w["edge"] == edge]
        if len(waves) >= 2:
            result[edge] = from_waveforms(model, column, waves[0], waves[1])
        else:
            result[edge] = from_ramp(model, column, edge)
    return result


def from_waveforms(model, column, first, second):
    times = np.array([row[0] for row in first["rows"]])
    if len(second["rows"]) != len(times) or np.any(np.abs(np.array([r[0] for r in second["rows"]]) - times) > 1e-15):
        times_b = np.array([row[0] for row in second["rows"]])
        volts_b = np.interp(times, times_b, [row[1 + column] for row in second["rows"]])
    else:
        volts_b = np.array([row[1 + column] for row in second["rows"]])
    volts_a = np.array([row[1 + column] for row in first["rows"]])
    cap = model.c_comp[column]
    rows = []
    for wave, volts in ((first, volts_a), (second, volts_b)):
        fixture = (wave["v_fixture"][column] - volts) / wave["r_fixture"]
        rest = fixture - current(model, "gnd_clamp", column, volts) - current(model, "power_clamp", column, volts) \
            - cap * np.gradient(volts, times)
        rows.append((current(model, "pullup", column, volts), current(model, "pulldown", column, volts), rest))
    (up_a, down_a, rest_a), (up_b, down_b, rest_b) = rows
    det = up_a * down_b - up_b * down_a
    if np.any(np.abs(det) < 1e-12):
        raise IbisFormatError(f"[Model] {model.name}: the two waveforms of an edge do not separate the pull-up "
                              "from the pull-down")
    ku = (rest_a * down_b - rest_b * down_a) / det
    kd = (up_a * rest_b - up_b * rest_a) / det
    return times, normalise(ku), normalise(kd)


def normalise(k):
    """Stretch a coefficient so that it starts and ends exactly at 0 or 1, as the level it holds."""
    start, end = round(k[0]), round(k[-1])
    if start == end or abs(k[0] - start) > 0.1 or abs(k[-1] - end) > 0.1:
        raise IbisFormatError("a switching coefficient does not run from one level to the other")
    return start + (k - k[0]) * (end - start) / (k[-1] - k[0])


def from_ramp(model, column, edge):
    if edge[0] not in model.ramp:
        raise IbisFormatError(f"[Model] {model.name} has neither two {edge} waveforms nor [Ramp]")
    model_slope = model.ramp[edge[0]][column]
    r_load = model.ramp.get("r_load", 50.0)
    supply = model.supply(column)
    # the 20 to 80% swing of the ramp, as a full swing into R_load, gives the ramp's duration
    swing = supply * r_load / (r_load + 50.0) if model_slope > 0 else supply
    duration = swing / model_slope
    times = np.array([0.0, duration])
    rising = np.array([0.0, 1.0])
    if edge == "rising":
        return times, rising, 1 - rising
    return times, 1 - rising, rising


def switching(model, column, bits, t0, ui, before="0"):
    """PWL points (time, ku, kd) for a bit pattern whose bit k starts at t0 + k ui; the edge tables'
    changes add up, so an edge that starts before the last one settled still follows its table."""
    tables = switching_tables(model, column)
    level = before
    edges = []
    for k, bit in enumerate(bits):
        if bit not in "01":
            raise IbisFormatError(f"bit {k} is '{bit}', not 0 or 1")
        if bit != level:
            edges.append((t0 + k * ui, "rising" if bit == "1" else "falling"))
            level = bit
    start = (1.0, 0.0) if before == "1" else (0.0, 1.0)
    points = {0.0}
    for when, edge in edges:
        points.update(when + tables[edge][0])
    grid = np.array(sorted(points))
    ku = np.full(len(grid), start[0])
    kd = np.full(len(grid), start[1])
    for when, edge in edges:
        times, up, down = tables[edge]
        ku += np.interp(grid - when, times, up - up[0], left=0.0)
        kd += np.interp(grid - when, times, down - down[0], left=0.0)
    keep = thin(grid, ku, kd)
    return grid[keep], ku[keep], kd[keep]


def thin(grid, *series, tolerance=1e-4):
    """Indices of points that a straight line through their neighbours would miss."""
    keep = [0]
    for k in range(1, len(grid) - 1):
        a, b = keep[-1], k + 1
        share = (grid[k] - grid[a]) / (grid[b] - grid[a])
        if any(abs(s[a] + share * (s[b] - s[a]) - s[k]) > tolerance for s in series):
            keep.append(k)
    keep.append(len(grid) - 1)
    return np.array(keep)


def pwl_source(name, node, times, values):
    pairs = " ".join(f"{t:.6e} {v:.6g}" for t, v in zip(times, values))
    return f"v{name} {node} 0 pwl({pairs})"


# subcircuit

def subckt(model, column_name, name=None):
    """Text of the subcircuit: ports pin, pwr, gnd, and for a driver ku and kd (0 to 1 V, the
    switching coefficients)."""
    column = COLUMNS[column_name]
    name = name or f"{model.name}_{column_name}"
    ports = "pin pwr gnd ku kd" if model.drives else "pin pwr gnd"
    lines = [f"* {model.name}, {column_name} column, converted by ibis/ibis_to_spice.py", f".subckt {name} {ports}"]
    if model.drives:
        lines.append(f"bpu pin pwr i = v(ku) * pwl(v(pwr, pin), {pwl_text(model, 'pullup', column)})")
        lines.append(f"bpd pin gnd i = v(kd) * pwl(v(pin, gnd), {pwl_text(model, 'pulldown', column)})")
    if "gnd_clamp" in model.tables:
        lines.append(f"bgc pin gnd i = pwl(v(pin, gnd), {pwl_text(model, 'gnd_clamp', column)})")
    if "power_clamp" in model.tables:
        lines.append(f"bpc pin pwr i = pwl(v(pwr, pin), {pwl_text(model, 'power_clamp', column)})")
    lines.append(f"ccomp pin gnd {model.c_comp[column]:.6g}")
    lines.append(".ends")
    return "\n".join(wrap(line) for line in lines) + "\n"


def wrap(line, width=100):
    if len(line) <= width:
        return line
    parts, current_line = [], ""
    for word in line.split(" "):
        if current_line and len(current_line) + 1 + len(word) > width:
            parts.append(current_line)
            current_line = "+ " + word
        else:
            current_line = f"{current_line} {word}" if current_line else word
    parts.append(current_line)
    return "\n".join(parts)


def load(path):
    with open(path) as stream:
        return parse(stream.read())


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("ibs")
    parser.add_argument("--model", required=True)
    parser.add_argument("--column", choices=tuple(COLUMNS), default="typ")
    parser.add_argument("--out", help="subcircuit file (default: standard output)")
    parser.add_argument("--bits", help="also write ku and kd sources for this bit pattern")
    parser.add_argument("--t0", type=float, default=1e-9, help="start of the first bit, s")
    parser.add_argument("--ui", type=float, default=625e-12, help="bit time, s")
    args = parser.parse_args()

    models = load(args.ibs)
    if args.model not in models:
        raise IbisFormatError(f"{args.ibs} has no model {args.model} (it has {', '.join(models)})")
    model = models[args.model]
    text = subckt(model, args.column)
    if args.bits:
        if not model.drives:
            raise IbisFormatError(f"{args.model} does not drive, so it takes no bit pattern")
        times, ku, kd = switching(model, COLUMNS[args.column], args.bits, args.t0, args.ui)
        text += wrap(pwl_source("ku", "ku", times, ku)) + "\n" + wrap(pwl_source("kd", "kd", times, kd)) + "\n"
    if args.out:
        with open(args.out, "w") as stream:
            stream.write(text)
    else:
        sys.stdout.write(text)


if __name__ == "__main__":
    try:
        main()
    except (IbisFormatError, OSError) as problem:
        print(f"ibis_to_spice: {problem}", file=sys.stderr)
        sys.exit(1)
