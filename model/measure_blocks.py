#!/usr/bin/env python3
"""Block measurements at one corner for the link model, written to params.txt."""

import argparse
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECKS = ROOT / "model" / "decks"
SPEC_CHANNEL = ROOT / "chan" / "channel.spice"
MEAS = ROOT / "build" / "meas" / "dobbit-meas"

UI = 625e-12
CK_PERIOD = 4 * UI
TARGET_LEG_OHM = 200.0

# The Vref DAC sweeps a code voltage in equal steps and clamps its last point to the top code.
# The legs step their code in a transient, held LEG_HOLD each, because a DC sweep of the legs
# falls back on gmin stepping at every point at -40 C.
LEG_CODES = (0, 8, 16, 24, 32, 40, 48, 56, 63)
LEG_HOLD = 0.6e-9
VREF_STEP, VREF_TOP = 16, 31
VREF_CODES = tuple(range(0, VREF_TOP, VREF_STEP)) + (VREF_TOP,)
RELEASE_CODES = tuple(range(8))
# one bit changes at each step, and the longest releases come last; the codes of RELEASE_TWICE
# get an edge each way, and the skew between the two corrects the others
RELEASE_ORDER = (0, 1, 3, 2, 6, 4, 5, 7)
RELEASE_TWICE = (0, 4)
DLY_CODES = (0, 21, 42, 64, 85, 106, 127)

# channel step responses
CHAN_DT = 5e-12
CHAN_POINTS = 3200
WRITE_RAMP = 10e-12
READ_RAMP = 80e-12
STEP_AT = 0.1e-9

# boost deck: two run edges 2 UI apart with the boost off, then one edge for each release code
# and a second for two of them, 3 UI apart. The code steps 0.5 UI before its first
# edge and one bit at a time, because the latch took more than 0.2 UI to settle from code 5 to 6
# at tt_25c_1v80. A boost still on at the code step leaves the line unsettled, so the next code
# counts as not measured.
BOOST_FIRST_EDGE = 0.3e-9
BOOST_OFF_RUN = 2 * UI
BOOST_RUN = 3 * UI
CODE_LEAD = 0.5 * UI
DATA_EDGE = 80e-12
MONITOR_STEP = 0.1
WINDOW_MIDDLE_UI = 0.85

# serialiser deck: clocks from FIRST_CK0, word 0 launched by the clk200 rise on the ck0 edge at
# LAUNCH0 and changed WORD_SETUP later, as the lane bench does
FIRST_CK0 = 0.5e-9
LAUNCH0 = FIRST_CK0 + 2 * CK_PERIOD
WORD_SETUP = 0.7e-9
SER_WORDS = 2
CLOCK_EDGE = 50e-12
SER_LATENCY_GUESS = 5.3e-9

# receive decks; the slots of the delay deck are sized by an upper bound on the strobe delay at
# each code, taken above the slow corner, and a delay that runs past its slot fails the deck
STROBE_SWING = 0.15
STROBE_EDGE = 100e-12
DLY_FIRST = 0.6e-9
DLY_GUESS_BASE = 0.7e-9
DLY_GUESS_STEP = 14e-12
DESER_FIRST = 1.0e-9
DESER_PERIODS = 14

# slicer deck
SLICER_OFFSETS = tuple(range(-20, 101, 20))
SLICER_EDGE = 60e-12
SLICER_FIRST = 0.2e-9
SLICER_MEASURED = SLICER_FIRST + 2 * UI
TCQ_MARGIN = 1.1

# release ring: the divided period is 62 ns at ss with the drawn line's loads, and two
# crossings after the enable must fall inside the run
RING_STOP = 80e-9

SPICE_INIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
"""


class MeasureError(Exception):
    pass


def channel_netlist():
    """The channel netlist of this run: chan/channel.spice, or the one DOBBIT_CHANNEL names.

    DOBBIT_CHANNEL is for runs off the specification's channel (make lane-loss12), so a sign-off
    run must leave it unset. A relative name is taken from the project's root."""
    name = os.environ.get("DOBBIT_CHANNEL")
    if not name:
        return SPEC_CHANNEL
    path = (ROOT / name).resolve()
    if not path.is_file():
        raise MeasureError(f"DOBBIT_CHANNEL names {path}, which is not a file")
    return path


# waveforms

