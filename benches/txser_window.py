#!/usr/bin/env python3
"""ser2 data window and ckdiv delays: words launched late and early against the clk200 rise."""
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "txser_window.sp"

UI = 625e-12
WORD = 8 * UI
CK_PERIOD = 4 * UI
FIRST_CK0 = 1.025e-9
EDGE = 80e-12
LINES = 8

# Guard words are launched 1 ns after the clk200 rise, inside the range the txser bench holds.
GUARD = 1.0e-9
PATTERN = 0xC5
WARMUP = [PATTERN, PATTERN ^ 0xFF]
CLOCK_WORDS = 4

COARSE_STEP = 100e-12
COARSE_COUNT = 16
FINE_STEP = 10e-12
FINE_COUNT = 9
LATE_COARSE = [1.5e-9 + COARSE_STEP * k for k in range(COARSE_COUNT)]
EARLY_COARSE = [-1.5e-9 - COARSE_STEP * k for k in range(COARSE_COUNT)]

SIGNS = ("error", "simulation interrupted", "timestep too small", "aborted")
SPICE_INIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
WAVES = ["time", "v(ck0)", "v(clk200)", "v(clk200_b)", "v(din)"] + [f"v(d{i})" for i in range(LINES)]


class BenchError(Exception):
    pass


# waveforms

