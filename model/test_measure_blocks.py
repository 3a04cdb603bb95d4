"""Tests of the parsing and figure code of measure_blocks.py on made-up waveforms."""

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure_blocks as mb  # noqa: E402

PS = 1e-12
NS = 1e-9


def waves_of(tmp_path, time, vectors, name="w.txt"):
    """Waves from a dict of ngspice vector names to arrays."""
    path = tmp_path / name
    rows = [" ".join(["time"] + list(vectors))]
    for k, t in enumerate(time):
        rows.append(" ".join([f"{t:.12e}"] + [f"{vectors[n][k]:.12e}" for n in vectors]))
    path.write_text("\n".join(rows) + "\n")
    return mb.Waves(path)


def ramp(time, start, duration, low, high):
    """Level low until start, then a linear ramp to high over duration."""
    return low + (high - low) * np.clip((time - start) / duration, 0, 1)


class FakeSetup:
    def __init__(self, folder, vdd=1.8, cells=()):
        self.folder, self.vdd, self.cells = folder, vdd, {cell: [] for cell in cells}
        self.corner, self.temp = "tt_25c_1v80", 25.0

    def wave(self, name):
        return self.folder / f"{name}.txt"


# reading waveforms

def test_waves_reads_vectors(tmp_path):
    (tmp_path / "a.txt").write_text(" time v(a) i(vdd)\n 0 1 -2\n 1e-9 3 -4\n")
    waves = mb.Waves(tmp_path / "a.txt")
    assert list(waves["v(a)"]) == [1, 3]
    assert waves.at("i(vdd)", 0.5e-9) == pytest.approx(-3)


@pytest.mark.parametrize("text", [
    "",
    "t v(a)\n0 1\n1 2\n",
    "time v(a) v(a)\n0 1 1\n1 2 2\n",
    "time v(a)\n0 1\n",
    "time v(a)\n0 1\n1 2 3\n",
    "time v(a)\n0 1\n1 625ps\n",
    "time v(a)\n0 1\n1 nan\n",
    "time v(a)\n0 1\n0 2\n",
])
def test_waves_refuses_garbled_files(tmp_path, text):
    (tmp_path / "bad.txt").write_text(text)
    with pytest.raises(mb.MeasureError):
        mb.Waves(tmp_path / "bad.txt")


def test_waves_refuses_missing_file_and_vector(tmp_path):
    with pytest.raises(mb.MeasureError):
        mb.Waves(tmp_path / "none.txt")
    (tmp_path / "a.txt").write_text("time v(a)\n0 1\n1 2\n")
    with pytest.raises(mb.MeasureError):
        mb.Waves(tmp_path / "a.txt")["v(b)"]
    with pytest.raises(mb.MeasureError):
        mb.Waves(tmp_path / "a.txt").at("v(a)", 2.0)


def test_sweep_file_needs_its_codes(tmp_path):
    (tmp_path / "s.txt").write_text(" v-sweep i(v)\n 0 1\n 8 2\n 16 3\n")
    waves = mb.Waves(tmp_path / "s.txt", scale=None)
    mb.swept(waves, (0, 8, 15), 8)
    with pytest.raises(mb.MeasureError):
        mb.swept(waves, (0, 4, 8), 4)
    with pytest.raises(mb.MeasureError):
        mb.swept(waves, (0, 8), 8)


# crossings and edges

def test_crossing_times_and_directions():
    time = np.linspace(0, 10 * NS, 1001)
    values = np.sin(2 * np.pi * time / (4 * NS))
    rises = mb.crossings(time, values, 0.5, "rise")
    falls = mb.crossings(time, values, 0.5, "fall")
    # sin = 0.5 at 1/12 and 5/12 of the period
    assert rises[0] == pytest.approx(4 * NS / 12, abs=2 * PS)
    assert falls[0] == pytest.approx(4 * NS * 5 / 12, abs=2 * PS)
    assert mb.first_crossing(time, values, 0.5, "rise", 1 * NS) == pytest.approx(4 * NS * 13 / 12, abs=2 * PS)
    with pytest.raises(mb.MeasureError):
        mb.first_crossing(time, values, 0.5, "rise", 1 * NS, 4 * NS)
    with pytest.raises(mb.MeasureError):
        mb.first_crossing(time, values, 2.0, "rise", 0)
    with pytest.raises(ValueError):
        mb.crossings(time, values, 0.5, "up")


