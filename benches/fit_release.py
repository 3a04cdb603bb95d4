#!/usr/bin/env python3
"""Breakpoints of rel_cal's release-code table from loop bench runs at several corners.

usage: fit_release.py LOOP_LOG [LOOP_LOG ...]

Each log is a loop bench printout (command.log of a loop run folder). For each release code the
boost width is fitted as a straight line in the relring period over the corners, and breakpoint k
is the period at which codes k and k + 1 lie evenly about the middle of the boost window.
"""
import sys

from loop import read_figures

UI_PS = 625.0
WINDOW_MIDDLE_UI = 0.85
CODES = 8


class FitError(Exception):
    pass


def read_run(text, name="log"):
    """(relring period in ps, boost width in ps of each code) from one loop printout."""
    figures = read_figures(text)
    if "relring_period_ps" not in figures:
        raise FitError(f"{name}: no relring_period_ps")
    widths = []
    for code in range(CODES):
        name_of = f"boost_width_ps_r{code}"
        if name_of not in figures:
            raise FitError(f"{name}: no {name_of}")
        # the bench prints -1 for a width it could not measure, such as a long code at slow
        width = figures[name_of]
        widths.append(width if width > 0 else None)
    return figures["relring_period_ps"], widths


def line_fit(xs, ys):
    n = len(xs)
    mean_x, mean_y = sum(xs) / n, sum(ys) / n
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0:
        raise FitError("the runs share one relring period, so no slope can be fitted")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    return mean_y - slope * mean_x, slope


def fill_long_codes(widths):
    """Widths with the unmeasured codes above 0 filled in along the line of the measured ones.

    Codes 1 to 7 enter the release line one unit further up each, so at one corner their widths
    lie on a straight line in the code; a long code at a slow corner may hold the boost past the
    next din edge and go unmeasured."""
    measured = [(code, width) for code, width in enumerate(widths) if code > 0 and width is not None]
    if len(measured) == len(widths) - 1 or len(measured) < 2:
        return list(widths)
    offset, slope = line_fit([c for c, _ in measured], [w for _, w in measured])
    return [width if width is not None or code == 0 else offset + slope * code
            for code, width in enumerate(widths)]


def breakpoints(runs):
    """Period below which code k + 1 is taken, for k = 0 .. 6, from [(period, widths)]."""
    runs = [(period, fill_long_codes(widths)) for period, widths in runs]
    fits = []
    for code in range(CODES):
        points = [(period, widths[code]) for period, widths in runs if widths[code] is not None]
        if len(points) < 2:
            raise FitError(f"code {code} is measured at {len(points)} corner(s), two are needed")
        fits.append(line_fit([p for p, _ in points], [w for _, w in points]))
    middle = WINDOW_MIDDLE_UI * UI_PS
    result = []
    for code in range(CODES - 1):
        offset = (fits[code][0] + fits[code + 1][0]) / 2
        slope = (fits[code][1] + fits[code + 1][1]) / 2
        if slope <= 0:
            raise FitError(f"codes {code} and {code + 1} do not widen with the relring period")
        result.append((middle - offset) / slope)
    if any(later >= earlier for earlier, later in zip(result, result[1:])):
        raise FitError(f"breakpoints do not fall with the code: {[round(p) for p in result]}")
    return result


def main(argv):
    if len(argv) < 3:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    try:
        runs = []
        for path in argv[1:]:
            with open(path) as handle:
                runs.append(read_run(handle.read(), path))
        points = breakpoints(runs)
    except (OSError, FitError) as error:
        print(f"fit_release: {error}", file=sys.stderr)
        return 1
    for path, (period, widths) in zip(argv[1:], runs):
        print(f"# {path}: period {period:.0f} ps, widths "
              + " ".join("-" if w is None else f"{w / UI_PS:.3f}" for w in widths) + " UI")
    for code, period in enumerate(points):
        # rounded to 100 ps, the resolution the table has always had
        print(f"      3'd{code}: return {round(period / 100) * 100};")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
