"""Checks of the split delay line bench: deck slicing and the combined figures."""

import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import dly  # noqa: E402


def linear(codes=dly.CODES, rise0=500.0, fall0=505.0, step=10.0):
    return {c: (rise0 + step * c, fall0 + step * c) for c in range(codes)}


def test_linear_line():
    out = dly.combine(linear(), set())
    assert out["step_max_ps"] == pytest.approx(10.0)
    assert out["step_min_ps"] == pytest.approx(10.0)
    assert out["range_ps"] == pytest.approx(1270.0)
    assert out["mean_step_ps"] == pytest.approx(10.0)
    assert out["dcd_max_ps"] == pytest.approx(5.0)
    assert out["delay_ps_code_0"] == pytest.approx(500.0)
    assert out["delay_ps_code_127"] == pytest.approx(1770.0)


@pytest.mark.parametrize("swap", [False, True])
def test_worst_step_on_either_edge(swap):
    delays = linear()
    # a 25 ps step on one edge at code 40, a backward step of 3 ps on the other at code 90
    for c in range(40, dly.CODES):
        r, f = delays[c]
        delays[c] = (r + 15.0, f)
    for c in range(90, dly.CODES):
        r, f = delays[c]
        delays[c] = (r, f - 13.0)
    if swap:
        delays = {c: (f, r) for c, (r, f) in delays.items()}
    out = dly.combine(delays, set())
    assert out["step_max_ps"] == pytest.approx(25.0)
    assert out["step_min_ps"] == pytest.approx(-3.0)
    # the range is taken on the rising edge only
    assert out["range_ps"] == pytest.approx(1270.0 + (-13.0 if swap else 15.0))


def test_missing_code_fails():
    delays = linear()
    del delays[77]
    with pytest.raises(dly.BenchError):
        dly.combine(delays, set())


def test_lost_edge_fails_the_rows():
    delays = linear()
    del delays[77]
    out = dly.combine(delays, {77})
    assert out["step_max_ps"] > 30
    assert out["range_ps"] < 650


def test_parse_sweep_and_garbled_line():
    text = "code 3 rise 512.5 fall 517.25\ncode 4 rise 5.2e2 fall 5.3e+02\ncode 5 rise nan fall 1\nno edge at code 6\n"
    delays, lost = dly.parse_sweep(text)
    assert delays == {3: (512.5, 517.25), 4: (520.0, 530.0)}
    assert lost == {6}


def test_slices_cover_every_code_once():
    decks = dly.split_decks(dly.DECK.read_text(), 4)
    assert sorted(decks) == ["code0", "codes0", "codes1", "codes2", "codes3"]
    assert "path_mismatch_ps" in decks["code0"] and "while code < 128" not in decks["code0"]
    starts = []
    for k in range(4):
        text = decks[f"codes{k}"]
        assert "* code 0 with gating" not in text
        assert "let code = $code_now + 4\n" in text
        starts.append(int(text.split("let code = ")[1].split("\n")[0]))
    assert starts == [0, 1, 2, 3]


def test_template_without_marker_fails():
    text = dly.DECK.read_text().replace("* every code, one short transient each", "* sweep")
    with pytest.raises(dly.BenchError):
        dly.split_decks(text, 4)


def test_without_signoff_environment_it_fails():
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "dly.py")], env=env,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "not set" in done.stderr


def test_unknown_option_fails(tmp_path):
    env = dict(os.environ, SIGNOFF_HEADER="h", SIGNOFF_NETLIST="n", SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "dly.py"), "--code1"], env=env,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "--code0" in done.stderr


def test_table_text_and_missing_code(tmp_path):
    delays = {code: (100.0 + 10 * code, 105.0 + 10 * code) for code in range(4)}
    text = dly.table_text(delays, "test table", codes=4)
    assert "dly_codes = 0 1 2 3\n" in text
    assert "dly_delay_ps = 100.000 110.000 120.000 130.000\n" in text
    assert "dly_fall_ps = 105.000 115.000 125.000 135.000\n" in text
    del delays[2]
    with pytest.raises(dly.BenchError):
        dly.table_text(delays, "test table", codes=4)