def test_edge_20_80_of_a_ramp():
    time = np.linspace(0, 2 * NS, 2001)
    rising = ramp(time, 1 * NS, 100 * PS, 0.45, 1.35)
    assert mb.edge_20_80(time, rising, 1.05 * NS, "rise") == pytest.approx(60 * PS, abs=1 * PS)
    falling = ramp(time, 1 * NS, 200 * PS, 1.35, 0.45)
    assert mb.edge_20_80(time, falling, 1.1 * NS, "fall") == pytest.approx(120 * PS, abs=1 * PS)
    with pytest.raises(mb.MeasureError):
        mb.edge_20_80(time, falling, 1.1 * NS, "rise")


def test_step_response_of_an_rc():
    tau = 200 * PS
    time = np.linspace(0, 5 * NS, 5001)
    values = 0.3 + 0.5 * (1 - np.exp(-np.clip(time - 1 * NS, 0, None) / tau))
    response = mb.step_response(time, values, 1 * NS, 10 * PS, 100)
    assert response[0] == pytest.approx(0, abs=1e-6)
    assert response[20] == pytest.approx(0.5 * (1 - np.exp(-1)), abs=1e-3)
    with pytest.raises(mb.MeasureError):
        mb.step_response(time, values, 1 * NS, 10 * PS, 500)


# legs

def test_leg_ohms_and_code():
    up, down = mb.leg_ohms(1.8, [4.5e-3, 9e-3], [-3e-3, -4.5e-3])
    assert list(up) == pytest.approx([200, 100])
    assert list(down) == pytest.approx([300, 200])
    with pytest.raises(mb.MeasureError):
        mb.leg_ohms(1.8, [4.5e-3], [3e-3])
    codes = (0, 8, 16)
    ohms = 1 / (1e-3 * (2 + 0.25 * np.array(codes)))
    # 200 ohm is 5 mS, reached at code 12
    assert mb.code_for(codes, ohms) == 12
    # out of reach on either side: the end code the calibration would stop on
    assert mb.code_for(codes, ohms, target=1000) == 0
    assert mb.code_for(codes, ohms, target=50) == 16
    with pytest.raises(mb.MeasureError):
        mb.code_for(codes, ohms[::-1])


# boost loop

def boost_waves(tmp_path, vdd=1.8, rise_width=475 * PS, fall_width=375 * PS, fall_release=True):
    """din up at 1 ns and down at 3 ns; the boost current reaches +-10 mA 200 ps after each edge
    and ramps off in 100 ps once the gate falls."""
    time = np.linspace(0, 5 * NS, 5001)
    din = ramp(time, 0.96 * NS, 80 * PS, 0, vdd) - ramp(time, 2.96 * NS, 80 * PS, 0, vdd)
    gate = np.zeros_like(time)
    current = np.zeros_like(time)
    for start, width, sign, release in ((1 * NS, rise_width, 1, True), (3 * NS, fall_width, -1, fall_release)):
        on = start + 150 * PS
        gate += ramp(time, start + 100 * PS, 20 * PS, 0, vdd)
        level = ramp(time, on, 50 * PS, 0, 10e-3)
        if release:
            off = on + 25 * PS + width - 50 * PS
            gate -= ramp(time, off - 10 * PS, 20 * PS, 0, vdd)
            level -= ramp(time, off, 100 * PS, 0, 10e-3)
        current += sign * level
    return waves_of(tmp_path, time, {"v(din)": din, "v(b0)": gate, "i(vsense)": current})


def test_boost_edge_width_and_turn_on(tmp_path):
    waves = boost_waves(tmp_path)
    on, width = mb.boost_edge(waves, 1.8, 1 * NS, 3 * NS, "rise")
    # half current 175 ps after the din edge, released at half current 475 ps later
    assert on == pytest.approx(175 * PS, abs=2 * PS)
    assert width == pytest.approx(475 * PS, abs=2 * PS)
    on, width = mb.boost_edge(waves, 1.8, 3 * NS, 5 * NS, "fall")
    assert on == pytest.approx(175 * PS, abs=2 * PS)
    assert width == pytest.approx(375 * PS, abs=2 * PS)
    with pytest.raises(mb.MeasureError):
        mb.boost_edge(waves, 1.8, 1 * NS, 3 * NS, "fall")


