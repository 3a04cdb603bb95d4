import shutil

import pytest

import loop

LOG = """Circuit: * run at tt
pcode = 31
relring_period_ps = 120.0
boost_width_ui_r0 = 0.61
relring_period_ps = 40000
boost_width_ui_r4 = 0.93
boost_width_ui_r5 = 0.81
bad_line = abc
"""


def test_last_value_wins_and_text_is_skipped():
    figures = loop.read_figures(LOG)
    assert figures["relring_period_ps"] == 40000
    assert figures["boost_width_ui_r5"] == 0.81
    assert "bad_line" not in figures
    assert "Circuit" not in figures


def test_missing_figure_fails():
    with pytest.raises(ValueError, match="boost_width_ui_r6"):
        loop.need(loop.read_figures(LOG), "boost_width_ui_r6")


def test_window_from_instance_or_default():
    module = "module rel_cal #(parameter int WINDOW_CYCLES = 64) ("
    assert loop.window_cycles("rel_cal u_rel_cal (", module) == 64
    assert loop.window_cycles("rel_cal #(.WINDOW_CYCLES(512)) u_rel_cal (", module) == 512
    with pytest.raises(ValueError):
        loop.window_cycles("rel_cal u_rel_cal (", "module rel_cal (")


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus")
def test_rel_cal_counts_a_known_period(tmp_path):
    # 640 ns window: 40 ns gives exactly 16 edges, 64 ns exactly 10, in either order
    assert loop.run_rel_cal(40000.0, 64, tmp_path)[0] == 16
    assert loop.run_rel_cal(64000.0, 64, tmp_path)[0] == 10
    # a window twice as long doubles the count
    assert loop.run_rel_cal(40000.0, 128, tmp_path)[0] == 32


def test_unmeasured_period_fails(tmp_path):
    with pytest.raises(ValueError):
        loop.run_rel_cal(-1.0, 64, tmp_path)


def test_deck_gets_the_circuit_after_its_title():
    text = loop.with_circuit("Title line\nvdd vdd 0 1.8\n.end\n", "/h.spice", "/n.spice")
    assert text.splitlines()[:3] == ["Title line", ".include /h.spice", ".include /n.spice"]
    assert text.splitlines()[3] == "vdd vdd 0 1.8"


def test_only_expected_measures_may_fail():
    log = ("Error: measure  boff  when(WHEN) : out of interval\n"
           "Error: measure  tdr  when(WHEN) : out of interval\n"
           "Error: no such vector v(x)\n")
    errors = loop.spice_errors(log, {"boff"})
    assert len(errors) == 2
    assert errors[0].startswith("Error: measure  tdr")
    assert loop.spice_errors("Note: fine\n") == []


def test_loop_deck_may_lose_only_its_boost_edges():
    log = ("Error: measure  bonr  when(WHEN) : out of interval\n"
           "Error: measure  tdf  when(WHEN) : out of interval\n")
    assert loop.spice_errors(log, loop.MAY_FAIL) == [log.splitlines()[1]]
