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