def test_boost_without_release(tmp_path):
    waves = boost_waves(tmp_path, fall_release=False)
    on, width = mb.boost_edge(waves, 1.8, 3 * NS, 5 * NS, "fall")
    assert on == pytest.approx(175 * PS, abs=2 * PS)
    assert width is None


def test_boost_still_on_from_the_edge_before(tmp_path):
    waves = boost_waves(tmp_path, rise_width=2200 * PS)
    assert mb.boost_edge(waves, 1.8, 3 * NS, 5 * NS, "fall") == (None, None)


def schedule_waves(tmp_path, widths, vdd=1.8):
    """Din, pair gate and boost current for the boost deck's schedule; widths maps a position in
    the schedule to the boost width (None: not released before the next edge)."""
    schedule, end = mb.boost_schedule()
    time = np.arange(0, end + 50 * PS, 2 * PS)
    din, gate, current = np.zeros_like(time), np.zeros_like(time), np.zeros_like(time)
    for k, (when, rising, code) in enumerate(schedule):
        sign = 1 if rising else -1
        din += sign * ramp(time, when - 40 * PS, 80 * PS, 0, vdd)
        if code is None:
            continue
        gate += ramp(time, when + 100 * PS, 20 * PS, 0, vdd)
        current += sign * ramp(time, when + 150 * PS, 50 * PS, 0, 10e-3)
        if widths.get(k) is not None:
            off = when + 175 * PS + widths[k] - 50 * PS
            gate -= ramp(time, off - 10 * PS, 20 * PS, 0, vdd)
            current -= sign * ramp(time, off, 100 * PS, 0, 10e-3)
    pad = np.interp(time - 50 * PS, time, din) / 2 + vdd / 4
    waves = waves_of(tmp_path, time, {"v(din)": din, "v(b0)": gate, "i(vsense)": current, "v(pad)": pad})
    return waves, schedule, end


def test_boost_table_drops_the_code_after_a_late_release(tmp_path):
    schedule, _ = mb.boost_schedule()
    widths = {k: (400 + 50 * code) * PS for k, (_, _, code) in enumerate(schedule) if code is not None}
    late = [k for k, (_, _, code) in enumerate(schedule) if code == 3][0]
    # released after the code step, 0.3 UI before the next edge
    widths[late] = 2.7 * mb.UI - 125 * PS
    waves, schedule, end = schedule_waves(tmp_path, widths)
    table, turn_on, to_pad, edges = mb.boost_table(waves, 1.8, schedule, end)
    # code 3 ends too late, and code 2, stepped while it was still on, is not measured
    assert table[3] is None and table[2] is None
    for code in (0, 1, 4, 5, 6, 7):
        assert table[code] == pytest.approx((400 + 50 * code) * PS, abs=3 * PS)
    assert mb.RELEASE_TWICE == (0, 4)
    assert turn_on == pytest.approx(175 * PS, abs=3 * PS)
    assert to_pad == pytest.approx(50 * PS, abs=3 * PS)
    assert len(edges) == 10


def test_release_widths_correct_single_edges_by_the_skew():
    measured = {code: {} for code in range(8)}
    measured[0] = {True: 500 * PS, False: 400 * PS}
    measured[7] = {True: 900 * PS, False: 700 * PS}
    measured[3] = {True: 700 * PS}
    measured[4] = {False: 600 * PS}
    for code in (1, 5):
        measured[code] = {True: 600 * PS}
    for code in (2, 6):
        measured[code] = {False: None}
    widths = mb.release_widths(measured)
    assert widths[0] == pytest.approx(450 * PS)
    assert widths[7] == pytest.approx(800 * PS)
    # skew 100 ps at code 0 and 200 ps at code 7
    assert widths[3] == pytest.approx(700 * PS - (100 + 100 * 3 / 7) * PS / 2)
    assert widths[4] == pytest.approx(600 * PS + (100 + 100 * 4 / 7) * PS / 2)
    assert widths[2] is None and widths[6] is None

    # the other order: falling edges slower, and only code 0 released both ways
    measured[0] = {True: 400 * PS, False: 500 * PS}
    measured[7] = {True: 900 * PS}
    widths = mb.release_widths(measured)
    assert widths[7] == pytest.approx(950 * PS)
    assert widths[3] == pytest.approx(700 * PS + 50 * PS)
    assert widths[4] == pytest.approx(600 * PS - 50 * PS)

    measured[0] = {True: None, False: 500 * PS}
    with pytest.raises(mb.MeasureError):
        mb.release_widths(measured)


