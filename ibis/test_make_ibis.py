import numpy as np
import pytest

import make_ibis
from make_ibis import IbisError, MeasureError


def sweep_file(path, ohms, farads, to_ground_share=1.0):
    """A sweep as ngspice writes it: the pad ramps up and down, a resistor and a capacitor load it."""
    hold, ramp = make_ibis.SWEEP_HOLD, make_ibis.SWEEP_RAMP
    low, high = make_ibis.SWEEP_LOW, make_ibis.SWEEP_HIGH
    time = np.linspace(0, 2 * (hold + ramp), 4001)
    volts = np.interp(time, [0, hold, hold + ramp, 2 * hold + ramp, 2 * (hold + ramp)], [low, low, high, high, low])
    slope = np.gradient(volts, time)
    into_pin = volts / ohms + farads * slope
    rows = ["time v(pad) i(vpin) i(vssq)"]
    rows += [f"{t:.9e} {v:.9e} {-i:.9e} {to_ground_share * v / ohms:.9e}" for t, v, i in zip(time, volts, into_pin)]
    path.write_text("\n".join(rows) + "\n")
    return path


def test_swept_current_cancels_the_capacitor(tmp_path):
    currents = make_ibis.swept_current(sweep_file(tmp_path / "iv.txt", 100.0, 1e-12), 1.8)
    assert currents["pin"] == pytest.approx(make_ibis.IV_GRID / 100, abs=1e-7)
    # below the supply: the grid is read as vdd less the pin voltage
    assert currents["pin_vcc"] == pytest.approx((1.8 - make_ibis.IV_GRID) / 100, abs=1e-7)


def test_swept_current_splits_the_rails(tmp_path):
    currents = make_ibis.swept_current(sweep_file(tmp_path / "iv.txt", 50.0, 0.0, 0.25), 1.8)
    assert currents["gnd"] == pytest.approx(0.25 * make_ibis.IV_GRID / 50, abs=1e-7)


def test_swept_current_fails_on_a_garbled_file(tmp_path):
    path = sweep_file(tmp_path / "iv.txt", 100.0, 0.0)
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        make_ibis.swept_current(path, 1.8)
    with pytest.raises(MeasureError):
        make_ibis.swept_current(tmp_path / "missing.txt", 1.8)


def test_edge_20_80_on_ramps_both_ways():
    time = np.linspace(0, 1e-9, 1001)
    rising = 0.2 + 0.8 * np.clip((time - 0.3e-9) / 100e-12, 0, 1)
    swing, duration = make_ibis.edge_20_80(time, rising)
    assert swing == pytest.approx(0.48)
    assert duration == pytest.approx(60e-12, rel=1e-3)
    falling = 1.8 - 0.9 * np.clip((time - 0.3e-9) / 200e-12, 0, 1)
    swing, duration = make_ibis.edge_20_80(time, falling)
    assert swing == pytest.approx(0.54)
    assert duration == pytest.approx(120e-12, rel=1e-3)
    with pytest.raises(IbisError):
        make_ibis.edge_20_80(time, np.full(len(time), 0.9))


def test_settled_level_of_a_divider():
    grid = np.linspace(-2, 4, 601)
    # 50 ohm to ground into 50 ohm to 1.8 V, and a 25 ohm pull-down into the same
    assert make_ibis.settled_level(grid, grid / 50, 1.8, 50) == pytest.approx(0.9, abs=1e-6)
    assert make_ibis.settled_level(grid, grid / 25, 1.8, 50) == pytest.approx(0.6, abs=1e-6)
    with pytest.raises(IbisError):
        make_ibis.settled_level(grid, np.zeros(len(grid)) + 1.0, 1.8, 50)


def test_check_levels_catches_a_wrong_start():
    grid = np.linspace(-2, 4, 601)
    states = {"low": grid / 50, "high": (grid - 1.8) / 50}
    good = {("rise", 0.0): np.array([0.0, 0.9]), ("fall", 1.8): np.array([1.8, 0.9])}
    make_ibis.check_levels(grid, states, 1.8, good)
    bad = {("rise", 0.0): np.array([0.1, 0.9])}
    with pytest.raises(IbisError):
        make_ibis.check_levels(grid, states, 1.8, bad)


def test_ac_figures_need_all_four(tmp_path):
    log = tmp_path / "cap.log"
    log.write_text("c_hz = 9.4e-13\ng_hz = 1e-9\nc_odt = 9.2e-13\ng_odt = 0.02\n")
    assert make_ibis.ac_figures(log)["c_hz"] == pytest.approx(9.4e-13)
    log.write_text("c_hz = 9.4e-13\ng_hz = 1e-9\n")
    with pytest.raises(IbisError):
        make_ibis.ac_figures(log)