class Waves:
    """Vectors of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""

    def __init__(self, path, scale="time"):
        self.path = pathlib.Path(path)
        if not self.path.is_file():
            raise MeasureError(f"{self.path} is missing")
        rows = [line.split() for line in self.path.read_text(errors="replace").splitlines() if line.strip()]
        if not rows or (scale is not None and rows[0][0] != scale):
            raise MeasureError(f"{self.path}: the header does not start with {scale}")
        names = rows[0]
        if len(set(names)) != len(names):
            raise MeasureError(f"{self.path}: a vector name is repeated")
        if len(rows) < 3:
            raise MeasureError(f"{self.path}: fewer than two rows of data")
        for number, row in enumerate(rows[1:], start=2):
            if len(row) != len(names):
                raise MeasureError(f"{self.path}: row {number} has {len(row)} columns, not {len(names)}")
        try:
            data = np.array([[float(field) for field in row] for row in rows[1:]])
        except ValueError as problem:
            raise MeasureError(f"{self.path}: {problem}") from None
        if not np.all(np.isfinite(data)):
            raise MeasureError(f"{self.path}: a value is not a finite number")
        self.time = data[:, 0]
        if np.any(np.diff(self.time) <= 0):
            raise MeasureError(f"{self.path}: {names[0]} does not strictly increase")
        self.vectors = {name: data[:, k] for k, name in enumerate(names) if k}

    def __getitem__(self, name):
        if name not in self.vectors:
            raise MeasureError(f"{self.path}: no vector {name}")
        return self.vectors[name]

    def at(self, name, when):
        if not self.time[0] <= when <= self.time[-1]:
            raise MeasureError(f"{self.path}: {when:.4e} s is outside the data")
        return float(np.interp(when, self.time, self[name]))

    def cross(self, name, level, edge, after, before=None):
        return first_crossing(self.time, self[name], level, edge, after, before, f"{name} in {self.path.name}")


def crossings(time, values, level, edge):
    """Times where values cross level in the given direction, interpolated linearly."""
    v0, v1 = values[:-1], values[1:]
    if edge == "rise":
        hits = np.nonzero((v0 < level) & (v1 >= level))[0]
    elif edge == "fall":
        hits = np.nonzero((v0 > level) & (v1 <= level))[0]
    else:
        raise ValueError(f"edge must be rise or fall, not {edge}")
    t0, t1 = time[hits], time[hits + 1]
    return t0 + (level - v0[hits]) * (t1 - t0) / (v1[hits] - v0[hits])


def first_crossing(time, values, level, edge, after, before=None, label="signal"):
    hits = crossings(time, values, level, edge)
    hits = hits[hits > after]
    if before is not None:
        hits = hits[hits < before]
    if not len(hits):
        window = f"after {after:.4e} s" + ("" if before is None else f" and before {before:.4e} s")
        raise MeasureError(f"no {edge} crossing of {label} at {level:.4g} {window}")
    return float(hits[0])


def edge_20_80(time, values, t_cross, edge, span=UI / 2):
    """20 to 80% time of the edge crossing at t_cross, between the levels span either side of it."""
    start = float(np.interp(t_cross - span, time, values))
    end = float(np.interp(t_cross + span, time, values))
    if (end - start) * (1 if edge == "rise" else -1) <= 0:
        raise MeasureError(f"the {edge} edge at {t_cross:.4e} s moves the wrong way")
    t20 = first_crossing(time, values, start + 0.2 * (end - start), edge, t_cross - span, t_cross, "edge")
    t80 = first_crossing(time, values, start + 0.8 * (end - start), edge, t_cross, t_cross + span, "edge")
    return t80 - t20


def step_response(time, values, t_step, dt, count):
    """Samples from t_step every dt, relative to the first sample of the run."""
    grid = t_step + dt * np.arange(count)
    if grid[-1] > time[-1] * (1 + 1e-9) or t_step < time[0]:
        raise MeasureError("the step response runs past the simulated time")
    return np.interp(grid, time, values) - values[0]


# figures

def leg_ohms(vdd, currents_up, currents_down):
    """Pull-up and pull-down resistance of one leg with the pad at vdd/2."""
    up = (vdd / 2) / np.asarray(currents_up, dtype=float)
    down = -(vdd / 2) / np.asarray(currents_down, dtype=float)
    if np.any(up <= 0) or np.any(down <= 0):
        raise MeasureError("a leg current has the wrong sign")
    return up, down


def code_for(codes, ohms, target=TARGET_LEG_OHM):
    """Code that gives the target resistance, from conductance interpolated between the swept codes."""
    conductance = 1 / np.asarray(ohms, dtype=float)
    if np.any(np.diff(conductance) <= 0):
        raise MeasureError("leg conductance does not rise with code")
    # A leg that cannot reach the target is measured at the end code the calibration would stop
    # on; the logic's zq_cal on the model then decides what that means.
    if not conductance[0] <= 1 / target <= conductance[-1]:
        print(f"# no code reaches {target:g} ohm, the decks use the nearer end code", file=sys.stderr)
    return int(round(float(np.interp(1 / target, conductance, codes))))


def boost_edge(waves, vdd, t_din, t_end, edge):
    """Boost at the pad after one run edge of din: (turn-on delay, width), width None where the
    boost is not released before t_end, and both None where the boost of the edge before is
    still on.

    The sensed boost leg current is taken just as the pair gate starts to release, and the boost
    acts at the pad while the current is above half of that."""
    half = vdd / 2
    time, gate, current = waves.time, waves["v(b0)"], waves["i(vsense)"]
    if waves.at("v(b0)", t_din) > half:
        return None, None
    gate_on = first_crossing(time, gate, half, "rise", t_din, t_end, "v(b0)")
    try:
        gate_off = first_crossing(time, gate, half, "fall", gate_on, t_end, "v(b0)")
    except MeasureError:
        gate_off = None
    sign = 1 if edge == "rise" else -1
    if gate_off is None:
        reference = float(np.max(sign * current[(time > gate_on) & (time < t_end)])) * sign
    else:
        reference = waves.at("i(vsense)", gate_off)
    if sign * reference <= 0:
        raise MeasureError(f"the boost current after the din {edge} at {t_din:.4e} s has the wrong sign")
    on_edge, off_edge = ("rise", "fall") if sign > 0 else ("fall", "rise")
    acting = first_crossing(time, current, reference / 2, on_edge, t_din, t_end, "i(vsense)")
    if gate_off is None:
        return acting - t_din, None
    try:
        released = first_crossing(time, current, reference / 2, off_edge, gate_off, t_end, "i(vsense)")
    except MeasureError:
        return acting - t_din, None
    return acting - t_din, released - acting


def boost_schedule(order=RELEASE_ORDER, twice=RELEASE_TWICE):
    """Din edges of the boost deck as (time, rising, release code or None while the boost is off)
    and the end of the run. Edges alternate in direction."""
    edges = [(BOOST_FIRST_EDGE, True, None), (BOOST_FIRST_EDGE + BOOST_OFF_RUN, False, None)]
    when = BOOST_FIRST_EDGE + 2 * BOOST_OFF_RUN
    for code in [code for code in order for _ in range(2 if code in twice else 1)]:
        edges.append((when, len(edges) % 2 == 0, code))
        when += BOOST_RUN
    return edges, when


def release_widths(measured, codes=RELEASE_CODES):
    """Width for each code from edges measured as {code: {rising: width or None}}.

    A code with an edge each way takes their mean. A code with one edge is corrected by half the
    difference of rising and falling widths, from the codes that have both, interpolated in code."""
    skew = {code: edges[True] - edges[False] for code, edges in measured.items()
            if len(edges) == 2 and None not in edges.values()}
    widths = []
    for code in codes:
        edges = measured[code]
        if len(edges) == 2:
            widths.append(None if None in edges.values() else (edges[True] + edges[False]) / 2)
            continue
        (rising, width), = edges.items()
        if width is None:
            widths.append(None)
            continue
        if not skew:
            raise MeasureError("no release code released on both edges, so the edge skew is unknown")
        known = sorted(skew)
        difference = float(np.interp(code, known, [skew[k] for k in known]))
        widths.append(width - difference / 2 if rising else width + difference / 2)
    return widths


def boost_table(waves, vdd, schedule, end):
    """Boost width for each release code, mean din to boost and mean din to pad crossing over the
    edges with the boost enabled, and the edges as (din crossing, rising, code, next edge)."""
    half = vdd / 2
    times = [when for when, _, _ in schedule] + [end]
    measured, turn_on, to_pad, edges = {}, [], [], []
    released = True
    for k, (when, rising, code) in enumerate(schedule):
        if code is None:
            continue
        edge = "rise" if rising else "fall"
        t_din = waves.cross("v(din)", half, edge, when - UI / 2, when + UI / 2)
        t_next = times[k + 1] - CODE_LEAD - DATA_EDGE
        to_pad.append(waves.cross("v(pad)", half, edge, t_din, t_next) - t_din)
        delay, width = boost_edge(waves, vdd, t_din, t_next, edge)
        if delay is not None:
            turn_on.append(delay)
        measured.setdefault(code, {})[rising] = width if released else None
        released = width is not None
        edges.append((t_din, rising, code, times[k + 1]))
    if not turn_on:
        raise MeasureError("no boost edge started from the boost off")
    return release_widths(measured), float(np.mean(turn_on)), float(np.mean(to_pad)), edges


def supply_power(waves, current="i(vdd)", voltage=None):
    """Power delivered by a supply source; ngspice gives its current negative while it delivers."""
    return -voltage * waves[current]


def edge_energy(time, power, start, cross, end, settle=0.1e-9):
    """Energy of one data edge above the static power before and after it."""
    before = mean_between(time, power, start - settle, start)
    after = mean_between(time, power, end - settle, end)
    total = integral(time, power, start, end)
    return total - before * (cross - start) - after * (end - cross), before, after


def mean_between(time, values, start, end):
    return integral(time, values, start, end) / (end - start)


def integral(time, values, start, end):
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError(f"window {start:.4e} to {end:.4e} s lies outside the data")
    inside = (time > start) & (time < end)
    grid = np.concatenate(([start], time[inside], [end]))
    values = np.interp(grid, time, values)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(grid)) / 2)


def pick_release(widths, target=WINDOW_MIDDLE_UI * UI):
    """Release code whose width lies nearest the middle of the window."""
    valid = [(abs(width - target), code) for code, width in enumerate(widths) if width is not None]
    if not valid:
        raise MeasureError("no release code ends its boost before the next edge")
    return min(valid)[1]


def monitor_delay(waves, vdd, rise_after, fall_after):
    """Pad monitor alone, pad to mon at vdd/2, the slower of the two edges."""
    half = vdd / 2
    delays = []
    for edge, after in (("rise", rise_after), ("fall", fall_after)):
        pad = waves.cross("v(tpad)", half, edge, after)
        delays.append(waves.cross("v(tmon)", half, edge, pad) - pad)
    return max(delays)


# decks

def pwl_steps(points, edge=DATA_EDGE):
    """PWL text for a line stepping between levels at the given times (centre of each ramp)."""
    _, level = points[0]
    text = [f"0 {level:.6g}"]
    for when, value in points[1:]:
        text.append(f"{when - edge / 2:.6e} {level:.6g}")
        text.append(f"{when + edge / 2:.6e} {value:.6g}")
        level = value
    return " ".join(text)


def smooth_steps(points, edge=DATA_EDGE):
    """B-source expression for a line stepping between levels at the given times, with tanh
    edges of the given 10 to 90% time."""
    tau = edge / (2 * np.arctanh(0.8))
    text = f"{points[0][1]:.6g}"
    for (_, before), (when, after) in zip(points, points[1:]):
        if after != before:
            step = (after - before) / 2
            text += f"{'-' if step < 0 else '+'}{abs(step):.6g}*(1+tanh((time-{when:.6e})/{tau:.4e}))"
    return text


def fill(template, values):
    text = (DECKS / template).read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = sorted(set(re.findall(r"@([A-Z_0-9]+)@", text)))
    if left:
        raise MeasureError(f"{template}: no value for {', '.join(left)}")
    return text


def code_lines(prefix, node_prefix, value, width):
    return "\n".join(f"r{prefix}{k} {node_prefix}{k} {'vdd' if (value >> k) & 1 else '0'} 1k"
                     for k in range(width))


def trim_lines(setup):
    return code_lines("p", "pc", setup.pcode, 6) + "\n" + code_lines("n", "nc", setup.ncode, 6)


def gate_load(node, nfet_w, pfet_w):
    """Inverter input on node, as the next stage's flop or gate presents it."""
    lines = []
    for kind, width, rail in (("n", nfet_w, "vss"), ("p", pfet_w, "vdd")):
        area, perimeter = 0.29 * width, 2 * width + 0.58
        lines.append(f"xl{kind}_{node} l_{node} {node} {rail} {rail} sky130_fd_pr__{kind}fet_01v8 w={width:g} l=0.15 "
                     f"as={area:.4g} ad={area:.4g} ps={perimeter:.4g} pd={perimeter:.4g}")
    return "\n".join(lines)