def test_pick_release_takes_the_middle_of_the_window():
    ui = mb.UI
    assert mb.pick_release([0.6 * ui, 0.8 * ui, 0.95 * ui, None]) == 1
    assert mb.pick_release([None, 1.2 * ui, 0.88 * ui]) == 2
    with pytest.raises(mb.MeasureError):
        mb.pick_release([None, None])


def test_boost_schedule_alternates_and_repeats_the_end_codes():
    edges, end = mb.boost_schedule()
    codes = [code for _, _, code in edges]
    assert codes == [None, None, 0, 0, 1, 3, 2, 6, 4, 4, 5, 7]
    steps = [a ^ b for a, b in zip(mb.RELEASE_ORDER, mb.RELEASE_ORDER[1:])]
    assert all(step in (1, 2, 4) for step in steps)
    assert sorted(mb.RELEASE_ORDER) == list(mb.RELEASE_CODES)
    assert [rising for _, rising, _ in edges] == [k % 2 == 0 for k in range(len(edges))]
    gaps = np.diff([when for when, _, _ in edges] + [end])
    assert list(gaps) == pytest.approx([2 * mb.UI] * 2 + [3 * mb.UI] * 10)


@pytest.mark.parametrize("rise, fall", [(90 * PS, 130 * PS), (130 * PS, 90 * PS)])
def test_monitor_delay_takes_the_slower_edge(tmp_path, rise, fall):
    time = np.linspace(0, 3 * NS, 3001)
    pad = ramp(time, 0.45 * NS, 100 * PS, 0.8, 1.0) - ramp(time, 1.45 * NS, 100 * PS, 0, 0.2)
    mon = (ramp(time, 0.5 * NS + rise - 20 * PS, 40 * PS, 0, 1.8)
           - ramp(time, 1.5 * NS + fall - 20 * PS, 40 * PS, 0, 1.8))
    waves = waves_of(tmp_path, time, {"v(tpad)": pad, "v(tmon)": mon})
    assert mb.monitor_delay(waves, 1.8, 0.3 * NS, 1.2 * NS) == pytest.approx(max(rise, fall), abs=2 * PS)


# energy

def test_edge_energy_above_the_static_power():
    time = np.linspace(0, 4 * NS, 4001)
    power = np.where(time < 2 * NS, 10e-3, 20e-3)
    power = power + np.where((time > 2.1 * NS) & (time < 2.2 * NS), 50e-3, 0)
    energy, before, after = mb.edge_energy(time, power, 1 * NS, 2 * NS, 3 * NS)
    assert before == pytest.approx(10e-3, rel=1e-3)
    assert after == pytest.approx(20e-3, rel=1e-3)
    assert energy == pytest.approx(50e-3 * 0.1 * NS, rel=0.02)
    with pytest.raises(mb.MeasureError):
        mb.integral(time, power, 3 * NS, 5 * NS)


def test_integral_of_a_known_power():
    time = np.array([0, 1, 2, 3]) * NS
    power = np.array([0, 2, 2, 0]) * 1e-3
    assert mb.integral(time, power, 0, 3 * NS) == pytest.approx(4e-12)
    assert mb.integral(time, power, 0.5 * NS, 1.5 * NS) == pytest.approx(1.75e-12)


# serialiser

def test_din_latency_from_every_crossing(tmp_path):
    vdd, launch = 1.8, 5.5 * NS
    bits = "1011000111"
    time = np.linspace(0, 20 * NS, 20001)
    ck0 = ramp(time, launch - 25 * PS, 50 * PS, 0, vdd)
    first = launch + 5.3 * NS
    din = np.zeros_like(time)
    level = "0" + bits + "0"
    for k in range(len(bits) + 1):
        if level[k + 1] != level[k]:
            step = ramp(time, first + k * mb.UI - 40 * PS, 80 * PS, 0, vdd)
            din += step if level[k + 1] == "1" else -step
    waves = waves_of(tmp_path, time, {"v(ck0)": ck0, "v(din)": din})
    latency, offsets = mb.din_latency(waves, vdd, bits, launch)
    assert latency == pytest.approx(5.3 * NS, abs=1 * PS)
    assert len(offsets) == 6
    with pytest.raises(mb.MeasureError):
        mb.din_latency(waves, vdd, "1" + bits[1:][::-1], launch)


