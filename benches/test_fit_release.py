import pytest

from fit_release import FitError, breakpoints, fill_long_codes, read_run

UI = 625.0


def printout(period, widths):
    lines = [f"relring_period_ps = {period}"]
    lines += [f"boost_width_ps_r{code} = {width}" for code, width in enumerate(widths)]
    return "\n".join(lines)


def corner(period):
    # width = 100 ps + 0.004 period + code x 0.002 period
    return period, [100 + 0.004 * period + code * 0.002 * period for code in range(8)]


def test_known_breakpoints():
    points = breakpoints([corner(20000), corner(40000)])
    # middle of codes k and k + 1: 100 + period (0.004 + 0.002 (k + 0.5)) = 531.25
    for code, period in enumerate(points):
        assert period == pytest.approx(431.25 / (0.004 + 0.002 * (code + 0.5)))
    assert points[0] == pytest.approx(86250)


def test_order_of_runs_does_not_matter():
    assert breakpoints([corner(40000), corner(20000), corner(30000)]) == pytest.approx(
        breakpoints([corner(20000), corner(30000), corner(40000)]))


def test_reads_printout():
    period, widths = read_run(printout(*corner(30000)))
    assert period == 30000
    assert widths[3] == pytest.approx(100 + 0.004 * 30000 + 3 * 0.002 * 30000)


def test_missing_width_fails():
    text = printout(*corner(30000)).replace("boost_width_ps_r5", "other")
    with pytest.raises(FitError, match="r5"):
        read_run(text)


def test_missing_period_fails():
    text = printout(*corner(30000)).replace("relring_period_ps", "other")
    with pytest.raises(FitError, match="relring_period_ps"):
        read_run(text)


def test_unmeasured_width_left_out_of_its_fit():
    period, widths = corner(25000)
    widths[7] = -1
    run = read_run(printout(period, widths))
    assert run[1][7] is None
    full = breakpoints([corner(20000), corner(40000), corner(25000)])
    assert breakpoints([corner(20000), corner(40000), run]) == pytest.approx(full)


def test_code_at_one_corner_fails():
    period, widths = corner(40000)
    widths[0] = None
    with pytest.raises(FitError, match="code 0"):
        breakpoints([corner(20000), (period, widths)])


def test_one_corner_fails():
    with pytest.raises(FitError):
        breakpoints([corner(30000)])


def test_width_falling_with_period_fails():
    slow = (40000, [500 + 10 * code for code in range(8)])
    fast = (20000, [600 + 10 * code for code in range(8)])
    with pytest.raises(FitError):
        breakpoints([slow, fast])


def test_long_codes_filled_along_their_line():
    widths = [300, 500, 600, 700, 800, None, None, None]
    assert fill_long_codes(widths) == pytest.approx([300, 500, 600, 700, 800, 900, 1000, 1100])


def test_code_zero_is_never_filled():
    widths = [None, 500, 600, 700, 800, 900, 1000, 1100]
    assert fill_long_codes(widths)[0] is None


def test_filled_corner_gives_the_same_breakpoints():
    period, widths = corner(40000)
    cut = widths[:5] + [None, None, None]
    assert breakpoints([corner(20000), (period, cut)]) == pytest.approx(
        breakpoints([corner(20000), corner(40000)]))
