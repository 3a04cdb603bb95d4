#!/usr/bin/env python3
"""Delay line bench split over several ngspice runs: the code-0 deck, then the code sweep
in interleaved slices (slice k takes codes k, k + n, k + 2n ...), combined here."""

import os
import pathlib
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "dly.sp"
CODES = 128

# Codes of the short duty run: code 0, and fine code 4 of every coarse step. The fine bits
# interpolate between taps k and k + 1 in eight codes, and an even coarse code takes the even
# tap first where an odd one takes the odd tap first. The duty error therefore repeats every two
# coarse steps, with its largest swing in the middle of a step, one sign in even steps and the
# other in odd ones. In the full sweep at ff_m40c_1v89 with high poly the worst code was such a
# middle code (36).
FINE_CODES = 8
DUTY_CODES = (0,) + tuple(range(FINE_CODES // 2, CODES, FINE_CODES))

CODE0_START = "* code 0 with gating"
SWEEP_START = "* every code, one short transient each"
SUMMARY_START = "* a missing edge must fail the rows"
SWEEP_END = "quit\n.endc"
NUMBER = r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"
CODE_LINE = re.compile(rf"^code (\d+) rise {NUMBER} fall {NUMBER}\s*$")
LOST_LINE = re.compile(r"^no edge at code (\d+)\s*$")
FIGURE_LINE = re.compile(rf"^(\w+) = {NUMBER}\s*$")


class BenchError(Exception):
    pass


def replace_once(text, old, new):
    if text.count(old) != 1:
        raise BenchError(f"{DECK.name} no longer holds exactly one '{old.strip()}'")
    return text.replace(old, new)


def split_decks(template, slices):
    """The code-0 deck and one sweep deck for each slice."""
    for marker in (CODE0_START, SWEEP_START, SUMMARY_START, SWEEP_END):
        if template.count(marker) != 1:
            raise BenchError(f"{DECK.name} no longer holds exactly one '{marker}'")
    head = template[:template.index(CODE0_START)]
    code0 = template[template.index(CODE0_START):template.index(SWEEP_START)]
    sweep = template[template.index(SWEEP_START):template.index(SUMMARY_START)]
    tail = template[template.index(SWEEP_END):]

    decks = {"code0": head + code0 + tail}
    for first in range(slices):
        part = replace_once(sweep, "let code = 0\n", f"let code = {first}\n")
        part = replace_once(part, "let code = $code_now + 1\n", f"let code = $code_now + {slices}\n")
        part = replace_once(part, "if $code_now > 0\n", f"if $code_now > {first}\n")
        # each transient ends 250 ps after the last edge; a slice steps several codes at once
        part = replace_once(part, "2.6e3 + df + 250)", f"2.6e3 + df + {250 + 60 * (slices - 1)})")
        decks[f"codes{first}"] = head + part + tail
    return decks


def duty_deck(template, codes=DUTY_CODES):
    """One sweep deck over the listed codes, rising order, for the duty run."""
    for marker in (CODE0_START, SWEEP_START, SUMMARY_START, SWEEP_END):
        if template.count(marker) != 1:
            raise BenchError(f"{DECK.name} no longer holds exactly one '{marker}'")
    codes = list(codes)
    if not codes or codes != sorted(set(codes)) or codes[0] < 0 or codes[-1] >= CODES:
        raise BenchError(f"duty codes {codes} must rise within 0 to {CODES - 1}")
    gap = max([b - a for a, b in zip(codes, codes[1:])], default=1)
    head = template[:template.index(CODE0_START)]
    sweep = template[template.index(SWEEP_START):template.index(SUMMARY_START)]
    tail = template[template.index(SWEEP_END):]
    values = " ".join(str(code) for code in codes)
    part = replace_once(sweep, "let code = 0\n",
                        f"compose duty_codes values {values}\nlet index = 0\nlet code = duty_codes[0]\n")
    part = replace_once(part, "while code < 128\n", f"while index < {len(codes)}\n")
    part = replace_once(part, "let code = $code_now + 1\n",
                        f"let index = index + 1\n  if index < {len(codes)}\n    let code = duty_codes[index]\n  end\n")
    part = replace_once(part, "if $code_now > 0\n", f"if $code_now > {codes[0]}\n")
    part = replace_once(part, "2.6e3 + df + 250)", f"2.6e3 + df + {250 + 60 * (gap - 1)})")
    return head + part + tail


def worst_duty(delays, codes):
    """Largest difference between the delays to the two sampling edges, and its code."""
    worst = max(codes, key=lambda code: abs(delays[code][1] - delays[code][0]))
    return abs(delays[worst][1] - delays[worst][0]), worst


def duty_figures(delays, lost, codes=DUTY_CODES):
    """Duty figures of the short run, from the same delays as the full sweep."""
    missing = sorted(set(codes) - set(delays) - set(lost))
    if missing:
        raise BenchError(f"no delay for codes {missing}")
    if lost:
        return {"dcd_max_ps": 1e6, "dcd_worst_code": -1, "duty_codes": len(codes)}
    dcd, worst = worst_duty(delays, codes)
    return {"dcd_max_ps": dcd, "dcd_worst_code": worst, "duty_codes": len(codes)}


def parse_sweep(text):
    """Delays of each code in one sweep log, and the codes that lost an edge."""
    delays = {}
    lost = set()
    for line in text.splitlines():
        found = CODE_LINE.match(line)
        if found:
            delays[int(found.group(1))] = (float(found.group(2)), float(found.group(3)))
        found = LOST_LINE.match(line)
        if found:
            lost.add(int(found.group(1)))
    return delays, lost


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        found = FIGURE_LINE.match(line)
        if found:
            figures[found.group(1)] = float(found.group(2))
    return figures


def combine(delays, lost, codes=CODES):
    """Step, range and duty figures over every code, as the single deck computes them."""
    missing = sorted(set(range(codes)) - set(delays) - set(lost))
    if missing:
        raise BenchError(f"no delay for codes {missing[:8]}{' ...' if len(missing) > 8 else ''}")
    out = {}
    for code in range(0, codes, 8):
        if code in delays:
            out[f"delay_ps_code_{code}"] = delays[code][0]
    if lost:
        # a missing edge fails the rows rather than reusing a neighbour's delay
        out["step_max_ps"] = 1e6
        out["step_min_ps"] = -1e6
        out["range_ps"] = -1e6
        out["mean_step_ps"] = -1e6
        out["dcd_max_ps"] = 1e6
        return out
    rise = [delays[code][0] for code in range(codes)]
    fall = [delays[code][1] for code in range(codes)]
    ups = [max(rise[c] - rise[c - 1], fall[c] - fall[c - 1]) for c in range(1, codes)]
    downs = [min(rise[c] - rise[c - 1], fall[c] - fall[c - 1]) for c in range(1, codes)]
    out[f"delay_ps_code_{codes - 1}"] = rise[-1]
    out["step_max_ps"] = max(ups)
    out["step_min_ps"] = min(downs)
    out["range_ps"] = rise[-1] - rise[0]
    out["mean_step_ps"] = (rise[-1] - rise[0]) / (codes - 1)
    out["dcd_max_ps"] = worst_duty(delays, range(codes))[0]
    return out


def table_text(delays, comment, codes=CODES):
    """Every code's delay as name = value lines, the form the link model reads."""
    missing = sorted(set(range(codes)) - set(delays))
    if missing:
        raise BenchError(f"no delay for codes {missing[:8]}{' ...' if len(missing) > 8 else ''}")
    order = range(codes)
    return "\n".join([f"# {comment}",
                      "dly_codes = " + " ".join(str(code) for code in order),
                      "dly_delay_ps = " + " ".join(f"{delays[code][0]:.3f}" for code in order),
                      "dly_fall_ps = " + " ".join(f"{delays[code][1]:.3f}" for code in order)]) + "\n"


def table_from_run(run_dir, out):
    """Writes the delay table of an earlier dly bench run folder (its slice logs)."""
    logs = sorted(run_dir.glob("codes*/run.log"))
    if not logs:
        raise BenchError(f"{run_dir} holds no sweep logs")
    delays, lost = {}, set()
    for log in logs:
        part, part_lost = parse_sweep(log.read_text(errors="replace"))
        delays.update(part)
        lost |= part_lost
    if lost:
        raise BenchError(f"codes {sorted(lost)} lost an edge in {run_dir}")
    corner = run_dir.name
    out.write_text(table_text(delays, f"generated by benches/dly.py --table from the dly bench run "
                                      f"at {corner} on the schematic; rising (outa) and falling "
                                      f"(outa_b) delays from the DQS pad, ps"))


def run(name, text, run_dir, header, netlist):
    folder = run_dir / name
    folder.mkdir(parents=True, exist_ok=True)
    lines = text.splitlines()
    deck = folder / "run.sp"
    deck.write_text("\n".join([lines[0], f".include {header}", f".include {netlist}"] + lines[1:]) + "\n")
    log = folder / "run.log"
    start = time.monotonic()
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    seconds = time.monotonic() - start
    text = log.read_text(errors="replace")
    if done.returncode != 0 or "error" in text.lower():
        raise BenchError(f"ngspice failed in {name}, see {log}")
    return text, seconds


def main():
    if sys.argv[1:2] == ["--table"]:
        if len(sys.argv) != 4:
            raise BenchError("usage: dly.py --table RUN_DIR OUT")
        table_from_run(pathlib.Path(sys.argv[2]), pathlib.Path(sys.argv[3]))
        return
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        run_dir = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
    except KeyError as missing:
        raise BenchError(f"{missing} is not set: run the bench through signoff")
    slices = int(os.environ.get("DLY_SLICES", "4"))
    if not 1 <= slices <= 16:
        raise BenchError("DLY_SLICES must lie in 1 to 16")

    if sys.argv[1:] not in ([], ["--code0"], ["--duty"]):
        raise BenchError(f"unknown arguments {sys.argv[1:]}; the options are --code0 and --duty")

    # the short duty run is one deck over DUTY_CODES
    if sys.argv[1:] == ["--duty"]:
        text, seconds = run("duty", duty_deck(DECK.read_text()), run_dir, header, netlist)
        delays, lost = parse_sweep(text)
        for name, value in duty_figures(delays, lost).items():
            print(f"{name} = {value:.6g}")
        print(f"# duty: {seconds:.0f} s", file=sys.stderr)
        return

    # the code-0 deck alone is the short bench of the path mismatch
    code0_only = sys.argv[1:] == ["--code0"]
    decks = split_decks(DECK.read_text(), slices)
    if code0_only:
        decks = {"code0": decks["code0"]}
    names = [name for name in decks if name != "code0"] + ["code0"]
    with ThreadPoolExecutor(max_workers=slices) as pool:
        jobs = {name: pool.submit(run, name, decks[name], run_dir, header, netlist) for name in names}
        logs = {name: job.result() for name, job in jobs.items()}

    figures = parse_figures(logs["code0"][0])
    delays, lost = {}, set()
    for name in names[:-1]:
        part, part_lost = parse_sweep(logs[name][0])
        delays.update(part)
        lost |= part_lost
    if not code0_only:
        figures.update(combine(delays, lost))
        if not lost:
            (run_dir / "dly_table.txt").write_text(
                table_text(delays, "delay table of this dly bench run, schematic, ps"))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for name in names:
        print(f"# {name}: {logs[name][1]:.0f} s", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except BenchError as problem:
        print(f"dly: {problem}", file=sys.stderr)
        sys.exit(1)