def test_clock_delay_back_to_the_last_clock_edge():
    time = np.linspace(0, 20 * NS, 20001)
    ck0 = np.where((time % (2.5 * NS)) < 1.25 * NS, 1.8, 0.0)
    clk200 = np.where(((time - 0.2 * NS) % (5 * NS)) < 2.5 * NS, 1.8, 0.0)
    clk200[time < 0.2 * NS] = 0
    assert mb.clock_delay(time, ck0, clk200, 0.9) == pytest.approx(0.2 * NS, abs=2 * PS)
    with pytest.raises(mb.MeasureError):
        mb.clock_delay(time[:3000], ck0[:3000], clk200[:3000], 0.9)


# receive

def test_rx_schedule_keeps_the_strobe_quiet_and_codes_in_between():
    edges, changes, end = mb.rx_schedule()
    assert [code for _, code in edges] == list(mb.DLY_CODES)
    for k in range(1, len(edges)):
        previous, now = edges[k - 1][0], edges[k][0]
        assert now - (previous + mb.UI) >= 2 * mb.UI
        assert previous + mb.dly_guess(edges[k - 1][1]) < changes[k] < now - 0.25 * NS
    assert end > edges[-1][0] + mb.dly_guess(mb.DLY_CODES[-1])


@pytest.mark.parametrize("slow", [1, 2])
def test_load_timing_takes_the_slowest_output_of_every_load(slow):
    time = np.linspace(0, 20 * NS, 20001)
    clock = np.where((time % (1.25 * NS)) < 0.625 * NS, 0.0, 1.8)
    # clk4 rises 300 ps after the outb_b rise at 0.625 + 5k ns
    clk4 = np.where(((time - 0.925 * NS) % (5 * NS)) < 2.5 * NS, 1.8, 0.0)
    clk4[time < 0.925 * NS] = 0
    outputs = {}
    for k, name in enumerate(("v(rq0)", "v(fq0)")):
        level = np.zeros_like(time)
        for load, when in enumerate((0.925, 5.925, 10.925, 15.925)):
            # one output of one load comes late, 1400 ps after clk4 instead of 900 or 1100
            delay = 1.4 if (load == slow and k == 1) else (0.9 if k == 0 else 1.1)
            level = np.where(time > (when + delay) * NS, float((load + 1) % 2) * 1.8, level)
        outputs[name] = level
    loads, divider, valid = mb.load_timing(time, clock, clk4, outputs, 0.9)
    assert len(loads) == 3
    assert divider == pytest.approx([300 * PS] * 3, abs=2 * PS)
    assert max(valid) == pytest.approx(1400 * PS, abs=2 * PS)
    assert min(valid) == pytest.approx(1100 * PS, abs=2 * PS)


def test_rxclk_pattern_changes_every_output_at_every_load():
    pattern = mb.rxclk_pattern(40)
    for k in range(4, 40):
        assert pattern[k] != pattern[k - 4]


def test_ring_period_from_the_first_half_periods():
    time = np.linspace(0, 30 * NS, 30001)
    out = np.where(((time - 1 * NS) % (8 * NS)) < 4 * NS, 0.0, 1.8)
    out[time < 1 * NS] = 1.8
    # out falls at 1 ns, rises at 5 ns, falls at 9 ns
    assert mb.ring_period(time, out, 0.9, 0.3 * NS) == pytest.approx(8 * NS, abs=2 * PS)
    assert mb.ring_period(time[:6000], out[:6000], 0.9, 0.3 * NS) == pytest.approx(8 * NS, abs=2 * PS)
    with pytest.raises(mb.MeasureError):
        mb.ring_period(time[:4000], out[:4000], 0.9, 0.3 * NS)


@pytest.mark.parametrize("high", [3 * NS, 5 * NS])
def test_ring_period_refuses_an_unequal_duty(high):
    time = np.linspace(0, 30 * NS, 30001)
    out = np.where(((time - 1 * NS) % (8 * NS)) < high, 1.8, 0.0)
    out[time < 1 * NS] = 0.0
    with pytest.raises(mb.MeasureError):
        mb.ring_period(time, out, 0.9, 0.3 * NS)


# slicer