def code_bits(name, control, node, width, vdd):
    """Sources that hold the bits of the code on a swept voltage, each behind 1 kohm."""
    lines = []
    for k in range(width):
        value = f"min(floor(v({control})+0.5),{2 ** width - 1})"
        lines.append(f"b{name}{k} {node}{k}s 0 v = {vdd:g}*(floor({value}/{2 ** k})-2*floor({value}/{2 ** (k + 1)}))")
        lines.append(f"r{name}{k} {node}{k}s {node}{k} 1k")
    return "\n".join(lines)


def codes_deck(setup):
    vdd = setup.vdd
    bits = []
    for k in range(6):
        points = [(0, vdd * ((LEG_CODES[0] >> k) & 1))]
        points += [(n * LEG_HOLD, vdd * ((code >> k) & 1)) for n, code in enumerate(LEG_CODES) if n]
        bits.append(f"vc{k} c{k}s 0 pwl({pwl_steps(points)})")
        bits.append(f"rc{k} c{k}s c{k} 1k")
    return fill("codes.sp", {
        "HEADER": setup.header, "NETLIST": setup.netlist,
        "LEG_BITS": "\n".join(bits), "LEG_STOP": f"{len(LEG_CODES) * LEG_HOLD:.6e}",
        "VREF_BITS": code_bits("v", "vcode", "v", 5, vdd),
        "VREF_SWEEP": f"0 {(len(VREF_CODES) - 1) * VREF_STEP} {VREF_STEP}",
        "LEG_WAVE": setup.wave("legs"), "VREF_WAVE": setup.wave("vref"),
    })


def swept(waves, codes, step):
    expected = step * np.arange(len(codes))
    if len(waves.time) != len(codes) or np.any(np.abs(waves.time - expected) > 1e-6):
        raise MeasureError(f"{waves.path}: the sweep does not hold exactly the codes {codes[0]} to {codes[-1]}")


def held(waves, names, hold, count, settle=0.1e-9):
    """Values at the end of each of count holds, settle before the next step."""
    return [[waves.at(name, (n + 1) * hold - settle) for n in range(count)] for name in names]


def codes_figures(setup, run):
    legs = Waves(setup.wave("legs"))
    up, down = leg_ohms(setup.vdd, *held(legs, ("i(vpadu)", "i(vpadd)"), LEG_HOLD, len(LEG_CODES)))
    dac = Waves(setup.wave("vref"), scale=None)
    swept(dac, VREF_CODES, VREF_STEP)
    vref = dac["v(vref_rx)"]
    if not np.all((vref > 0) & (vref < setup.vdd)):
        raise MeasureError("a Vref DAC output lies outside the supply")
    setup.dac_j_per_bit = -setup.vdd * float(np.mean(dac["i(vdac)"])) * UI
    setup.pcode = code_for(LEG_CODES, up)
    setup.ncode = code_for(LEG_CODES, down)
    return {
        "leg_codes": list(LEG_CODES),
        "leg_pullup_ohm": [f"{r:.3f}" for r in up],
        "leg_pulldown_ohm": [f"{r:.3f}" for r in down],
        "vref_codes": list(VREF_CODES),
        "vref_rx_v": [f"{v:.5f}" for v in vref],
    }


def chan_deck(setup):
    stop = STEP_AT + CHAN_DT * CHAN_POINTS + 0.1e-9
    return fill("chan.sp", {
        "CHANNEL": setup.channel,
        "WRITE_START": f"{STEP_AT - WRITE_RAMP / 2:.6e}", "WRITE_END": f"{STEP_AT + WRITE_RAMP / 2:.6e}",
        "READ_START": f"{STEP_AT - READ_RAMP / 2:.6e}", "READ_END": f"{STEP_AT + READ_RAMP / 2:.6e}",
        "DT": f"{CHAN_DT:.3e}", "STOP": f"{stop:.6e}", "WAVE": setup.wave("chan"),
    })


def chan_figures(setup, run):
    waves = Waves(setup.wave("chan"))
    write = step_response(waves.time, waves["v(wfar)"], STEP_AT, CHAN_DT, CHAN_POINTS)
    read = step_response(waves.time, waves["v(rnear)"], STEP_AT, CHAN_DT, CHAN_POINTS)
    for name, response in (("write", write), ("read", read)):
        if not 0.05 < response[-1] < 1:
            raise MeasureError(f"the {name} step response ends at {response[-1]:.4g} V/V")
    return {
        "chan_dt_ps": CHAN_DT * 1e12,
        "write_step_far": [f"{v:.6g}" for v in write],
        "read_step_near": [f"{v:.6g}" for v in read],
    }


