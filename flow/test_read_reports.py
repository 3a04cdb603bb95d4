from pathlib import Path

import pytest

import read_reports
from read_reports import ReportError, read_final, read_route_log

CASES = Path(__file__).resolve().parent.parent / "tests" / "cases"


def case(name):
    return (CASES / name).read_text()


def test_slow_setup_and_fast_hold_are_worst():
    figures = read_final(case("flow_final_slow_setup.txt"))
    assert figures["setup_slack_ns"] == pytest.approx(-0.412)
    assert figures["hold_slack_ns"] == pytest.approx(0.058)
    assert figures["setup_slack_fast_ns"] == pytest.approx(1.907)
    assert figures["antenna_violations"] == 0
    assert figures["cells"] == 4711
    assert figures["area_um2"] == pytest.approx(48213.6)


def test_fast_setup_and_slow_hold_are_worst():
    figures = read_final(case("flow_final_fast_setup.txt"))
    assert figures["setup_slack_ns"] == pytest.approx(0.215)
    assert figures["hold_slack_ns"] == pytest.approx(-0.027)
    assert figures["antenna_violations"] == 3


@pytest.mark.parametrize("name, message", [
    ("flow_final_no_timing.txt", "missing section timing"),
    ("flow_final_garbled.txt", "not a number"),
    ("flow_final_unconstrained.txt", "unconstrained"),
    ("flow_final_sdc_warning.txt", "not found"),
])
def test_bad_final_report_fails(name, message):
    with pytest.raises(ReportError, match=message):
        read_final(case(name))


def test_missing_corner_fails():
    text = case("flow_final_slow_setup.txt").replace("hold fast 0.058\n", "")
    with pytest.raises(ReportError, match="no hold fast"):
        read_final(text)


def test_unended_section_fails():
    text = case("flow_final_slow_setup.txt").replace("end area\n", "")
    with pytest.raises(ReportError, match="no end"):
        read_final(text)


def test_route_count_is_the_last_iteration():
    assert read_route_log(case("flow_route_clean.log")) == 0
    assert read_route_log(case("flow_route_left.log")) == 7


def test_unfinished_route_fails():
    with pytest.raises(ReportError, match="did not complete"):
        read_route_log(case("flow_route_unfinished.log"))


def test_command_line(tmp_path, capsys):
    route = tmp_path / "route.log"
    route.write_text(case("flow_route_left.log"))
    final = tmp_path / "final.txt"
    final.write_text(case("flow_final_slow_setup.txt"))
    assert read_reports.main(["--final", str(final), "--route-log", str(route)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "setup_slack_ns = -0.412" in lines
    assert "route_violations = 7" in lines
    assert "antenna_violations = 0" in lines


def test_missing_file_fails(tmp_path, capsys):
    final = tmp_path / "final.txt"
    final.write_text(case("flow_final_slow_setup.txt"))
    missing = tmp_path / "none.log"
    assert read_reports.main(["--final", str(final), "--route-log", str(missing)]) == 1
    assert "none.log" in capsys.readouterr().err


@pytest.mark.parametrize("text, message", [
    ("[INFO DRT-0198] Complete detail routing.\n", "no violation count"),
    ("[INFO DRT-0199]   Number of violations = many.\n[INFO DRT-0198] Complete detail routing.\n",
     "not a count"),
])
def test_bad_route_log_fails(text, message):
    with pytest.raises(ReportError, match=message):
        read_route_log(text)