def test_aperture_edges():
    offsets = [k * 20 * PS for k in range(-1, 8)]
    nominal = 100 * PS
    setup_delays = [100 * PS, 101 * PS, 104 * PS, 108 * PS, 130 * PS, None, None, None, None]
    # last good offset 40 ps, first bad 60 ps: data may cross up to 50 ps after the clock
    assert mb.aperture(offsets, setup_delays, nominal, False) == pytest.approx(-50 * PS)
    hold_delays = [None, None, None, 150 * PS, 105 * PS, 101 * PS, 100 * PS, 100 * PS, 100 * PS]
    # slow at 40 ps, within the margin from 60 ps on
    assert mb.aperture(offsets, hold_delays, nominal, True) == pytest.approx(50 * PS)
    with pytest.raises(mb.MeasureError):
        mb.aperture(offsets, [100 * PS] * 9, nominal, False)
    with pytest.raises(mb.MeasureError):
        mb.aperture(offsets, [100 * PS, None, 100 * PS] + [None] * 6, nominal, False)


def slicer_run(tmp_path, flips):
    """Slicer copies whose decisions flip at the given data offset for each group; clock to q is
    90 ps for a rising q and 80 ps for a falling q."""
    vdd = 1.8
    time = np.linspace(0, mb.SLICER_MEASURED + mb.UI, 4001)
    vectors = {}
    for group, up, hold in mb.slicer_groups():
        for offset in mb.SLICER_OFFSETS:
            name = f"{group}_{'m' if offset < 0 else 'p'}{abs(offset)}"
            clock = mb.SLICER_MEASURED + 10 * PS
            vectors[f"v(clk_{name})"] = (ramp(time, mb.SLICER_FIRST - 25 * PS, 50 * PS, 0, vdd)
                                         - ramp(time, mb.SLICER_FIRST + mb.UI - 25 * PS, 50 * PS, 0, vdd)
                                         + ramp(time, clock - 25 * PS, 50 * PS, 0, vdd))
            right = (offset * PS > flips[group]) if hold else (offset * PS < flips[group])
            delay = (90 if up else 80) * PS
            q = np.full_like(time, 0.0 if up else vdd)
            if right:
                q = ramp(time, clock + delay - 10 * PS, 20 * PS, 0, vdd)
                q = q if up else vdd - q
            vectors[f"v(q_{name})"] = q
    setup = FakeSetup(tmp_path, vdd)
    path = setup.wave("slicer")
    rows = [" ".join(["time"] + list(vectors))]
    for k, t in enumerate(time):
        rows.append(" ".join([f"{t:.12e}"] + [f"{vectors[n][k]:.12e}" for n in vectors]))
    path.write_text("\n".join(rows) + "\n")
    return mb.slicer_figures(setup, None)


@pytest.mark.parametrize("late", ["up", "down"])
def test_slicer_takes_the_worse_group(tmp_path, late):
    flips = {"setup_up": 50 * PS, "setup_down": 50 * PS, "hold_up": 30 * PS, "hold_down": 30 * PS}
    # one setup group flips 40 ps earlier, one hold group 40 ps later
    flips[f"setup_{late}"] = 10 * PS
    flips[f"hold_{late}"] = 70 * PS
    figures = slicer_run(tmp_path, flips)
    assert figures["slicer_clk_to_q_ps"] == pytest.approx(90, abs=1)
    # offsets are taken from the clock seen by each copy, 10 ps after the nominal edge
    assert figures["slicer_setup_ps"] == pytest.approx(0, abs=0.5)
    assert figures["slicer_hold_ps"] == pytest.approx(60, abs=0.5)


# decks and the parameter file

def test_fill_refuses_a_missing_value(tmp_path):
    with pytest.raises(mb.MeasureError):
        mb.fill("chan.sp", {"CHANNEL": "x"})


def test_subckt_ports_join_continuation_lines():
    text = ".subckt rxdiv clk en\n+ clk4 vdd vss\n.ends\n.SUBCKT relring en out vdd vss w=1\n.ends\n"
    ports = mb.subckt_ports(text)
    assert ports["rxdiv"] == ["clk", "en", "clk4", "vdd", "vss"]
    assert ports["relring"] == ["en", "out", "vdd", "vss"]
    assert mb.instance("x1", "rxdiv", ports["rxdiv"], {"clk": "a", "en": "b", "clk4": "c", "vdd": "vdd", "vss": "0"}) \
        == "x1 a b c vdd 0 rxdiv"
    with pytest.raises(mb.MeasureError):
        mb.instance("x1", "rxdiv", ports["rxdiv"] + ["test"], {"clk": "a"})


