"""Checks of the zcal bench's measuring code on made-up simulator output."""

import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "zcal"))
import run_zcal  # noqa: E402
from run_zcal import ZcalError  # noqa: E402

VSUP = 1.8


def sweep_text(values, check=0.001, end=True):
    lines = ["Circuit: zq calibration bench", f"zcal_check {check}"]
    lines += [f"zcal_node {code} {value}" for code, value in enumerate(values)]
    if end:
        lines.append("zcal_end")
    return "\n".join(lines) + "\n"


def bisection(trip, swap):
    """Tries as the bench's bisection makes them, for a slicer that flips at node - vref = trip."""
    def decide(x):
        q_high = x > trip if swap == 0 else x < trip
        return (x, VSUP if q_high else 0.0, 0.0 if q_high else VSUP)

    tries = [decide(-run_zcal.TRIP_SPAN), decide(run_zcal.TRIP_SPAN)]
    low, high = -run_zcal.TRIP_SPAN, run_zcal.TRIP_SPAN
    for _ in range(run_zcal.TRIP_HALVINGS):
        x = (low + high) / 2
        tries.append(decide(x))
        if (tries[-1][1] > VSUP / 2) != bool(swap):
            high = x
        else:
            low = x
    return tries


RESOLUTION = 2 * run_zcal.TRIP_SPAN / 2 ** run_zcal.TRIP_HALVINGS


# run output

def test_sweep_is_read_in_code_order():
    values = [0.005 * (code - 30.3) for code in range(64)]
    lines = sweep_text(values).splitlines()
    shuffled = [lines[0], lines[1]] + lines[2:-1][::-1] + [lines[-1]]
    result = run_zcal.parse_run("\n".join(shuffled))
    assert run_zcal.node_table(result) == pytest.approx(values)
    assert result["check"] == pytest.approx(0.001)


def test_run_without_end_mark_fails():
    with pytest.raises(ZcalError, match="end mark"):
        run_zcal.parse_run(sweep_text([0.0] * 64, end=False))


def test_garbled_number_fails():
    text = sweep_text([0.0] * 64).replace("zcal_node 7 0.0", "zcal_node 7 0.0O1")
    with pytest.raises(ZcalError, match="garbled"):
        run_zcal.parse_run(text)


def test_repeated_or_missing_code_fails():
    text = sweep_text([0.0] * 64).replace("zcal_node 7 0.0", "zcal_node 6 0.0")
    with pytest.raises(ZcalError, match="repeated"):
        run_zcal.parse_run(text)
    text = sweep_text([0.0] * 64).replace("zcal_node 7 0.0\n", "")
    with pytest.raises(ZcalError, match="63 of 64"):
        run_zcal.node_table(run_zcal.parse_run(text))


def test_unknown_tag_fails():
    with pytest.raises(ZcalError, match="unexpected"):
        run_zcal.parse_run(sweep_text([0.0] * 64) + "zcal_nodes 3 0.1\n")


def test_missing_check_point_fails():
    text = sweep_text([0.0] * 64).replace("zcal_check 0.001\n", "")
    with pytest.raises(ZcalError, match="check point"):
        run_zcal.parse_run(text)


def test_nearest_code_on_either_side():
    below = [0.005 * (code - 30.3) for code in range(64)]
    assert run_zcal.nearest_code(below) == 30
    above = [0.005 * (code - 30.7) for code in range(64)]
    assert run_zcal.nearest_code(above) == 31
    falling = [-v for v in above]
    assert run_zcal.nearest_code(falling) == 31


# trip point

@pytest.mark.parametrize("swap", [0, 1])
@pytest.mark.parametrize("trip", [0.0073, -0.0073, 0.0])
def test_trip_point_known_answer(swap, trip):
    found = run_zcal.trip_point(bisection(trip, swap), swap, VSUP)
    assert found == pytest.approx(trip, abs=RESOLUTION)