# Starting guesses for the monitor trim loops and the latch state; without them the operating
# point falls back on gmin stepping, which costs over 10 s at -40 C.
BOOST_NODESETS = (("padmon", ("xmon", "xtmon"), "vb", 0.75), ("padmon", ("xmon", "xtmon"), "amir", 0.5),
                  ("bstlatch", ("xlatch",), "state", 0.0))


def boost_deck(setup):
    vdd = setup.vdd
    guesses = [f"v({name}.{node})={value:g}" for cell, names, node, value in BOOST_NODESETS
               if node in setup.nodes.get(cell, ()) for name in names]
    schedule, end = boost_schedule()
    din, enable = [(0, 0.0)], [(0, 0.0), (BOOST_FIRST_EDGE + 1.5 * BOOST_OFF_RUN, vdd)]
    release = {bit: [(0, 0.0)] for bit in range(3)}
    previous = None
    for when, rising, code in schedule:
        din.append((when, vdd if rising else 0.0))
        if code is not None and code != previous:
            for bit in range(3):
                release[bit].append((when - CODE_LEAD, vdd * ((code >> bit) & 1)))
            previous = code
    step_low, step_high = vdd / 2 - MONITOR_STEP, vdd / 2 + MONITOR_STEP
    step = [(0, step_low), (0.5e-9, step_high), (1.5e-9, step_low)]
    trim = trim_lines(setup)
    return fill("boost.sp", {
        "HEADER": setup.header, "NETLIST": setup.netlist, "CHANNEL": setup.channel, "TRIM": trim,
        "R0": smooth_steps(release[0]), "R1": smooth_steps(release[1]), "R2": smooth_steps(release[2]),
        "EN": smooth_steps(enable), "DIN": smooth_steps(din), "STEP": pwl_steps(step),
        "NODESET": ".nodeset " + " ".join(guesses) if guesses else "* no starting guesses",
        "STOP": f"{end:.6e}", "WAVE": setup.wave("boost"),
    })


def boost_figures(setup, run):
    vdd = setup.vdd
    waves = Waves(setup.wave("boost"))
    schedule, end = boost_schedule()
    widths, turn_on, to_pad, edges = boost_table(waves, vdd, schedule, end)
    setup.din_to_pad = to_pad

    # main legs alone
    pad = {}
    for (when, rising, code), edge in zip(schedule[:2], ("rise", "fall")):
        t_din = waves.cross("v(din)", vdd / 2, edge, when - UI / 2, when + UI / 2)
        t_pad = waves.cross("v(pad)", vdd / 2, edge, t_din)
        pad[edge] = edge_20_80(waves.time, waves["v(pad)"], t_pad, edge)

    # driver energy per bit at the release code nearest the middle of the window, from the edge
    # of each direction whose code lies nearest it
    chosen = pick_release(widths)
    power = supply_power(waves, voltage=vdd)
    static, energy = [], []
    for rising in (True, False):
        t_din, _, code, t_next = min((e for e in edges if e[1] == rising), key=lambda e: (abs(e[2] - chosen), e[2]))
        edge = "rise" if rising else "fall"
        t_pad = waves.cross("v(pad)", vdd / 2, edge, t_din)
        joules, before, _ = edge_energy(waves.time, power, t_din - DATA_EDGE, t_pad, t_next - 2 * DATA_EDGE)
        energy.append(joules)
        static.append(before)
    setup.write_driver_j = float(np.mean(static)) * UI + 0.5 * float(np.mean(energy))
    setup.release_for_energy = chosen
    return {
        "drv_rise_ps": round(pad["rise"] * 1e12, 2),
        "drv_fall_ps": round(pad["fall"] * 1e12, 2),
        "release_codes": list(RELEASE_CODES),
        "boost_width_ps": [-1 if w is None else round(w * 1e12, 2) for w in widths],
        "boost_on_ps": round(turn_on * 1e12, 2),
        "padmon_delay_ps": round(monitor_delay(waves, vdd, 0.3e-9, 1.2e-9) * 1e12, 2),
    }


def ser_bits():
    """SER_WORDS words of PRBS7 from the first one after the run of six zeros."""
    done = subprocess.run([str(MEAS), "prbs7", "--count", "127"], capture_output=True, text=True)
    bits = done.stdout.strip()
    if done.returncode != 0 or len(bits) != 127 or set(bits) - {"0", "1"}:
        raise MeasureError(f"{MEAS} prbs7 failed: {done.stderr.strip() or 'malformed bits'}")
    start = bits.index("1")
    return (bits + bits)[start:start + 8 * SER_WORDS]


def din_latency(waves, vdd, bits, launch):
    """Launching ck0 edge to din, as the mean offset of every din crossing from its bit boundary."""
    half = vdd / 2
    t_launch = waves.cross("v(ck0)", half, "rise", launch - CK_PERIOD / 4, launch + CK_PERIOD / 4)
    level = "0" + bits + "0"
    first = waves.cross("v(din)", half, "rise", t_launch)
    offsets = []
    for k in range(len(bits) + 1):
        if level[k + 1] == level[k]:
            continue
        edge = "rise" if level[k + 1] == "1" else "fall"
        nominal = first + k * UI
        offsets.append(waves.cross("v(din)", half, edge, nominal - UI / 2, nominal + UI / 2) - k * UI)
    offsets = np.array(offsets)
    if np.ptp(offsets) > 0.2 * UI:
        raise MeasureError(f"din crossings spread over {np.ptp(offsets) * 1e12:.1f} ps: din does not follow the words")
    return float(np.mean(offsets)) - t_launch, offsets


def ser_deck(setup):
    vdd = setup.vdd
    setup.ser_bits = ser_bits()
    words = []
    for i in range(8):
        points = [(0, 0.0)]
        for w in range(SER_WORDS):
            points.append((LAUNCH0 + WORD_SETUP + w * 2 * CK_PERIOD, vdd * int(setup.ser_bits[8 * w + i])))
        points.append((LAUNCH0 + WORD_SETUP + SER_WORDS * 2 * CK_PERIOD, 0.0))
        words.append(f"vs_d{i} s_d{i} 0 pwl({pwl_steps(points)})")
        words.append(f"r_d{i} s_d{i} d{i} 1k")
    stop = LAUNCH0 + SER_LATENCY_GUESS + (8 * SER_WORDS + 3) * UI
    phases = {f"CK{90 * k}": f"{FIRST_CK0 + k * UI - CLOCK_EDGE / 2:.6e}" for k in range(4)}
    return fill("ser.sp", {
        "HEADER": setup.header, "NETLIST": setup.netlist, "WORDS": "\n".join(words), **phases,
        "CLOCK_EDGE": f"{CLOCK_EDGE:.3e}", "CLOCK_HIGH": f"{CK_PERIOD / 2 - CLOCK_EDGE:.6e}",
        "CK_PERIOD": f"{CK_PERIOD:.6e}", "STOP": f"{stop:.6e}", "WAVE": setup.wave("ser"),
    })