def test_subckt_nodes_list_inner_nets():
    text = ("* cell\n.subckt padmon pad vref ibias mon vdd vss\nXa amir rep tail vss nfet w=1\n"
            "+ l=0.5\nCw vb vss 1f ; estimated wire load\n.ends\nXtop q vb 0 0 nfet\n")
    nodes = mb.subckt_nodes(text)
    assert {"amir", "rep", "tail", "vb"} <= nodes["padmon"]
    assert "q" not in nodes["padmon"]


def test_pwl_steps_centre_each_ramp_on_its_time():
    text = mb.pwl_steps([(0, 0.0), (1e-9, 1.8), (2e-9, 0.0)], 80e-12)
    assert text.split() == ["0", "0", "9.600000e-10", "0", "1.040000e-09", "1.8",
                            "1.960000e-09", "1.8", "2.040000e-09", "0"]


def test_held_reads_the_end_of_each_hold(tmp_path):
    time = np.linspace(0, 3 * NS, 301)
    step = np.floor(time / NS) + 1
    waves = waves_of(tmp_path, time, {"i(v)": step})
    assert mb.held(waves, ["i(v)"], 1 * NS, 3) == [[1, 2, 3]]


def test_params_text_holds_every_name_in_order(tmp_path):
    figures = {name: 1.0 for name in mb.NAMES}
    figures["dly_codes"] = [0, 64, 127]
    del figures["relring_period_ps"]
    text = mb.params_text(FakeSetup(tmp_path), figures, ["relring is not in the netlist"])
    lines = text.splitlines()
    assert lines[0].startswith("#")
    assert "dly_codes = 0 64 127" in lines
    assert "# relring_period_ps not measured: needs the relring cell" in lines
    names = [line.split("=")[0].strip() for line in lines if not line.startswith("#")]
    assert names == [name for name in mb.NAMES if name != "relring_period_ps"]


def test_setup_needs_the_signoff_variables(tmp_path, monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(mb.MeasureError, match="SIGNOFF_HEADER"):
        mb.Setup(tmp_path)
    (tmp_path / "h.spice").write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "h.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "missing.spice"))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt_25c_1v80")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "25")
    with pytest.raises(mb.MeasureError, match="missing"):
        mb.Setup(tmp_path)


# channel netlist of a run

def test_the_channel_is_the_specifications_unless_named(tmp_path, monkeypatch):
    monkeypatch.delenv("DOBBIT_CHANNEL", raising=False)
    assert mb.channel_netlist() == mb.ROOT / "chan" / "channel.spice"
    monkeypatch.setenv("DOBBIT_CHANNEL", "")
    assert mb.channel_netlist() == mb.SPEC_CHANNEL
    other = tmp_path / "loss12.spice"
    other.write_text("* channel\n")
    monkeypatch.setenv("DOBBIT_CHANNEL", str(other))
    assert mb.channel_netlist() == other.resolve()
    monkeypatch.setenv("DOBBIT_CHANNEL", str(tmp_path / "missing.spice"))
    with pytest.raises(mb.MeasureError, match="not a file"):
        mb.channel_netlist()


def test_params_text_names_a_channel_off_the_specification(tmp_path):
    setup = FakeSetup(tmp_path)
    setup.channel = tmp_path / "loss12.spice"
    text = mb.params_text(setup, {name: 1.0 for name in mb.NAMES}, [])
    assert f"# channel netlist {setup.channel}, not the specification's" in text.splitlines()
    setup.channel = mb.SPEC_CHANNEL
    assert "channel netlist" not in mb.params_text(setup, {name: 1.0 for name in mb.NAMES}, [])


def test_channel_steps_alone_match_the_specifications_case(tmp_path):
    steps = mb.channel_steps(tmp_path / "run", mb.SPEC_CHANNEL)
    case = {}
    for line in (mb.ROOT / "tests" / "cases" / "params_tt_25c_1v80.txt").read_text().splitlines():
        name, _, value = line.partition("=")
        case[name.strip()] = value.split()
    for name in ("write_step_far", "read_step_near"):
        assert len(steps[name]) == mb.CHAN_POINTS
        assert np.allclose(np.array(steps[name], float), np.array(case[name], float), atol=2e-5)
    with pytest.raises(mb.MeasureError, match="missing"):
        mb.channel_steps(tmp_path / "run2", tmp_path / "none.spice")