def test_trip_read_with_the_wrong_swap_is_caught():
    # a bisection made with swap 1 read as swap 0 fails its bracket check
    with pytest.raises(ZcalError, match="below the span|above the span"):
        run_zcal.trip_point(bisection(0.0073, 1), 0, VSUP)


def test_trip_outside_the_span_fails():
    with pytest.raises(ZcalError, match="above the span"):
        run_zcal.trip_point(bisection(run_zcal.TRIP_SPAN * 1.5, 0), 0, VSUP)
    with pytest.raises(ZcalError, match="below the span"):
        run_zcal.trip_point(bisection(-run_zcal.TRIP_SPAN * 1.5, 1), 1, VSUP)


def test_trip_without_decision_fails():
    tries = bisection(0.002, 0)
    x = tries[4][0]
    tries[4] = (x, 0.76, 0.76)
    with pytest.raises(ZcalError, match="no decision"):
        run_zcal.trip_point(tries, 0, VSUP)


def test_trip_with_missing_tries_fails():
    with pytest.raises(ZcalError, match="tries"):
        run_zcal.trip_point(bisection(0.002, 0)[:-1], 0, VSUP)


# legs

def test_leg_ohms_known_answer():
    legs = [(30, 24, 1.8, 0.9, 0.018, -0.0225)]
    up, down = run_zcal.leg_ohms(legs, 1.8)[(30, 24)]
    assert up == pytest.approx(50.0)
    assert down == pytest.approx(40.0)


def test_leg_ohms_rejects_wrong_sign_and_pad():
    with pytest.raises(ZcalError, match="sign"):
        run_zcal.leg_ohms([(30, 24, 1.8, 0.9, -0.018, -0.018)], 1.8)
    with pytest.raises(ZcalError, match="sign"):
        run_zcal.leg_ohms([(30, 24, 1.8, 0.9, 0.018, 0.018)], 1.8)
    with pytest.raises(ZcalError, match="pad"):
        run_zcal.leg_ohms([(30, 24, 1.8, 0.8, 0.018, -0.018)], 1.8)
    with pytest.raises(ZcalError, match="vdd"):
        run_zcal.leg_ohms([(30, 24, 1.71, 0.855, 0.018, -0.018)], 1.8)


def test_largest_step_in_both_orders():
    assert run_zcal.largest_step(52.0, 50.0, 49.5) == pytest.approx(2.0)
    assert run_zcal.largest_step(50.5, 50.0, 48.0) == pytest.approx(2.0)


def test_step_the_wrong_way_fails():
    with pytest.raises(ZcalError, match="does not fall"):
        run_zcal.largest_step(49.0, 50.0, 48.0)


def test_legs_line_is_read():
    text = sweep_text([0.0] * 64).replace("zcal_end", "zcal_leg 30 24 1.8 0.9 0.018 -0.018\nzcal_end")
    assert run_zcal.parse_run(text)["legs"] == [(30, 24, 1.8, 0.9, 0.018, -0.018)]


# harness output and settings

def test_harness_figures():
    assert run_zcal.parse_figures("pcode = 31\nncode = 27\ncycles = 9\n", ["pcode", "ncode"]) == \
        {"pcode": 31, "ncode": 27}


def test_harness_figures_missing_or_garbled_fail():
    with pytest.raises(ZcalError, match="no ncode"):
        run_zcal.parse_figures("pcode = 31\n", ["pcode", "ncode"])
    with pytest.raises(ZcalError, match="pcode = 3x"):
        run_zcal.parse_figures("pcode = 3x\nncode = 27\n", ["pcode", "ncode"])
    with pytest.raises(ZcalError, match="twice"):
        run_zcal.parse_figures("pcode = 31\npcode = 30\nncode = 27\n", ["pcode", "ncode"])


def test_code_bits():
    assert run_zcal.code_bits(37) == [1, 0, 1, 0, 0, 1]
    with pytest.raises(ZcalError):
        run_zcal.code_bits(64)


def test_without_signoff_environment_it_fails():
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "zcal" / "run_zcal.py")], env=env,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "is not set" in done.stderr
