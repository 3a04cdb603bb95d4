"""Checks of the ser2 window bench on made-up waveforms with known answers."""

import os
import pathlib
import re
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import txser_window as tw  # noqa: E402

VDD = 1.8
STEP = 1e-12


def square(time, edges, start_high=False):
    """A 0 to VDD waveform toggling at each edge time, with 20 ps linear edges."""
    wave = np.full_like(time, VDD if start_high else 0.0)
    level = start_high
    for when in edges:
        target = 0.0 if level else VDD
        ramp = np.clip((time - when) / 20e-12 + 0.5, 0.0, 1.0)
        wave = wave + (target - wave) * ramp * (time >= when - 10e-12)
        level = not level
    return wave


def clocks(stop, rise_delay, fall_delay, b_fall_delay, b_rise_delay):
    time = np.arange(0.0, stop, STEP)
    ck0_edges = []
    clk200_edges, clk200_b_edges = [], []
    k = 0
    while tw.FIRST_CK0 + k * tw.CK_PERIOD / 2 < stop:
        ck0_edges.append(tw.FIRST_CK0 + k * tw.CK_PERIOD / 2)
        k += 1
    for n, rise in enumerate(ck0_edges[::2]):
        if n % 2 == 0:
            clk200_edges.append(rise + rise_delay)
            clk200_b_edges.append(rise + b_fall_delay)
        else:
            clk200_edges.append(rise + fall_delay)
            clk200_b_edges.append(rise + b_rise_delay)
    return {"time": time, "v(ck0)": square(time, ck0_edges),
            "v(clk200)": square(time, [t for t in clk200_edges if t < stop]),
            "v(clk200_b)": square(time, [t for t in clk200_b_edges if t < stop], start_high=True)}


def din_wave(time, words, phase):
    bits = [word >> j & 1 for word in words for j in range(tw.LINES)]
    edges, level = [], 0
    for k, bit in enumerate(bits):
        if bit != level:
            edges.append(tw.FIRST_CK0 + tw.WORD + tw.UI * k + phase)
            level = bit
    return square(time, edges)


# reading

def write_waves(path, names, rows):
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(str(v) for v in row) for row in rows) + "\n")


def test_waves_are_read_by_name(tmp_path):
    names = list(reversed(tw.WAVES))
    rows = [[k * 1.0 + c for c in range(len(names))] for k in range(3)]
    write_waves(tmp_path / "w.txt", names, rows)
    waves = tw.read_waves(tmp_path / "w.txt")
    assert list(waves["time"]) == [len(names) - 1.0, len(names), len(names) + 1.0]
    assert list(waves["v(ck0)"]) == [0.0 + names.index("v(ck0)"), 1.0 + names.index("v(ck0)"),
                                     2.0 + names.index("v(ck0)")]


@pytest.mark.parametrize("fault", ["garbled", "short_row", "missing_column", "no_rows", "time_back", "not_finite"])
def test_bad_waves_fail(tmp_path, fault):
    names = list(tw.WAVES)
    rows = [[k * 1.0] * len(names) for k in range(4)]
    if fault == "garbled":
        rows[2][3] = "1.2e-0x"
    elif fault == "short_row":
        rows[2] = rows[2][:-1]
    elif fault == "missing_column":
        names = names[:-1]
        rows = [row[:-1] for row in rows]
    elif fault == "no_rows":
        rows = rows[:1]
    elif fault == "time_back":
        rows[3][0] = 1.0
    elif fault == "not_finite":
        rows[1][4] = "nan"
    write_waves(tmp_path / "w.txt", names, rows)
    with pytest.raises(tw.BenchError):
        tw.read_waves(tmp_path / "w.txt")


def test_repeated_times_keep_the_last_point(tmp_path):
    names = list(tw.WAVES)
    rows = [[0.0] * len(names), [1.0] * len(names), [1.0] + [2.0] * (len(names) - 1), [3.0] * len(names)]
    write_waves(tmp_path / "w.txt", names, rows)
    waves = tw.read_waves(tmp_path / "w.txt")
    assert list(waves["time"]) == [0.0, 1.0, 3.0]
    assert list(waves["v(din)"]) == [0.0, 2.0, 3.0]


def test_missing_wave_file_fails(tmp_path):
    with pytest.raises(tw.BenchError, match="no waveforms"):
        tw.read_waves(tmp_path / "none.txt")


def test_spice_problems():
    assert tw.spice_problem("Error: measure tr failed") == "error"
    assert tw.spice_problem("doAnalyses: TRAN:  Timestep too small") == "timestep too small"
    assert tw.spice_problem("Circuit: Dobbit\nNo. of Data Rows : 4000") is None


# clocks

def test_crossing_directions():
    time = np.arange(0.0, 1e-9, STEP)
    wave = square(time, [200e-12, 700e-12])
    assert tw.crossings(time, wave, VDD / 2, "rise") == pytest.approx([200e-12], abs=0.5e-12)
    assert tw.crossings(time, wave, VDD / 2, "fall") == pytest.approx([700e-12], abs=0.5e-12)
    assert len(tw.crossings(time, wave, VDD / 2, "both")) == 2


def test_ckdiv_delays_known_and_unequal():
    waves = clocks(30e-9, 190e-12, 230e-12, 205e-12, 250e-12)
    figures = tw.ckdiv_figures(waves, VDD, tw.FIRST_CK0 + tw.WORD)
    assert figures["ck0_to_clk200_rise_ps"] == pytest.approx(190, abs=0.5)
    assert figures["ck0_to_clk200_fall_ps"] == pytest.approx(230, abs=0.5)
    assert figures["ck0_to_clk200_b_fall_ps"] == pytest.approx(205, abs=0.5)
    assert figures["ck0_to_clk200_b_rise_ps"] == pytest.approx(250, abs=0.5)