def ser_figures(setup, run):
    vdd = setup.vdd
    waves = Waves(setup.wave("ser"))
    if not hasattr(setup, "ser_bits"):
        setup.ser_bits = ser_bits()
    latency, offsets = din_latency(waves, vdd, setup.ser_bits, LAUNCH0)
    setup.ck0_to_din = latency
    start = LAUNCH0 + latency
    count = len(setup.ser_bits)
    setup.ser_j_per_bit = integral(waves.time, supply_power(waves, voltage=vdd), start, start + count * UI) / count
    return {"ckdiv_delay_ps": round(clock_delay(waves.time, waves["v(ck0)"], waves["v(clk200)"], vdd / 2) * 1e12, 2)}


def clock_delay(time, clock, divided, level):
    """Mean delay from each rising edge of divided back to the clock edge just before it."""
    edges = crossings(time, clock, level, "rise")
    delays = []
    for when in crossings(time, divided, level, "rise"):
        before = edges[edges < when]
        if len(before):
            delays.append(when - before[-1])
    if len(delays) < 2:
        raise MeasureError("clk200 rose fewer than twice after a ck0 edge")
    return float(np.mean(delays))


def dly_guess(code):
    return DLY_GUESS_BASE + DLY_GUESS_STEP * code


def rx_schedule(codes=DLY_CODES):
    """Strobe rising edges (time, code) and the time each code is set, so that every slot starts
    with at least 2 UI of quiet strobe and the previous edges have left the line. Only the last
    slot leaves time for outb."""
    edges, changes = [], []
    when = DLY_FIRST + 2 * UI
    for k, code in enumerate(codes):
        if k:
            changes.append(edges[-1][0] + dly_guess(codes[k - 1]) + 0.1e-9)
            when = max(edges[-1][0] + UI + max(2 * UI, dly_guess(code) + 0.2e-9), changes[-1] + 0.3e-9)
        else:
            changes.append(0.0)
        edges.append((when, code))
    end = edges[-1][0] + UI + dly_guess(codes[-1]) + 0.3e-9
    return edges, changes, end


def rx_deck(setup):
    vdd = setup.vdd
    edges, changes, end = rx_schedule()
    low, high = vdd / 2 - STROBE_SWING, vdd / 2 + STROBE_SWING
    dqs, dq = [(0, vdd / 2), (DLY_FIRST / 2, low)], [(0, low)]
    for k, (when, code) in enumerate(edges):
        dqs += [(when, high), (when + UI, low)]
        dq.append((when, high if k % 2 == 0 else low))
    codes = []
    for bit in range(7):
        points = [(0, vdd * ((DLY_CODES[0] >> bit) & 1))]
        points += [(t, vdd * ((code >> bit) & 1)) for t, code in zip(changes[1:], DLY_CODES[1:])]
        codes.append(f"bc{bit} c{bit}_src 0 v = {smooth_steps(points)}")
        codes.append(f"rc{bit} c{bit}_src c{bit} 1k")
    saved = "v(dqs) v(dq) v(outa) v(outb)"
    if "dlymatch" in setup.cells:
        data = ("xrxd dq vref ibias_d vdd dq_o vdd vss rxstrobe\n"
                "xmatch dq_o out out_b vdd vss dlymatch\n"
                "xsrise out out_b outa qr qbr vdd vss slicer\n"
                "xsfall out out_b outa_b qf qbf vdd vss slicer\n"
                "cw_dq dq vss 15f  ; estimated wire load, pad to the data amplifier\n"
                "cw_dq_o dq_o vss 2f  ; estimated wire load\n"
                "cw_out out vss 6f  ; estimated wire load, across both slicers\n"
                "cw_out_b out_b vss 6f  ; estimated wire load, across both slicers")
        saved += " v(out) v(out_b)"
    else:
        data = ("* no dlymatch in this netlist: slicers on the pad against vref\n"
                "xsrise dq vref outa qr qbr vdd vss slicer\nxsfall dq vref outa_b qf qbf vdd vss slicer")
    data += "\n" + "\n".join(gate_load(q, 1, 2) for q in ("qr", "qf"))
    return fill("rx.sp", {
        "HEADER": setup.header, "NETLIST": setup.netlist, "DQS": pwl_steps(dqs, STROBE_EDGE),
        "DQ": pwl_steps(dq, STROBE_EDGE), "CODES": "\n".join(codes), "DATA_PATH": data,
        "SAVED": saved, "STOP": f"{end:.6e}", "WAVE": setup.wave("rx"),
    })


def rx_figures(setup, run):
    vdd = setup.vdd
    half = vdd / 2
    waves = Waves(setup.wave("rx"))
    edges, changes, end = rx_schedule()
    vref = waves.at("v(dqs)", 0.0)
    delays, data = [], []
    if "dlymatch" in setup.cells:
        difference = waves["v(out)"] - waves["v(out_b)"]
    power = supply_power(waves, voltage=vdd)
    slot_energy, static = [], []
    for k, (when, code) in enumerate(edges):
        pad = waves.cross("v(dqs)", vref, "rise", when - UI / 2)
        stop = changes[k + 1] if k + 1 < len(changes) else end
        outa = waves.cross("v(outa)", half, "rise", pad, stop)
        delays.append(outa - pad)
        if k + 1 == len(edges):
            outb = waves.cross("v(outb)", half, "rise", outa, stop) - outa
        if "dlymatch" in setup.cells:
            edge = "rise" if k % 2 == 0 else "fall"
            t_dq = waves.cross("v(dq)", vref, edge, when - UI / 2)
            data.append(first_crossing(waves.time, difference, 0.0, edge, t_dq, stop, "v(out)-v(out_b)") - t_dq)
        if k + 1 < len(edges):
            start, finish = when - 0.1e-9, edges[k + 1][0] - 0.1e-9
            joules, before, _ = edge_energy(waves.time, power, start, start, finish)
            slot_energy.append(joules)
            static.append(before)
    if np.any(np.diff(delays) <= 0):
        raise MeasureError("strobe delay does not rise with code over the measured codes")
    # a burst has one strobe cycle and on average one data edge for every two bits
    setup.rx_path_j_per_bit = float(np.mean(static)) * UI + float(np.mean(slot_energy)) / 2
    figures = {
        "dly_codes": list(DLY_CODES),
        "dly_delay_ps": [round(d * 1e12, 2) for d in delays],
        "outb_delay_ps": round(outb * 1e12, 2),
    }
    if data:
        figures["rx_data_delay_ps"] = round(float(np.mean(data)) * 1e12, 2)
    return figures


def instance(name, cell, ports, nodes):
    """Instance line for a cell whose port list is read from the netlist."""
    missing = [port for port in ports if port not in nodes]
    if missing:
        raise MeasureError(f"{cell} has ports {missing} that this deck does not know")
    return f"{name} {' '.join(nodes[port] for port in ports)} {cell}"