def read_waves(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"no waveforms: {error}") from None
    if len(lines) < 3:
        raise BenchError(f"{path} holds no waveforms")
    names = lines[0].split()
    missing = [name for name in WAVES if name not in names]
    if missing:
        raise BenchError(f"{path} lacks {', '.join(missing)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise BenchError(f"{path} line {number} is not numeric: {line[:60]}") from None
        if len(values) != len(names):
            raise BenchError(f"{path} line {number} has {len(values)} columns, not {len(names)}")
        rows.append(values)
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise BenchError(f"{path}: a value is not a finite number")
    step = np.diff(table[:, 0])
    if np.any(step < 0):
        raise BenchError(f"{path}: time goes back")
    # ngspice can print several points at one time at a source breakpoint, so only the last is kept
    table = table[np.append(step > 0, True)]
    return {name: table[:, column] for column, name in enumerate(names)}


def crossings(time, values, level, direction):
    """Interpolated times where values cross level: 'rise', 'fall' or 'both'."""
    above = values > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if direction == "rise":
        index = index[above[index + 1]]
    elif direction == "fall":
        index = index[~above[index + 1]]
    elif direction != "both":
        raise ValueError(f"unknown direction {direction}")
    v0, v1 = values[index], values[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


# clocks

def delays_after(reference, edges, start, limit):
    """Delay of every edge after start from the last reference edge before it."""
    delays = []
    for when in edges[edges > start]:
        before = reference[reference < when]
        if len(before) == 0 or when - before[-1] > limit:
            raise BenchError(f"no ck0 rise within {limit * 1e12:.0f} ps before the edge at {when * 1e9:.3f} ns")
        delays.append(when - before[-1])
    if not delays:
        raise BenchError("no divided clock edge to measure")
    return np.array(delays)


def ckdiv_figures(waves, vdd, start):
    """ck0 rise to both edges of clk200 and clk200_b, mean over the edges after start."""
    time, level = waves["time"], vdd / 2
    ck0 = crossings(time, waves["v(ck0)"], level, "rise")
    figures = {}
    for net, tag in (("v(clk200)", "clk200"), ("v(clk200_b)", "clk200_b")):
        for direction in ("rise", "fall"):
            edges = crossings(time, waves[net], level, direction)
            delay = delays_after(ck0, edges, start, CK_PERIOD / 2)
            figures[f"ck0_to_{tag}_{direction}_ps"] = float(np.mean(delay)) * 1e12
    return figures


def word_rises(time, clk200, level, words):
    """The clk200 rise in the first half of each word's period."""
    rises = crossings(time, clk200, level, "rise")
    found = []
    for w in range(words):
        start = FIRST_CK0 + WORD * w - CK_PERIOD / 2
        inside = rises[(rises >= start) & (rises < start + CK_PERIOD)]
        if len(inside) != 1:
            raise BenchError(f"word {w}: {len(inside)} clk200 rises near {start * 1e9 + 1.25:.3f} ns")
        found.append(inside[0])
    return np.array(found)


# stimulus

def schedule(offsets):
    """Words and launch offsets: two warm-up words, then a guard and two test words for each offset.

    Each test word flips every line, so both edges of every line are launched at the offset.
    """
    words, launches = list(WARMUP), [GUARD] * len(WARMUP)
    for offset in offsets:
        words += [PATTERN, PATTERN ^ 0xFF, PATTERN]
        launches += [GUARD, offset, offset]
    return words, launches


def sources(words, launches, rise_delay, vdd_name="{vdd}"):
    """One PWL source a line, each edge centred on its word's launch."""
    text = []
    for line in range(LINES):
        level = (words[0] ^ 0xFF) >> line & 1
        points = [(0.0, level)]
        for w, (word, launch) in enumerate(zip(words, launches)):
            bit = word >> line & 1
            if bit == level:
                continue
            centre = FIRST_CK0 + WORD * w + rise_delay + launch
            if centre - EDGE / 2 <= points[-1][0]:
                raise BenchError(f"line {line}: word {w} launched before the previous edge ends")
            points += [(centre - EDGE / 2, level), (centre + EDGE / 2, bit)]
            level = bit
        pwl = " ".join(f"{t * 1e9:.4f}n {vdd_name if v else 0}" for t, v in points)
        text += [f"Vd{line} d{line}_src 0 PWL({pwl})", f"Rd{line} d{line}_src d{line} 1k"]
    return "\n".join(text)


def stop_time(words):
    return FIRST_CK0 + WORD * (len(words) + 1) + UI


# judging

def din_phase(time, din, level, start):
    """Mean position of din crossings after start within the UI grid from the first ck0 rise."""
    edges = crossings(time, din, level, "both")
    edges = edges[edges > start]
    if len(edges) < 8:
        raise BenchError(f"din crossed mid-supply {len(edges)} times")
    angle = 2 * math.pi * (edges - FIRST_CK0) / UI
    phase = math.atan2(np.mean(np.sin(angle)), np.mean(np.cos(angle))) / (2 * math.pi) * UI
    if phase < 0:
        phase += UI
    return phase


def received_bits(time, din, level, words, phase):
    """Each bit of each word as din gives it over the middle half of its slot, None where unclear."""
    received = []
    for w in range(words):
        bits = []
        for j in range(LINES):
            centre = FIRST_CK0 + WORD * (w + 1) + UI * j + phase + UI / 2
            samples = np.interp([centre - UI / 4, centre, centre + UI / 4], time, din) > level
            bits.append(int(samples[0]) if samples.all() or not samples.any() else None)
        received.append(bits)
    return received


def group_passes(words, received, count):
    """Whether every bit of each test group (guard and two test words) came out right."""
    first = len(WARMUP)
    passes = []
    for k in range(count):
        group = range(first + 3 * k, first + 3 * k + 3)
        passes.append(all(received[w][j] == (words[w] >> j & 1) for w in group for j in range(LINES)))
    return passes


def measured_launches(time, waves, level, launches, rises, count, late):
    """Latest (late) or earliest line crossing of each group's two test words, from its clk200 rise."""
    first = len(WARMUP)
    found = []
    edges = [crossings(time, waves[f"v(d{line})"], level, "both") for line in range(LINES)]
    for k in range(count):
        times = []
        for w in (first + 3 * k + 1, first + 3 * k + 2):
            nominal = rises[w] + launches[w]
            for line in range(LINES):
                near = edges[line][np.abs(edges[line] - nominal) < 200e-12]
                if len(near) != 1:
                    raise BenchError(f"line d{line}: {len(near)} edges near the launch of word {w}")
                times.append(near[0] - rises[w])
        found.append(max(times) if late else min(times))
    return found


def window_edge(offsets, passes):
    """Last passing offset before the first failing one, offsets ordered from the inside out."""
    if len(offsets) != len(passes) or not offsets:
        raise BenchError("offsets and results do not pair up")
    if not passes[0]:
        raise BenchError(f"the innermost launch {offsets[0] * 1e12:.0f} ps already fails")
    if all(passes):
        raise BenchError(f"every launch passed up to {offsets[-1] * 1e12:.0f} ps, the edge was not reached")
    first_fail = passes.index(False)
    return first_fail - 1, first_fail


def fine_offsets(passing, failing):
    step = FINE_STEP if failing > passing else -FINE_STEP
    return [passing + step * (j + 1) for j in range(FINE_COUNT)]


# running

def spice_problem(text):
    lowered = text.lower()
    for sign in SIGNS:
        if sign in lowered:
            return sign
    return None


class Run:
    def __init__(self, name, work, header, netlist, words, launches, rise_delay):
        self.name, self.work = name, Path(work)
        self.words, self.launches = words, launches
        self.wave = self.work / f"{name}.txt"
        self.log = self.work / f"{name}.log"
        text = DECK.read_text()
        for key, value in (("HEADER", header), ("NETLIST", netlist), ("WAVE", self.wave.name),
                           ("SOURCES", sources(words, launches, rise_delay)),
                           ("STOP", f"{stop_time(words) * 1e9:.4f}n")):
            text = text.replace(f"@{key}@", str(value))
        if "@" in text:
            raise BenchError(f"{DECK} has a placeholder left")
        (self.work / f"{name}.sp").write_text(text)

    def start(self):
        self.output = open(self.log, "w")
        self.process = subprocess.Popen(["ngspice", "-b", f"{self.name}.sp"], cwd=self.work,
                                        stdout=self.output, stderr=subprocess.STDOUT)

    def finish(self):
        code = self.process.wait()
        self.output.close()
        problem = spice_problem(self.log.read_text(errors="replace"))
        if code != 0 or problem:
            raise BenchError(f"{self.name}: ngspice exit {code}, {problem or 'no message'}; see {self.log}")
        return read_waves(self.wave)


def run_all(runs):
    """At most two ngspice runs at once, one thread each."""
    results = {}
    for pair in (runs[i:i + 2] for i in range(0, len(runs), 2)):
        for run in pair:
            run.start()
        for run in pair:
            results[run.name] = run.finish()
    return results


def judge(run, waves, vdd, offsets, late):
    """Pass or fail and the measured launch of each group."""
    time, level = waves["time"], vdd / 2
    rises = word_rises(time, waves["v(clk200)"], level, len(run.words))
    phase = din_phase(time, waves["v(din)"], level, FIRST_CK0 + WORD * (len(WARMUP) + 1))
    received = received_bits(time, waves["v(din)"], level, len(run.words), phase)
    passes = group_passes(run.words, received, len(offsets))
    launches = measured_launches(time, waves, level, run.launches, rises, len(offsets), late)
    with open(run.work / f"{run.name}.groups", "w") as table:
        table.write("# offset_ps launch_ps result\n")
        for offset, launch, ok in zip(offsets, launches, passes):
            table.write(f"{offset * 1e12:8.0f} {launch * 1e12:9.2f} {'pass' if ok else 'fail'}\n")
    return launches, passes


def stepped(name, work, header, netlist, offsets, rise_delay):
    words, launches = schedule(offsets)
    return Run(name, work, header, netlist, words, launches, rise_delay)


def main():
    try:
        work = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        raise BenchError(f"{missing.args[0]} is not set: run this as a signoff command bench") from None
    (work / ".spiceinit").write_text(SPICE_INIT)

    # clocks, with guard words only
    words = WARMUP + [PATTERN, PATTERN ^ 0xFF] * (CLOCK_WORDS // 2)
    clock = Run("clock", work, header, netlist, words, [GUARD] * len(words), 0.0)
    waves = run_all([clock])["clock"]
    figures = ckdiv_figures(waves, vdd, FIRST_CK0 + WORD)
    time, level = waves["time"], vdd / 2
    phase = din_phase(time, waves["v(din)"], level, FIRST_CK0 + WORD * (len(WARMUP) + 1))
    received = received_bits(time, waves["v(din)"], level, len(words), phase)
    wrong = sum(received[w][j] != (words[w] >> j & 1) for w in range(len(WARMUP), len(words)) for j in range(LINES))
    if wrong:
        raise BenchError(f"{wrong} bits wrong with every word launched {GUARD * 1e9:.1f} ns after the clk200 rise")
    figures["din_delay_ps"] = phase * 1e12
    rise_delay = figures["ck0_to_clk200_rise_ps"] * 1e-12

    # coarse steps, then fine steps between the last pass and the first fail
    sides = {"late": (LATE_COARSE, True), "early": (EARLY_COARSE, False)}
    coarse = {name: stepped(name, work, header, netlist, offsets, rise_delay)
              for name, (offsets, _) in sides.items()}
    coarse_waves = run_all(list(coarse.values()))
    runs, found = [], {}
    for name, (offsets, late) in sides.items():
        launches, passes = judge(coarse[name], coarse_waves[name], vdd, offsets, late)
        passing, failing = window_edge(offsets, passes)
        found[name] = (launches, passes, passing, failing)
        runs.append(stepped(f"{name}_fine", work, header, netlist,
                            fine_offsets(offsets[passing], offsets[failing]), rise_delay))
    fine = run_all(runs)

    past_edge = 0
    for run, (name, (offsets, late)) in zip(runs, sides.items()):
        launches, passes, passing, failing = found[name]
        past_edge += sum(passes[failing:])
        steps = fine_offsets(offsets[passing], offsets[failing])
        fine_launches, fine_passes = judge(run, fine[run.name], vdd, steps, late)
        combined = [launches[passing]] + fine_launches + [launches[failing]]
        last, first = window_edge([offsets[passing]] + steps + [offsets[failing]],
                                  [True] + fine_passes + [False])
        past_edge += sum(fine_passes[first:])
        word = "latest" if late else "earliest"
        figures[f"ser2_{word}_launch_ps"] = combined[last] * 1e12
        figures[f"ser2_{name}_fail_launch_ps"] = combined[first] * 1e12
    figures["ser2_window_ps"] = figures["ser2_latest_launch_ps"] - figures["ser2_earliest_launch_ps"]
    figures["ser2_passes_past_edge"] = past_edge

    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"txser_window bench: {error}", file=sys.stderr)
        sys.exit(1)