def test_word_rises_follow_clk200():
    waves = clocks(30e-9, 312e-12, 330e-12, 300e-12, 320e-12)
    rises = tw.word_rises(waves["time"], waves["v(clk200)"], VDD / 2, 4)
    expect = [tw.FIRST_CK0 + tw.WORD * w + 312e-12 for w in range(4)]
    assert rises == pytest.approx(expect, abs=0.5e-12)


def test_stopped_divider_fails():
    waves = clocks(30e-9, 190e-12, 230e-12, 205e-12, 250e-12)
    waves["v(clk200)"] = np.zeros_like(waves["time"])
    with pytest.raises(tw.BenchError):
        tw.ckdiv_figures(waves, VDD, tw.FIRST_CK0 + tw.WORD)
    with pytest.raises(tw.BenchError):
        tw.word_rises(waves["time"], waves["v(clk200)"], VDD / 2, 4)


# stimulus

def edge_centres(text, line):
    pwl = re.search(rf"^Vd{line} \S+ 0 PWL\((.*)\)$", text, re.M).group(1).split()
    times = [float(value.rstrip("n")) * 1e-9 for value in pwl[0::2]]
    return [(a + b) / 2 for a, b in zip(times[1::2], times[2::2])]


def test_launches_sit_at_their_offsets():
    words, launches = tw.schedule([2.3e-9, -2.2e-9])
    assert words[2:] == [tw.PATTERN, tw.PATTERN ^ 0xFF, tw.PATTERN] * 2
    text = tw.sources(words, launches, 300e-12)
    base = tw.FIRST_CK0 + 300e-12
    expect = [base + tw.WORD * w + launches[w] for w in (0, 1, 2, 3, 4, 6, 7)]
    assert launches[3:5] == [2.3e-9, 2.3e-9] and launches[6:8] == [-2.2e-9, -2.2e-9]
    assert edge_centres(text, 0) == pytest.approx(expect, abs=1e-15)


def test_overlapping_launches_fail():
    words = [0x00, 0xFF, 0x00]
    with pytest.raises(tw.BenchError, match="before the previous edge"):
        tw.sources(words, [0.0, 4.0e-9, -1.0e-9], 0.0)


# judging

def test_bits_and_phase_of_a_known_din():
    words = tw.WARMUP + [tw.PATTERN, tw.PATTERN ^ 0xFF, tw.PATTERN] * 2
    time = np.arange(0.0, tw.stop_time(words), STEP)
    din = din_wave(time, words, 280e-12)
    phase = tw.din_phase(time, din, VDD / 2, tw.FIRST_CK0 + tw.WORD * 3)
    assert phase == pytest.approx(280e-12, abs=1e-12)
    received = tw.received_bits(time, din, VDD / 2, len(words), phase)
    assert tw.group_passes(words, received, 2) == [True, True]


def test_a_wrong_or_unclear_bit_fails_its_group_only():
    words = tw.WARMUP + [tw.PATTERN, tw.PATTERN ^ 0xFF, tw.PATTERN] * 3
    received = [[w >> j & 1 for j in range(tw.LINES)] for w in words]
    received[2 + 4][5] ^= 1
    received[2 + 8][0] = None
    assert tw.group_passes(words, received, 3) == [True, False, False]


def test_window_edge_from_the_inside_out():
    offsets = [1.5, 1.6, 1.7, 1.8]
    assert tw.window_edge(offsets, [True, True, False, False]) == (1, 2)
    assert tw.window_edge(offsets, [True, False, True, False]) == (0, 1)
    with pytest.raises(tw.BenchError, match="innermost"):
        tw.window_edge(offsets, [False, True, True, True])
    with pytest.raises(tw.BenchError, match="not reached"):
        tw.window_edge(offsets, [True] * 4)
    with pytest.raises(tw.BenchError):
        tw.window_edge(offsets, [True, False])


def test_fine_steps_go_outward():
    assert tw.fine_offsets(2.2e-9, 2.3e-9) == pytest.approx([2.2e-9 + k * 10e-12 for k in range(1, 10)])
    assert tw.fine_offsets(-2.3e-9, -2.4e-9) == pytest.approx([-2.3e-9 - k * 10e-12 for k in range(1, 10)])


def test_measured_launch_takes_the_latest_or_earliest_line():
    words, launches = tw.schedule([2.0e-9])
    time = np.arange(0.0, tw.stop_time(words), STEP)
    rises = np.array([tw.FIRST_CK0 + tw.WORD * w + 200e-12 for w in range(len(words))])
    waves = {}
    for line in range(tw.LINES):
        edges, level = [], (words[0] ^ 0xFF) >> line & 1
        for w, word in enumerate(words):
            if word >> line & 1 != level:
                edges.append(rises[w] + launches[w] + (line * 1e-12 if w == 3 else 0.0))
                level ^= 1
        waves[f"v(d{line})"] = square(time, edges, start_high=bool((words[0] ^ 0xFF) >> line & 1))
    late = tw.measured_launches(time, waves, VDD / 2, launches, rises, 1, True)
    early = tw.measured_launches(time, waves, VDD / 2, launches, rises, 1, False)
    assert late[0] == pytest.approx(2.007e-9, abs=0.5e-12)
    assert early[0] == pytest.approx(2.0e-9, abs=0.5e-12)


def test_needs_the_signoff_environment(tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "txser_window.py")], cwd=tmp_path,
                          env=env, capture_output=True, text=True)
    assert done.returncode == 1
    assert "SIGNOFF_DIR is not set" in done.stderr