def rxclk_pattern(count):
    """Decisions for count strobe periods; each nibble is the complement of the one before."""
    return [((k // 4) + k) % 2 for k in range(count)]


def rxclk_deck(setup):
    vdd = setup.vdd
    period = 2 * UI
    ports = setup.cells.get("rxdiv")
    if ports is None:
        raise MeasureError("rxdiv is not in the netlist")
    nodes = {"clk": "outb_b", "en": "en", "clk4": "clk4", "clk4d": "clk4d", "vdd": "vdd", "vss": "vss"}
    divider = instance("xrxdiv", "rxdiv", ports, nodes)
    saved = "v(outb_b) v(clk4) " + " ".join(f"v(rq{k}) v(fq{k})" for k in range(4))
    loads = [f"rq{k}" for k in range(4)] + [f"fq{k}" for k in range(4)]
    if "clk4d" in ports:
        saved += " v(clk4d)"
        loads.append("clk4d")
    pattern = rxclk_pattern(DESER_PERIODS)
    qr, qf = [(0, 0.0)], [(0, 0.0)]
    for k, bit in enumerate(pattern):
        sample = DESER_FIRST + CLOCK_EDGE / 2 + UI + k * period
        qr.append((sample - period / 2, vdd * bit))
        qf.append((sample - period / 2, vdd * (1 - bit)))
    load_lines = "\n".join(gate_load(node, 0.65, 1) for node in loads)
    stop = DESER_FIRST + DESER_PERIODS * period + UI
    return fill("rxclk.sp", {
        "HEADER": setup.header, "NETLIST": setup.netlist, "OUTB": f"{DESER_FIRST:.6e}",
        "CLOCK_EDGE": f"{CLOCK_EDGE:.3e}", "CLOCK_HIGH": f"{UI - CLOCK_EDGE:.6e}", "PERIOD": f"{period:.6e}",
        "EN_ON": f"{DESER_FIRST / 2:.6e}", "EN_UP": f"{DESER_FIRST / 2 + DATA_EDGE:.6e}",
        "QR": pwl_steps(qr), "QF": pwl_steps(qf), "DIVIDER": divider, "LOADS": load_lines,
        "SAVED": saved, "STOP": f"{stop:.6e}", "WAVE": setup.wave("rxclk"),
    })


def load_timing(time, clock, clk4, outputs, level, window=4 * UI):
    """For every clk4 rise but the first: its delay from the last clock rise, and the time to the
    last change of any output within window after it."""
    loads = crossings(time, clk4, level, "rise")
    loads = loads[loads < time[-1] - window]
    if len(loads) < 3:
        raise MeasureError(f"clk4 rose {len(loads)} times, fewer than 3")
    edges = crossings(time, clock, level, "rise")
    divider, valid = [], []
    for t_load in loads[1:]:
        before = edges[edges < t_load]
        if not len(before):
            raise MeasureError("clk4 rose before any outb_b edge")
        divider.append(t_load - before[-1])
        last = []
        for name, values in outputs.items():
            hits = np.concatenate([crossings(time, values, level, edge) for edge in ("rise", "fall")])
            hits = hits[(hits > t_load) & (hits < t_load + window)]
            if not len(hits):
                raise MeasureError(f"{name} did not change after the load at {t_load:.4e} s")
            last.append(hits.max())
        valid.append(max(last) - t_load)
    return loads[1:], divider, valid


def rxclk_figures(setup, run):
    vdd = setup.vdd
    half = vdd / 2
    waves = Waves(setup.wave("rxclk"))
    outputs = {name: waves[name] for name in [f"v(rq{k})" for k in range(4)] + [f"v(fq{k})" for k in range(4)]}
    loads, divider, valid = load_timing(waves.time, waves["v(outb_b)"], waves["v(clk4)"], outputs, half)
    period = 2 * UI
    start = DESER_FIRST + 2 * period
    span = (DESER_PERIODS - 4) * period
    setup.deser_j_per_bit = integral(waves.time, supply_power(waves, voltage=vdd), start, start + span) / (span / UI)
    figures = {
        "clk4_delay_ps": round(float(np.mean(divider)) * 1e12, 2),
        "deser_clk_to_q_ps": round(float(np.max(valid)) * 1e12, 2),
    }
    if "v(clk4d)" in waves.vectors:
        later = [waves.cross("v(clk4d)", half, "rise", t_load) - t_load for t_load in loads]
        figures["clk4d_delay_ps"] = round(float(np.mean(later)) * 1e12, 2)
    return figures


def slicer_groups():
    """(name, rising q, hold) for the four groups of slicer copies."""
    return [("setup_up", True, False), ("setup_down", False, False),
            ("hold_up", True, True), ("hold_down", False, True)]


def slicer_deck(setup):
    vdd = setup.vdd
    clock = [(0, 0.0), (SLICER_FIRST, vdd), (SLICER_FIRST + UI, 0.0), (SLICER_MEASURED, vdd),
             (SLICER_MEASURED + UI, 0.0)]
    copies, saved = [], []
    for group, up, hold in slicer_groups():
        for offset in SLICER_OFFSETS:
            name = f"{group}_{'m' if offset < 0 else 'p'}{abs(offset)}"
            first = 0.0 if up else vdd
            crossing = SLICER_MEASURED + offset * 1e-12
            if hold:
                points = [(0, first), (SLICER_FIRST + UI, vdd - first), (crossing, first)]
            else:
                points = [(0, first), (crossing, vdd - first)]
            complement = [(t, vdd - v) for t, v in points]
            copies.append(f"vp_{name} sp_{name} 0 pwl({pwl_steps(points, SLICER_EDGE)})")
            copies.append(f"vn_{name} sn_{name} 0 pwl({pwl_steps(complement, SLICER_EDGE)})")
            copies.append(f"rp_{name} sp_{name} inp_{name} 500")
            copies.append(f"rn_{name} sn_{name} inn_{name} 500")
            copies.append(f"vc_{name} sc_{name} 0 pwl({pwl_steps(clock, CLOCK_EDGE)})")
            copies.append(f"rc_{name} sc_{name} clk_{name} 50")
            copies.append(f"x_{name} inp_{name} inn_{name} clk_{name} q_{name} qb_{name} vdd vss slicer")
            copies.append(gate_load(f"q_{name}", 1, 2))
            saved += [f"v(q_{name})", f"v(clk_{name})"]
    return fill("slicer.sp", {
        "HEADER": setup.header, "NETLIST": setup.netlist, "COPIES": "\n".join(copies), "SAVED": " ".join(saved),
        "STOP": f"{SLICER_MEASURED + UI:.6e}", "WAVE": setup.wave("slicer"),
    })


def aperture(offsets, delays, nominal, hold):
    """Edge of the aperture from clock-to-q at each data offset (None where the decision is wrong).

    Setup copies take the new value while the data crosses early enough; hold copies keep it while
    the data leaves late enough. An offset counts when the decision is right and clock to q stays
    within TCQ_MARGIN of nominal; the edge lies halfway between the last offset that counts and the
    first that does not."""
    good = [d is not None and d <= TCQ_MARGIN * nominal for d in delays]
    if hold:
        offsets, good = offsets[::-1], good[::-1]
    if not good[0] or good[-1]:
        raise MeasureError("the slicer aperture lies outside the swept offsets")
    last = good.index(False) - 1
    if not all(good[:last + 1]) or any(good[last + 1:]):
        raise MeasureError("the slicer decisions do not change once across the swept offsets")
    edge = (offsets[last] + offsets[last + 1]) / 2
    return edge if hold else -edge


def slicer_figures(setup, run):
    vdd = setup.vdd
    half = vdd / 2
    waves = Waves(setup.wave("slicer"))
    delays, offsets = {}, {}
    for group, up, hold in slicer_groups():
        row, shift = [], []
        for offset in SLICER_OFFSETS:
            name = f"{group}_{'m' if offset < 0 else 'p'}{abs(offset)}"
            clock = waves.cross(f"v(clk_{name})", half, "rise", SLICER_MEASURED - UI / 2)
            shift.append(SLICER_MEASURED + offset * 1e-12 - clock)
            if (waves.at(f"v(q_{name})", clock - 0.05e-9) > half) == up:
                raise MeasureError(f"q of slicer copy {name} did not hold the first decision")
            try:
                row.append(waves.cross(f"v(q_{name})", half, "rise" if up else "fall", clock, clock + UI) - clock)
            except MeasureError:
                row.append(None)
        delays[group], offsets[group] = row, shift
    nominal = max(delays["setup_up"][0], delays["setup_down"][0])
    setup_time = max(aperture(offsets[g], delays[g], nominal, False) for g in ("setup_up", "setup_down"))
    hold_time = max(aperture(offsets[g], delays[g], nominal, True) for g in ("hold_up", "hold_down"))
    if setup_time + hold_time <= 0:
        raise MeasureError("the slicer aperture has no width")
    return {
        "slicer_clk_to_q_ps": round(nominal * 1e12, 2),
        "slicer_setup_ps": round(setup_time * 1e12, 2),
        "slicer_hold_ps": round(hold_time * 1e12, 2),
    }


def ring_period(time, out, level, after):
    """Period of the divided ring output from its first crossings after the enable.

    The divider's last toggle stage holds each level for exactly half a period, so two crossings
    are enough; where a third is found, the whole period must agree within 2%."""
    edges = np.sort(np.concatenate([crossings(time, out, level, edge) for edge in ("rise", "fall")]))
    edges = edges[edges > after]
    if len(edges) < 2:
        raise MeasureError(f"relring out crossed {level:.3g} V {len(edges)} times, fewer than 2: "
                           "the run is too short for its period")
    period = 2 * (edges[1] - edges[0])
    if len(edges) > 2 and abs(edges[2] - edges[0] - period) > 0.02 * period:
        raise MeasureError(f"relring out is not a square wave: half periods {(edges[1] - edges[0]) * 1e12:.0f} "
                           f"and {(edges[2] - edges[1]) * 1e12:.0f} ps")
    return float(period)


def relring_deck(setup):
    return fill("relring.sp", {
        "HEADER": setup.header, "NETLIST": setup.netlist, "EN_ON": "0.2e-9", "EN_UP": f"{0.2e-9 + DATA_EDGE:.3e}",
        "STOP": f"{RING_STOP:.6e}", "WAVE": setup.wave("relring"),
    })


def relring_figures(setup, run):
    waves = Waves(setup.wave("relring"))
    return {"relring_period_ps": round(ring_period(waves.time, waves["v(out)"], setup.vdd / 2, 0.3e-9) * 1e12, 2)}


def term_deck(setup):
    trim = trim_lines(setup)
    return fill("term.sp", {"HEADER": setup.header, "NETLIST": setup.netlist, "CHANNEL": setup.channel, "TRIM": trim,
                            "VDD": f"{setup.vdd:g}", "WAVE": setup.wave("term")})


def term_figures(setup, run):
    waves = Waves(setup.wave("term"), scale=None)
    if len(waves.time) != 2:
        raise MeasureError("the termination sweep does not hold exactly two points")
    power = -setup.vdd * waves["i(vterm)"]
    if np.any(power <= 0):
        raise MeasureError("the termination draws no power from the supply")
    # DQ and DQS terminate alike, each half the time high
    setup.term_j_per_bit = 2 * float(np.mean(power)) * UI
    return {}


# running

class Run:
    def __init__(self, name, folder):
        self.name = name
        self.deck = folder / f"{name}.sp"
        self.log = folder / f"{name}.log"
        self.cpu_s = 0.0
        self.process = None

    def log_text(self):
        return self.log.read_text(errors="replace")

    def start(self, text):
        self.deck.write_text(text)
        self.out = open(self.log, "w")
        self.process = subprocess.Popen(["ngspice", "-b", self.deck.name], cwd=self.deck.parent,
                                        stdout=self.out, stderr=subprocess.STDOUT)

    def finished(self, status, usage):
        self.out.close()
        self.process.returncode = os.waitstatus_to_exitcode(status)
        self.cpu_s = usage.ru_utime + usage.ru_stime

    def check(self):
        text = self.log_text().lower()
        for sign in ("error", "simulation interrupted", "timestep too small", "aborted"):
            if sign in text:
                raise MeasureError(f"deck {self.name}: '{sign}' in {self.log}")
        if self.process.returncode != 0:
            raise MeasureError(f"deck {self.name}: ngspice exited with {self.process.returncode}, see {self.log}")


class Setup:
    def __init__(self, folder):
        try:
            self.header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).resolve()
            self.netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).resolve()
            self.corner = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
        except KeyError as missing:
            raise MeasureError(f"{missing.args[0]} is not set: run this as a signoff command bench") from None
        except ValueError as bad:
            raise MeasureError(f"a corner variable is not a number: {bad}") from None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise MeasureError(f"{path} is missing")
        self.folder = folder
        self.channel = channel_netlist()
        text = self.netlist.read_text(errors="replace")
        self.cells = subckt_ports(text)
        self.nodes = subckt_nodes(text)

    def wave(self, name):
        return self.folder / f"{name}.txt"


def subckt_nodes(text):
    """Every net named inside each subcircuit body."""
    joined = re.sub(r"\n\+", " ", text)
    nodes, current = {}, None
    for line in joined.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) >= 2:
            current = nodes.setdefault(fields[1].lower(), set())
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword[0] in "xmrc":
            current.update(f.lower() for f in fields[1:] if "=" not in f and not f.startswith(";"))
    return nodes


