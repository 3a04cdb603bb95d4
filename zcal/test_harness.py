"""Checks of the Verilated zq_cal harness on made-up replica behaviour."""

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "zcal"))
import run_zcal  # noqa: E402

HARNESS = run_zcal.HARNESS
SLOPE = 0.005  # volts per code at the node


@pytest.fixture(scope="module", autouse=True)
def built():
    if not HARNESS.exists():
        pytest.fail(f"{HARNESS} is missing: run 'make -C zcal harness' first")


def linear(crossing, rising=True):
    sign = 1 if rising else -1
    return [sign * SLOPE * (code - crossing) for code in range(64)]


def write(tmp_path, zq, zq_trip, mid_code=None, mid=None, mid_trip=None, text=None):
    path = tmp_path / "behaviour.txt"
    path.write_text(text if text is not None else
                    run_zcal.behaviour_text("test", zq, zq_trip, mid_code, mid, mid_trip))
    return path


def harness(path, *extra):
    return subprocess.run([str(HARNESS), "--behaviour", str(path), *extra], capture_output=True, text=True)


def codes(done):
    assert done.returncode == 0, done.stderr
    return run_zcal.parse_figures(done.stdout, ["pcode", "ncode"])


def test_no_offset_ties_go_stronger_up_and_weaker_down(tmp_path):
    # both searches cross between 30 and 31, and between 27 and 28
    path = write(tmp_path, linear(30.3), [0, 0], 31, linear(27.6, rising=False), [0, 0])
    assert codes(harness(path)) == {"pcode": 31, "ncode": 27}


def test_crossing_near_a_code_lands_on_it(tmp_path):
    # an offset of 2.5 codes puts the two crossings 5 codes apart, centred on 40
    path = write(tmp_path, linear(40.0), [0.0125, -0.0125], 40, linear(20.0, rising=False),
                 [0.0125, -0.0125])
    assert codes(harness(path)) == {"pcode": 40, "ncode": 20}


@pytest.mark.parametrize("offset", [0.036, -0.036])
def test_offset_cancels_in_both_signs(tmp_path, offset):
    # 36 mV is about 7 codes; one search alone would end 7 codes off
    up = harness(write(tmp_path, linear(30.3), [offset, -offset]), "--until-pulldown")
    assert up.returncode == 0, up.stderr
    copy = run_zcal.parse_figures(up.stdout, ["pullup_code"])["pullup_code"]
    assert copy in (30, 31)
    path = write(tmp_path, linear(30.3), [offset, -offset], copy, linear(27.6, rising=False),
                 [offset, -offset])
    found = codes(harness(path))
    assert found["pcode"] == copy
    assert found["ncode"] in (27, 28)


def test_common_shift_moves_both_crossings(tmp_path):
    # 20 mV seen alike in both swap states is 4 codes that the swap cannot cancel
    up = harness(write(tmp_path, linear(30.3), [0.02, 0.02]), "--until-pulldown")
    assert run_zcal.parse_figures(up.stdout, ["pullup_code"])["pullup_code"] in (34, 35)
    up = harness(write(tmp_path, linear(30.3), [-0.02, -0.02]), "--until-pulldown")
    assert run_zcal.parse_figures(up.stdout, ["pullup_code"])["pullup_code"] in (26, 27)


def test_missing_resistor_times_out(tmp_path):
    path = write(tmp_path, [0.9] * 64, [0, 0], 32, linear(27.6, rising=False), [0, 0])
    done = harness(path)
    assert done.returncode != 0
    assert "timed out" in done.stderr


def test_pulldown_at_the_end_times_out(tmp_path):
    path = write(tmp_path, linear(30.3), [0, 0], 31, [0.9] * 64, [0, 0])
    done = harness(path)
    assert done.returncode != 0
    assert "timed out" in done.stderr


def test_table_of_another_copy_code_fails(tmp_path):
    path = write(tmp_path, linear(30.3), [0, 0], 29, linear(27.6, rising=False), [0, 0])
    done = harness(path)
    assert done.returncode != 0
    assert "table measured at 29" in done.stderr


def test_noise_is_repeatable(tmp_path):
    path = write(tmp_path, linear(30.5), [0, 0], 31, linear(27.5, rising=False), [0, 0])
    first = harness(path, "--noise-mv", "2", "--seed", "5")
    second = harness(path, "--noise-mv", "2", "--seed", "5")
    assert first.stdout == second.stdout and first.stderr == second.stderr


def test_pulldown_needs_its_table(tmp_path):
    done = harness(write(tmp_path, linear(30.3), [0, 0]))
    assert done.returncode != 0
    assert "pull-down step needs" in done.stderr


@pytest.mark.parametrize("change, message", [
    (lambda t: t.replace("zq_trip_v = ", "zq_trip_v = x"), "not a number"),
    (lambda t: t.replace("zq_trip_v", "zq_trips_v"), "is missing"),
    (lambda t: t.replace("zq_minus_vref_v = ", "zq_minus_vref_v = 0.1 "), "65 values"),
    (lambda t: t + "zq_trip_v = 0 0\n", "given twice"),
    (lambda t: t + "extra = 1\n", "unknown name"),
    (lambda t: t + "mid_trip_v\n", "no '='"),
    (lambda t: t.replace("mid_pullup_code = 31", "mid_pullup_code = 31.5"), "not a code"),
    (lambda t: "", "is missing"),
])
def test_garbled_behaviour_fails(tmp_path, change, message):
    good = run_zcal.behaviour_text("test", linear(30.3), [0, 0], 31, linear(27.6, rising=False), [0, 0])
    done = harness(write(tmp_path, None, None, text=change(good)))
    assert done.returncode != 0
    assert message in done.stderr


def test_missing_file_fails(tmp_path):
    done = harness(tmp_path / "none.txt")
    assert done.returncode != 0
    assert "cannot read" in done.stderr


def test_bench_fails_on_a_time_out(tmp_path):
    path = write(tmp_path, [0.9] * 64, [0, 0], 32, linear(27.6, rising=False), [0, 0])
    with pytest.raises(run_zcal.ZcalError, match="timed out"):
        run_zcal.harness(path, 1, False)
