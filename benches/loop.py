#!/usr/bin/env python3
"""Boost loop bench: the loop deck, the relring deck, and the release code rel_cal picks."""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
# figures the two decks echo; ngspice prints its measures in the same form
ECHOED = re.compile(r"^(pcode|ncode|padmon_|din_to_|loop_padmon_|boost_|codes_in_window|"
                    r"ring_period_ps|relring_period_ps)")
# At the slow corner the longest codes hold the boost past the next din edge, so a slot may find
# no rising b0 of its own, and the last slot's releases may run past the end of the run; the
# deck marks those widths unmeasured.
MAY_FAIL = {"boff", "bofr", "bonf", "bonr"}
SPICE_INIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


def read_figures(text):
    """name = number lines of a log; the last value of a name wins."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return figures


def need(figures, name):
    if name not in figures:
        raise ValueError(f"loop bench printed no {name}")
    return figures[name]


def spice_errors(text, may_fail=frozenset()):
    """ngspice error lines, less the failed measures that the deck expects."""
    errors = []
    for line in text.splitlines():
        if not line.startswith("Error"):
            continue
        failed = re.match(r"Error: measure\s+(\w+)", line)
        if failed and failed.group(1).lower() in may_fail:
            continue
        errors.append(line)
    return errors


def with_circuit(deck_text, header, netlist):
    """The deck with the corner's models and the cells included after its title line."""
    lines = deck_text.splitlines()
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *lines[1:]]) + "\n"


def run_deck(name, work, header, netlist, may_fail=frozenset()):
    deck = Path(work) / f"{name}.sp"
    (Path(work) / ".spiceinit").write_text(SPICE_INIT)
    deck.write_text(with_circuit((ROOT / "benches" / f"{name}.sp").read_text(), header, netlist))
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=work, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (Path(work) / f"{name}.log").write_text(text)
    if done.returncode != 0:
        raise ValueError(f"ngspice stopped on {name} (exit {done.returncode})")
    errors = spice_errors(text, may_fail)
    if errors:
        raise ValueError(f"ngspice on {name}: {errors[0]}")
    return text


def window_cycles(phy_text, rel_cal_text):
    """WINDOW_CYCLES of the rel_cal instance in the logic top, else the module's default."""
    found = re.search(r"rel_cal\s*#\s*\(\s*\.WINDOW_CYCLES\s*\(\s*(\d+)\s*\)\s*\)", phy_text)
    if found:
        return int(found.group(1))
    found = re.search(r"parameter\s+int\s+WINDOW_CYCLES\s*=\s*(\d+)", rel_cal_text)
    if not found:
        raise ValueError("rel_cal has no WINDOW_CYCLES default")
    return int(found.group(1))


def run_rel_cal(period_ps, window, work):
    """count and code of rel_cal for a ring of period_ps, from the Icarus test bench."""
    if not period_ps > 0:
        raise ValueError(f"relring period {period_ps} ps is not a measurement")
    image = Path(work) / "rel_cal_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "rel_cal_tb",
                    f"-Prel_cal_tb.WINDOW={window}",
                    str(RTL / "rel_cal.sv"), str(RTL / "tb" / "rel_cal_tb.sv")],
                   check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(image), f"+period_ps={period_ps:.1f}"],
                            check=True, capture_output=True, text=True)
    figures = read_figures(result.stdout)
    if need(figures, "failures") != 0:
        raise ValueError("rel_cal test bench reported failures:\n" + result.stdout)
    return int(need(figures, "relring_count")), int(need(figures, "release_code"))


def main():
    work = os.environ["SIGNOFF_DIR"]
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    figures = {}
    for name, may_fail in (("loop", MAY_FAIL), ("relring", frozenset())):
        text = run_deck(name, work, header, netlist, may_fail)
        for line in text.splitlines():
            if FIGURE.match(line) and ECHOED.match(line.strip()):
                print(line.strip())
        figures |= read_figures(text)

    window = window_cycles((RTL / "dobbit_phy.sv").read_text(), (RTL / "rel_cal.sv").read_text())
    count, code = run_rel_cal(need(figures, "relring_period_ps"), window, work)
    print(f"rel_cal_window_cycles = {window}")
    print(f"relring_count = {count}")
    print(f"release_code = {code}")
    print(f"boost_width_ps = {need(figures, f'boost_width_ps_r{code}')}")
    print(f"boost_width_ui = {need(figures, f'boost_width_ui_r{code}')}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ValueError, KeyError, OSError, subprocess.CalledProcessError) as error:
        detail = getattr(error, "stderr", "") or ""
        print(f"loop bench: {error} {detail}".strip(), file=sys.stderr)
        sys.exit(1)