def subckt_ports(text):
    """Port lists of every subcircuit in a netlist, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    ports = {}
    for line in joined.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            ports[fields[1].lower()] = [f.lower() for f in fields[2:] if "=" not in f]
    return ports


class ChannelSetup:
    """The channel deck alone. It holds no devices, so it needs no corner and no kit."""

    def __init__(self, folder, channel):
        self.folder = pathlib.Path(folder)
        self.channel = pathlib.Path(channel).resolve()
        if not self.channel.is_file():
            raise MeasureError(f"{self.channel} is missing")

    def wave(self, name):
        return self.folder / f"{name}.txt"


def channel_steps(folder, channel):
    """chan_dt_ps, write_step_far and read_step_near of one channel netlist, as params.txt holds them."""
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICE_INIT)
    setup = ChannelSetup(folder, channel)
    setup.wave("chan").unlink(missing_ok=True)
    run = Run("chan", folder)
    run.start(chan_deck(setup))
    _, status, usage = os.wait4(run.process.pid, 0)
    run.finished(status, usage)
    run.check()
    return chan_figures(setup, run)


# deck: (write the deck, measure its figures, decks it needs first, cell it needs)
DECK_TABLE = {
    "codes": (codes_deck, codes_figures, (), None),
    "boost": (boost_deck, boost_figures, ("codes",), None),
    "rx": (rx_deck, rx_figures, (), None),
    "ser": (ser_deck, ser_figures, (), None),
    "slicer": (slicer_deck, slicer_figures, (), None),
    "rxclk": (rxclk_deck, rxclk_figures, (), None),
    "relring": (relring_deck, relring_figures, (), "relring"),
    "term": (term_deck, term_figures, ("codes",), None),
    "chan": (chan_deck, chan_figures, (), None),
}

# every name of the parameter file, in order
NAMES = ("corner vdd temp leg_codes leg_pullup_ohm leg_pulldown_ohm drv_rise_ps drv_fall_ps tx_latency_ps "
         "release_codes boost_width_ps boost_on_ps relring_period_ps padmon_delay_ps slicer_clk_to_q_ps "
         "slicer_setup_ps slicer_hold_ps rx_data_delay_ps dly_codes dly_delay_ps outb_delay_ps clk4_delay_ps "
         "clk4d_delay_ps deser_clk_to_q_ps vref_codes vref_rx_v chan_dt_ps write_step_far read_step_near "
         "energy_write_pj_per_bit energy_read_pj_per_bit ckdiv_delay_ps").split()

# read by the model when present
OPTIONAL = ("ckdiv_delay_ps",)

# what a figure needs that a netlist may not have yet
NEEDS = {
    "rx_data_delay_ps": "the dlymatch cell",
    "relring_period_ps": "the relring cell",
    "clk4d_delay_ps": "a clk4d output on rxdiv",
}


def combined(setup, figures):
    """Figures that take parts from several decks."""
    if hasattr(setup, "ck0_to_din") and hasattr(setup, "din_to_pad"):
        figures["tx_latency_ps"] = round((setup.ck0_to_din + setup.din_to_pad) * 1e12, 2)
    if hasattr(setup, "write_driver_j") and hasattr(setup, "ser_j_per_bit"):
        figures["energy_write_pj_per_bit"] = round((setup.write_driver_j + setup.ser_j_per_bit) * 1e12, 3)
    parts = ("term_j_per_bit", "dac_j_per_bit", "rx_path_j_per_bit", "deser_j_per_bit")
    if all(hasattr(setup, part) for part in parts):
        figures["energy_read_pj_per_bit"] = round(sum(getattr(setup, part) for part in parts) * 1e12, 3)


def params_text(setup, figures, notes):
    lines = [f"# generated by model/measure_blocks.py from the schematic at {setup.corner}"]
    if getattr(setup, "channel", SPEC_CHANNEL) != SPEC_CHANNEL:
        lines.append(f"# channel netlist {setup.channel}, not the specification's")
    lines += [f"# {note}" for note in notes]
    for name in NAMES:
        value = figures.get(name)
        if value is None:
            lines.append(f"# {name} not measured: needs {NEEDS.get(name, 'its deck to run')}")
            continue
        text = " ".join(map(str, value)) if isinstance(value, list) else str(value)
        lines.append(f"{name} = {text}")
    return "\n".join(lines) + "\n"


def run_decks(setup, names, jobs, reuse=False):
    runs = {name: Run(name, setup.folder) for name in names}
    figures = {}
    if reuse:
        for name in names:
            figures.update(DECK_TABLE[name][1](setup, runs[name]))
        return runs, figures
    waiting, running, done = list(names), {}, set()
    try:
        while waiting or running:
            for name in list(waiting):
                if len(running) >= jobs:
                    break
                if all(need in done for need in DECK_TABLE[name][2]):
                    waiting.remove(name)
                    runs[name].start(DECK_TABLE[name][0](setup))
                    running[runs[name].process.pid] = runs[name]
            if not running:
                raise MeasureError(f"decks {waiting} wait on decks that are not run")
            pid, status, usage = os.wait4(-1, 0)
            run = running.pop(pid)
            run.finished(status, usage)
            run.check()
            figures.update(DECK_TABLE[run.name][1](setup, run))
            done.add(run.name)
    finally:
        # a failed deck stops the others
        for run in running.values():
            run.process.kill()
            run.process.wait()
            run.out.close()
    return runs, figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", required=True, help="folder for the decks, waveforms and params.txt")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once, one thread each")
    parser.add_argument("--only", help="comma-separated decks, while working on them (writes no params.txt)")
    parser.add_argument("--reuse", action="store_true",
                        help="with --only: measure the waveforms of an earlier run in the same folder")
    args = parser.parse_args()

    folder = pathlib.Path(args.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    setup = Setup(folder)
    (folder / ".spiceinit").write_text(SPICE_INIT)
    names = list(DECK_TABLE) if not args.only else args.only.split(",")
    unknown = [name for name in names if name not in DECK_TABLE]
    if unknown:
        raise MeasureError(f"no such decks: {unknown}")
    for name in list(names):
        names[:0] = [need for need in DECK_TABLE[name][2] if need not in names]
    notes = []
    for name in list(names):
        cell = DECK_TABLE[name][3]
        if cell and cell not in setup.cells:
            names.remove(name)
            notes.append(f"{cell} is not in the netlist, so deck {name} was not run")

    runs, figures = run_decks(setup, names, max(1, args.jobs), args.reuse and bool(args.only))
    combined(setup, figures)
    total = 0.0
    for name in names:
        print(f"cpu_s_{name} = {runs[name].cpu_s:.1f}")
        total += runs[name].cpu_s
    print(f"cpu_s_total = {total:.1f}")
    if args.only:
        for name, value in vars(setup).items():
            if isinstance(value, float) and name not in ("vdd", "temp"):
                print(f"# setup.{name} = {value:.6g}")
        for name, value in figures.items():
            print(f"# {name} = {' '.join(map(str, value[:16])) if isinstance(value, list) else value}")
        return

    figures.update({"corner": setup.corner, "vdd": setup.vdd, "temp": setup.temp})
    (folder / "params.txt").write_text(params_text(setup, figures, notes))
    missing = [name for name in NAMES if figures.get(name) is None and name not in OPTIONAL]
    for note in notes:
        print(f"measure_blocks: {note}", file=sys.stderr)
    if missing:
        raise MeasureError(f"params.txt lacks {', '.join(missing)}")
    for name in ("tx_latency_ps", "boost_on_ps", "padmon_delay_ps", "rx_data_delay_ps", "outb_delay_ps",
                 "clk4_delay_ps", "deser_clk_to_q_ps", "energy_write_pj_per_bit", "energy_read_pj_per_bit"):
        print(f"{name} = {figures[name]}")
    # energy parts behind the two totals, for the datasheet
    for part in ("write_driver_j", "ser_j_per_bit", "term_j_per_bit", "dac_j_per_bit", "rx_path_j_per_bit",
                 "deser_j_per_bit"):
        name = part.replace("_j_per_bit", "").replace("_j", "")
        print(f"energy_{name}_pj_per_bit = {getattr(setup, part) * 1e12:.3f}")
    print(f"dly_code0_ps = {figures['dly_delay_ps'][0]}")
    print(f"dly_code0_mismatch_ps = {figures['dly_delay_ps'][0] - figures['rx_data_delay_ps']:.2f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as problem:
        print(f"measure_blocks: {problem}", file=sys.stderr)
        sys.exit(1)
