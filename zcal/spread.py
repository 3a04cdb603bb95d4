#!/usr/bin/env python3
"""Spread of the zcal figures over mismatch samples, from the samples' command logs."""

import math
import pathlib
import sys

FIGURES = ("pullup_ohm", "pulldown_ohm", "pcode", "ncode", "zq_offset_mv", "zq_common_mv",
           "mid_offset_mv", "mid_common_mv")
LIMITS = {"pullup_ohm": (45.0, 55.0), "pulldown_ohm": (45.0, 55.0)}


class SpreadError(Exception):
    pass


def read_sample(text, name):
    """Figures printed by one zcal run; every figure must be there once and be a number."""
    values = {}
    for line in text.splitlines():
        if "=" not in line or line.startswith("zcal:"):
            continue
        key, _, value = (part.strip() for part in line.partition("="))
        if key in values:
            raise SpreadError(f"{name}: {key} is printed twice")
        try:
            values[key] = float(value)
        except ValueError:
            raise SpreadError(f"{name}: garbled line '{line.strip()}'") from None
        if not math.isfinite(values[key]):
            raise SpreadError(f"{name}: {key} is not finite")
    missing = [key for key in FIGURES if key not in values]
    if missing:
        raise SpreadError(f"{name}: no {', '.join(missing)}")
    return values


def summary(values):
    count = len(values)
    mean = sum(values) / count
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (count - 1)) if count > 1 else 0.0
    return min(values), max(values), mean, sigma


def table(corners):
    """Markdown rows for every corner and figure, and the number of runs outside the limits."""
    lines = ["| corner | samples | figure | min | max | mean | sigma |", "|---|---|---|---|---|---|---|"]
    outside = 0
    for corner, runs in corners.items():
        for name in FIGURES:
            low, high, mean, sigma = summary([run[name] for run in runs])
            lines.append(f"| {corner} | {len(runs)} | {name} | {low:.3f} | {high:.3f} | {mean:.3f} | {sigma:.3f} |")
            if name in LIMITS:
                floor, ceiling = LIMITS[name]
                outside += sum(1 for run in runs if not floor <= run[name] <= ceiling)
    return lines, outside


def main(args):
    if len(args) < 2:
        raise SpreadError("usage: spread.py SAMPLES CORNER_FOLDER...")
    expected = int(args[0])
    corners = {}
    for folder in map(pathlib.Path, args[1:]):
        logs = sorted(folder.glob("sample_*.log"))
        if len(logs) != expected:
            raise SpreadError(f"{folder}: {len(logs)} sample logs, not {expected}")
        corners[folder.name] = [read_sample(log.read_text(), str(log)) for log in logs]
    lines, outside = table(corners)
    print("\n".join(lines))
    print(f"runs outside 45 to 55 ohm: {outside}")
    return 1 if outside else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (OSError, ValueError, SpreadError) as problem:
        print(f"spread: {problem}", file=sys.stderr)
        sys.exit(1)
