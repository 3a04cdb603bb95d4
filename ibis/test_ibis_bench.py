import numpy as np
import pytest

import ibis_bench
from ibis_bench import BenchError, far_pad_error

T = np.linspace(0, 10e-9, 1001)


def square(time, low=0.5, high=1.3, period=2e-9):
    return np.where((time % period) < period / 2, high, low)


def test_equal_waveforms_have_no_error():
    volts = square(T)
    error, swing, _ = far_pad_error(T, volts, T, volts, 1e-9, 9e-9)
    assert error == 0
    assert swing == pytest.approx(0.8)


def test_factor_two():
    volts = 0.4 * np.sin(2 * np.pi * T / 4e-9)
    error, swing, when = far_pad_error(T, volts, T, 2 * volts, 0, 10e-9)
    # the difference peaks at 0.4 V on a 0.8 V swing
    assert swing == pytest.approx(0.8, rel=1e-3)
    assert error == pytest.approx(50, rel=1e-3)
    assert when == pytest.approx(1e-9, abs=2e-12) or when == pytest.approx(3e-9, abs=2e-12)


def test_swapped_sign():
    volts = 0.9 + 0.4 * np.sin(2 * np.pi * T / 4e-9)
    flipped = 0.9 - 0.4 * np.sin(2 * np.pi * T / 4e-9)
    error, swing, _ = far_pad_error(T, volts, T, flipped, 0, 10e-9)
    assert error == pytest.approx(100, rel=1e-3)


def test_both_orders_take_the_reference_swing():
    small = 0.9 + 0.2 * np.sin(2 * np.pi * T / 4e-9)
    large = 0.9 + 0.4 * np.sin(2 * np.pi * T / 4e-9)
    forward, swing_forward, _ = far_pad_error(T, small, T, large, 0, 10e-9)
    backward, swing_backward, _ = far_pad_error(T, large, T, small, 0, 10e-9)
    assert swing_forward == pytest.approx(0.4, rel=1e-3)
    assert swing_backward == pytest.approx(0.8, rel=1e-3)
    assert forward == pytest.approx(50, rel=1e-3)
    assert backward == pytest.approx(25, rel=1e-3)


def test_shifted_edge_on_different_time_grids():
    # a 20 ps shift of a 100 ps ramp over 0.8 V shows as 20% of the swing
    ramp = np.clip((T - 5e-9) / 100e-12, 0, 1) * 0.8
    other_time = np.linspace(0, 10e-9, 777)
    shifted = np.clip((other_time - 5.02e-9) / 100e-12, 0, 1) * 0.8
    error, _, when = far_pad_error(T, ramp, other_time, shifted, 1e-9, 9e-9)
    assert error == pytest.approx(20, abs=1.5)
    assert 5e-9 <= when <= 5.12e-9


def test_window_outside_the_run_fails():
    volts = square(T)
    with pytest.raises(BenchError):
        far_pad_error(T, volts, T, volts, 0, 11e-9)
    with pytest.raises(BenchError):
        far_pad_error(T, volts, T, volts, 5e-9, 5e-9)


def test_missing_or_garbled_waveforms_fail():
    volts = square(T)
    with pytest.raises(BenchError):
        far_pad_error(T, volts, [], [], 0, 1e-9)
    broken = volts.copy()
    broken[10] = np.nan
    with pytest.raises(BenchError):
        far_pad_error(T, volts, T, broken, 0, 1e-9)
    with pytest.raises(BenchError):
        far_pad_error(T, volts, T[::-1], volts, 0, 1e-9)
    with pytest.raises(BenchError):
        far_pad_error(T, volts, T[:-1], volts, 0, 1e-9)
    with pytest.raises(BenchError):
        far_pad_error(T, np.full(len(T), 0.9), T, volts, 0, 1e-9)


def test_column_for_reads_the_header():
    text = ("| Calibrated codes, from zq_cal on the link model at each corner:\n"
            "|   typ tt_25c_1v80 pull-up 31 pull-down 29\n"
            "|   min ss_125c_1v71 pull-up 43 pull-down 46\n"
            "|   max ff_m40c_1v89 pull-up 20 pull-down 13\n")
    assert ibis_bench.column_for("ss_125c_1v71", text) == ("min", 43, 46)
    assert ibis_bench.column_for("ff_m40c_1v89", text) == ("max", 20, 13)
    with pytest.raises(BenchError):
        ibis_bench.column_for("nokit_corner", text)