def test_table_from_run_without_logs_fails(tmp_path):
    with pytest.raises(dly.BenchError):
        dly.table_from_run(tmp_path, tmp_path / "table.txt")


# short duty run
def test_duty_deck_runs_the_listed_codes_only():
    deck = dly.duty_deck(dly.DECK.read_text(), codes=(0, 2, 4))
    assert "compose duty_codes values 0 2 4\n" in deck
    assert "while index < 3\n" in deck
    assert "while code < 128" not in deck
    assert "* code 0 with gating" not in deck
    assert "step_max_ps = $step_max" not in deck
    # codes two apart step the stop time by one more code
    assert "2.6e3 + df + 310)" in deck


def test_duty_codes_take_the_middle_of_every_coarse_step():
    codes = dly.DUTY_CODES
    assert codes[0] == 0
    middles = codes[1:]
    assert [code // dly.FINE_CODES for code in middles] == list(range(dly.CODES // dly.FINE_CODES))
    assert all(code % dly.FINE_CODES == dly.FINE_CODES // 2 for code in middles)


def test_duty_deck_steps_the_stop_time_with_the_widest_gap():
    deck = dly.duty_deck(dly.DECK.read_text())
    assert f"while index < {len(dly.DUTY_CODES)}\n" in deck
    assert "2.6e3 + df + 670)" in deck


@pytest.mark.parametrize("codes", [(), (4, 2), (0, 0, 2), (-2, 0), (0, 128)])
def test_duty_deck_refuses_bad_codes(codes):
    with pytest.raises(dly.BenchError):
        dly.duty_deck(dly.DECK.read_text(), codes=codes)


@pytest.mark.parametrize("swap", [False, True])
def test_duty_takes_the_worst_code_on_either_edge(swap):
    delays = linear(rise0=500.0, fall0=505.0)
    r, f = delays[44]
    delays[44] = (r, f + 7.0)     # 12 ps, fall late
    r, f = delays[100]
    delays[100] = (r + 14.0, f)   # 9 ps, rise late
    if swap:
        delays = {c: (f, r) for c, (r, f) in delays.items()}
    out = dly.duty_figures(delays, set())
    assert out["dcd_max_ps"] == pytest.approx(12.0)
    assert out["dcd_worst_code"] == 44
    assert out["duty_codes"] == len(dly.DUTY_CODES)


def test_duty_ignores_codes_outside_the_run():
    delays = linear()
    r, f = delays[5]
    delays[5] = (r, f + 50.0)
    assert 5 not in dly.DUTY_CODES
    assert dly.duty_figures(delays, set())["dcd_max_ps"] == pytest.approx(5.0)
    assert dly.combine(delays, set())["dcd_max_ps"] == pytest.approx(55.0)


def test_duty_of_the_full_sweep_uses_the_same_measure():
    delays = linear(rise0=400.0, fall0=380.0)
    full = dly.combine(delays, set())["dcd_max_ps"]
    short = dly.duty_figures(delays, set(), codes=range(dly.CODES))["dcd_max_ps"]
    assert full == short == pytest.approx(20.0)


def test_duty_with_a_missing_or_lost_code_fails():
    delays = {c: d for c, d in linear().items() if c in dly.DUTY_CODES and c != 84}
    with pytest.raises(dly.BenchError):
        dly.duty_figures(delays, set())
    out = dly.duty_figures(delays, {84})
    assert out["dcd_max_ps"] > 30


def test_duty_from_a_garbled_log_fails():
    text = "".join(f"code {c} rise 500 fall 505\n" for c in dly.DUTY_CODES if c != 12)
    text += "code 12 rise 5x0 fall 505\n"
    delays, lost = dly.parse_sweep(text)
    with pytest.raises(dly.BenchError):
        dly.duty_figures(delays, lost)
