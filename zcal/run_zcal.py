#!/usr/bin/env python3
"""Dobbit zcal bench: zq calibration on the measured replica, then the driver at the codes found."""

import os
import pathlib
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
HARNESS = ROOT / "build" / "zcal" / "zcal-harness"

CODES = 64
CHECK_CODE = 32
TRIP_SPAN = 0.06
TRIP_HALVINGS = 8
NOISE_MV = 2.0
SPICE_INIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"


class ZcalError(Exception):
    pass


def code_bits(value):
    if not 0 <= value < CODES:
        raise ZcalError(f"code {value} is out of range")
    return [(value >> bit) & 1 for bit in range(6)]


def circuit(corner, header, netlist, rzq, main_legs):
    """Replica and comparator, then the four main legs when asked.

    Every run must see one mismatch sample. The main legs come last, so that the runs without
    them draw the same values for the calibration level; the check point holds every run to it."""
    lines = [
        f"* zq calibration bench, {corner}",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/lane/zqcal.spice",
        "",
        "* The legs' operating point needs gmin stepping at every code, so the direct try is skipped.",
        ".options noopiter klu",
        "",
        "vdd vdd 0 {vdd}",
        "",
        "* vref from a divider on the bench supply, as in the lane",
        "vbench vbench 0 {vdd}",
        "rvref_top vbench vref 2k",
        "rvref_bot vref 0 2k",
        "cvref vref 0 10p",
        "",
        "* logic outputs",
    ]
    for name in ("zq_en", "zq_sel", "zq_swap", "d", "oe"):
        lines.append(f"vs_{name} s_{name} 0 0")
        lines.append(f"r_{name} s_{name} {name} 1k")
    for prefix in ("zp", "zn", "p", "n"):
        for bit in range(6):
            lines.append(f"vs_{prefix}{bit} s_{prefix}{bit} 0 0")
            lines.append(f"r_{prefix}{bit} s_{prefix}{bit} {prefix}{bit} 1k")
    lines += [
        "* one comparator clock at 0.5 ns, after the operating point, high for a wclk period",
        "vs_zq_clk s_zq_clk 0 pulse(0 {vdd} 0.5n 100p 100p 10n 20n)",
        "r_zq_clk s_zq_clk zq_clk 50",
        "",
        "* calibration level and the zq pin",
        "xzq zq_en zq_sel zq_swap zq_clk zp0 zp1 zp2 zp3 zp4 zp5 zn0 zn1 zn2 zn3 zn4 zn5 zq vref "
        "zq_q zq_qb vdd 0 zqcal",
        f"rzq zq 0 {rzq}",
        "czq zq 0 1p",
        "",
        "* logic inputs on the comparator outputs",
        "xlq_n lq zq_q 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42",
        "xlq_p lq zq_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26",
        "xlqb_n lqb zq_qb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42",
        "xlqb_p lqb zq_qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26",
        "",
    ]
    if main_legs:
        lines.append("* the four main legs, pad held at vdd/2, boost legs off")
        codes = "p0 p1 p2 p3 p4 p5 n0 n1 n2 n3 n4 n5"
        for leg in range(4):
            lines.append(f"xmain{leg} d oe 0 {codes} pad vdd 0 drv_leg")
        lines += ["vpad pad 0 {vdd/2}", ""]
    return "\n".join(lines) + "\n"


def high_or_low(level):
    return "$&vsup" if level else "0"


def set_code(prefix, value):
    return [f"alter vs_{prefix}{bit} dc = {high_or_low(level)}"
            for bit, level in enumerate(code_bits(value))]


def set_level(name, level):
    return [f"alter vs_{name} dc = {high_or_low(level)}"]


def control_start(vdd):
    return [".control", "set num_threads=1", "setplot const", f"let vsup = {vdd}"]


def check_point():
    """zq node at a fixed code, printed by every run to show that all runs see one sample."""
    lines = set_level("zq_en", 1) + set_level("zq_sel", 0) + set_level("zq_swap", 0)
    lines += set_code("zp", CHECK_CODE)
    lines += [
        "op",
        "let check = v(zq) - v(vref)",
        "echo \"zcal_check $&check\"",
        "setplot const",
        "destroy all",
    ]
    return lines


def node_sweep(node, prefix):
    """node minus vref at every code of the searched replica."""
    lines = []
    for code in range(CODES):
        lines += set_code(prefix, code)
        lines += [
            "op",
            f"let above = v({node}) - v(vref)",
            f"echo \"zcal_node {code} $&above\"",
            "setplot const",
            "destroy all",
        ]
    return lines


def trip_search(node, prefix, code, swap):
    """Bisection on vref for the node-minus-vref at which the slicer's decision flips.

    Each try is one decision in a transient, with vref moved by its bench supply. The outputs
    are read just before the clock falls, where the logic samples them: at ss and -40 C the
    slicer takes about 1 ns from its clock to q with its inputs at vdd/2."""
    lines = set_code(prefix, code) + set_level("zq_swap", swap)
    lines += [
        "op",
        f"let node_v = v({node})",
        "set node_text = \"$&node_v\"",
        "setplot const",
        "destroy all",
        "let node_dc = $node_text",
        f"let low = {-TRIP_SPAN}",
        f"let high = {TRIP_SPAN}",
        "let tries = vector(2)",
        "let tries[0] = low",
        "let tries[1] = high",
        "let k = 0",
        f"while k < {TRIP_HALVINGS + 2}",
        "  if k < 2",
        "    let target = tries[k]",
        "  else",
        "    let target = (low + high)/2",
        "  end",
        "  let bench_v = 2*(node_dc - target)",
        "  alter vbench dc = $&bench_v",
        "  tran 20p 10.4n 0 100p",
        f"  let got = v({node})[0] - v(vref)[0]",
        "  let last = length(time) - 1",
        "  let q_end = v(zq_q)[last]",
        "  let qb_end = v(zq_qb)[last]",
        "  set got_text = \"$&got\"",
        "  set q_text = \"$&q_end\"",
        "  set qb_text = \"$&qb_end\"",
        "  setplot const",
        "  destroy all",
        "  let got = $got_text",
        "  let q_v = $q_text",
        "  let qb_v = $qb_text",
        f"  echo \"zcal_try {swap} $&got $&q_v $&qb_v\"",
        "  let q_high = q_v gt vsup/2",
        f"  let above = q_high ne {swap}",
        "  if k ge 2",
        "    if above",
        "      let high = got",
        "    else",
        "      let low = got",
        "    end",
        "  end",
        "  let k = k + 1",
        "end",
        "alter vbench dc = $&vsup",
    ]
    return lines


def control_end():
    return ["echo \"zcal_end\"", ".endc", ".end"]


def run_ngspice(run_dir, name, text):
    deck = run_dir / f"{name}.sp"
    log = run_dir / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, stdout=out,
                              stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    lowered = output.lower()
    if done.returncode != 0 or "error" in lowered or "simulation interrupted" in lowered \
            or "timestep too small" in lowered:
        raise ZcalError(f"ngspice failed in {name}, see {log}")
    return output


# measured output

def parse_run(text):
    """Lines of one run: zq node per code, bisection tries, check point, end mark."""
    result = {"node": {}, "tries": {0: [], 1: []}, "check": None, "end": False}
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].startswith("zcal_"):
            continue
        tag = words[0]
        try:
            if tag == "zcal_node" and len(words) == 3:
                code = int(words[1])
                if not 0 <= code < CODES or code in result["node"]:
                    raise ZcalError(f"node line for code {words[1]} is out of range or repeated")
                result["node"][code] = float(words[2])
            elif tag == "zcal_try" and len(words) == 5:
                swap = int(words[1])
                if swap not in (0, 1):
                    raise ZcalError(f"try line with swap {words[1]}")
                result["tries"][swap].append(tuple(float(w) for w in words[2:]))
            elif tag == "zcal_check" and len(words) == 2:
                if result["check"] is not None:
                    raise ZcalError("two check lines")
                result["check"] = float(words[1])
            elif tag == "zcal_end" and len(words) == 1:
                result["end"] = True
            elif tag == "zcal_leg" and len(words) == 7:
                result.setdefault("legs", []).append(
                    (int(words[1]), int(words[2])) + tuple(float(w) for w in words[3:]))
            else:
                raise ZcalError(f"unexpected line: {line.strip()}")
        except ValueError:
            raise ZcalError(f"garbled line: {line.strip()}") from None
    if not result["end"]:
        raise ZcalError("the run stopped before its end mark")
    if result["check"] is None:
        raise ZcalError("the run printed no check point")
    return result


def node_table(result):
    nodes = result["node"]
    if sorted(nodes) != list(range(CODES)):
        raise ZcalError(f"node table holds {len(nodes)} of {CODES} codes")
    return [nodes[code] for code in range(CODES)]


def nearest_code(table):
    """Code whose node lies nearest vref (ties to the lower code)."""
    return min(range(CODES), key=lambda code: (abs(table[code]), code))


def trip_point(tries, swap, vsup):
    """Node minus vref where the decision flips, from the bracket tries and the bisection.

    The first two tries are the ends of the span and must decide below and above; every try
    must give a full decision on q and qb."""
    if len(tries) != TRIP_HALVINGS + 2:
        raise ZcalError(f"swap {swap}: {len(tries)} tries, not {TRIP_HALVINGS + 2}")
    low = high = None
    for index, (got, q, qb) in enumerate(tries):
        q_high, qb_high = q > vsup / 2, qb > vsup / 2
        if q_high == qb_high or min(abs(q - vsup / 2), abs(qb - vsup / 2)) < 0.3 * vsup:
            raise ZcalError(f"swap {swap}: no decision at {got * 1e3:.2f} mV (q {q:.3f} V, qb {qb:.3f} V)")
        above = q_high != bool(swap)
        if index == 0:
            if above:
                raise ZcalError(f"swap {swap}: decides above at {got * 1e3:.1f} mV, the trip is below the span")
            low = got
        elif index == 1:
            if not above:
                raise ZcalError(f"swap {swap}: decides below at {got * 1e3:.1f} mV, the trip is above the span")
            high = got
        elif above:
            high = got
        else:
            low = got
    if not low < high:
        raise ZcalError(f"swap {swap}: bisection bracket {low} to {high} is empty")
    return (low + high) / 2


def leg_ohms(legs, vsup_expected):
    """Pull-up and pull-down of the four legs for every (p, n) measured, pad at vdd/2."""
    out = {}
    for p, n, supply, pad, up_amps, down_amps in legs:
        if abs(supply - vsup_expected) > 1e-6 or abs(pad - supply / 2) > 1e-6:
            raise ZcalError(f"legs measured at vdd {supply} V and pad {pad} V")
        if up_amps <= 0 or down_amps >= 0:
            raise ZcalError(f"leg currents have the wrong sign: {up_amps} A up, {down_amps} A down")
        out[(p, n)] = ((supply - pad) / up_amps, -pad / down_amps)
    return out


def largest_step(below, at, above):
    """Larger of the two one-code steps around a code, in ohms (a larger code is stronger)."""
    steps = (below - at, at - above)
    if min(steps) <= 0:
        raise ZcalError(f"resistance does not fall with code: {below}, {at}, {above}")
    return max(steps)


def behaviour_text(corner, zq, zq_trip, mid_code=None, mid=None, mid_trip=None):
    lines = [f"# zq calibration behaviour measured on transistors, {corner}",
             "zq_minus_vref_v = " + " ".join(f"{v:.7e}" for v in zq),
             "zq_trip_v = " + " ".join(f"{v:.7e}" for v in zq_trip)]
    if mid is not None:
        lines += [f"mid_pullup_code = {mid_code}",
                  "mid_minus_vref_v = " + " ".join(f"{v:.7e}" for v in mid),
                  "mid_trip_v = " + " ".join(f"{v:.7e}" for v in mid_trip)]
    return "\n".join(lines) + "\n"


def parse_figures(text, names):
    out = {}
    for line in text.splitlines():
        if "=" not in line:
            continue
        name, value = (part.strip() for part in line.split("=", 1))
        if name in names:
            if name in out:
                raise ZcalError(f"harness printed {name} twice")
            try:
                out[name] = int(value)
            except ValueError:
                raise ZcalError(f"harness printed {name} = {value}") from None
    missing = [name for name in names if name not in out]
    if missing:
        raise ZcalError(f"harness printed no {', '.join(missing)}")
    return out


def harness(behaviour, seed, until_pulldown):
    if not HARNESS.exists():
        raise ZcalError(f"{HARNESS} is missing: run 'make -C zcal' first")
    args = [str(HARNESS), "--behaviour", str(behaviour), "--noise-mv", str(NOISE_MV), "--seed", str(seed)]
    if until_pulldown:
        args.append("--until-pulldown")
    done = subprocess.run(args, capture_output=True, text=True)
    if done.returncode != 0:
        raise ZcalError(f"harness failed: {done.stderr.strip()} {done.stdout.strip()}")
    return done.stdout


# the three runs

def side_run(run_dir, base, vdd, name, node, prefix, setup):
    """Node sweep of one side, then the trip in both swap states at the code nearest vref."""
    sweep = control_start(vdd) + check_point() + setup + node_sweep(node, prefix) + control_end()
    first = parse_run(run_ngspice(run_dir, f"{name}_sweep", base + "\n".join(sweep) + "\n"))
    table = node_table(first)
    code = nearest_code(table)
    trips = control_start(vdd) + check_point() + setup
    trips += trip_search(node, prefix, code, 0) + trip_search(node, prefix, code, 1) + control_end()
    second = parse_run(run_ngspice(run_dir, f"{name}_trip", base + "\n".join(trips) + "\n"))
    return table, first["check"], second


def main():
    try:
        corner = os.environ["SIGNOFF_CORNER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
        # empty without mismatch samples; the seed then only sets the harness noise
        seed = int(os.environ["SIGNOFF_SEED"] or 1)
        rzq = float(os.environ["SIGNOFF_RZQ_OHM"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        run_dir = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
    except KeyError as missing:
        raise ZcalError(f"{missing} is not set: run the bench through signoff") from None
    except ValueError as garbled:
        raise ZcalError(f"garbled signoff setting: {garbled}") from None
    (run_dir / ".spiceinit").write_text(SPICE_INIT)
    base = circuit(corner, header, netlist, rzq, False)
    checks = []

    # pull-up replica into the zq resistor
    up_setup = set_level("zq_en", 1) + set_level("zq_sel", 0) + set_level("zq_swap", 0)
    zq, check, trips = side_run(run_dir, base, vdd, "pullup", "zq", "zp", up_setup)
    zq_trip = [trip_point(trips["tries"][swap], swap, vdd) for swap in (0, 1)]
    checks += [check, trips["check"]]
    behaviour = run_dir / "behaviour.txt"
    behaviour.write_text(behaviour_text(corner, zq, zq_trip))
    copy_code = parse_figures(harness(behaviour, seed, True), ["pullup_code"])["pullup_code"]

    # pull-down replica against the pull-up copy at the code the logic drives
    down_setup = set_level("zq_en", 1) + set_level("zq_sel", 1) + set_level("zq_swap", 0)
    down_setup += set_code("zp", copy_code)
    mid, check, trips = side_run(run_dir, base, vdd, "pulldown", "xzq.mid", "zn", down_setup)
    mid_trip = [trip_point(trips["tries"][swap], swap, vdd) for swap in (0, 1)]
    checks += [check, trips["check"]]
    behaviour.write_text(behaviour_text(corner, zq, zq_trip, copy_code, mid, mid_trip))
    found = parse_figures(harness(behaviour, seed, False), ["pcode", "ncode"])
    pcode, ncode = found["pcode"], found["ncode"]
    if pcode != copy_code:
        raise ZcalError(f"pull-up code {pcode} is not the copy's code {copy_code}")

    # the four main legs at the codes found and one code either side
    legs = control_start(vdd) + check_point() + set_level("zq_en", 0) + set_level("oe", 1)
    for step in (-1, 0, 1):
        p, n = pcode + step, ncode + step
        legs += set_code("p", p) + set_code("n", n) + set_level("d", 1)
        legs += ["op", "let up_amps = i(vpad)"]
        legs += ["set up_text = \"$&up_amps\"", "setplot const", "destroy all"]
        legs += set_level("d", 0)
        legs += ["op", "let down_amps = i(vpad)", "let supply = v(vdd)", "let pad_v = v(pad)",
                 f"echo \"zcal_leg {p} {n} $&supply $&pad_v $up_text $&down_amps\"",
                 "setplot const", "destroy all"]
    full = circuit(corner, header, netlist, rzq, True)
    result = parse_run(run_ngspice(run_dir, "legs", full + "\n".join(legs + control_end()) + "\n"))
    checks.append(result["check"])
    if max(checks) - min(checks) > 1e-6:
        raise ZcalError(f"the runs saw different circuits: check point {min(checks)} to {max(checks)} V")
    ohms = leg_ohms(result.get("legs", []), vdd)
    wanted = [(pcode + step, ncode + step) for step in (-1, 0, 1)]
    if sorted(ohms) != sorted(wanted):
        raise ZcalError(f"legs measured at {sorted(ohms)}, not {wanted}")
    below, at, above = (ohms[key] for key in wanted)

    print(f"pullup_ohm = {at[0]:.3f}")
    print(f"pulldown_ohm = {at[1]:.3f}")
    print(f"pcode = {pcode}")
    print(f"ncode = {ncode}")
    print(f"lsb_pullup_ohm = {largest_step(below[0], at[0], above[0]):.3f}")
    print(f"lsb_pulldown_ohm = {largest_step(below[1], at[1], above[1]):.3f}")
    # the offset flips with the swap and cancels; the common part moves both crossings alike
    print(f"zq_offset_mv = {(zq_trip[0] - zq_trip[1]) / 2 * 1e3:.2f}")
    print(f"zq_common_mv = {(zq_trip[0] + zq_trip[1]) / 2 * 1e3:.2f}")
    print(f"mid_offset_mv = {(mid_trip[0] - mid_trip[1]) / 2 * 1e3:.2f}")
    print(f"mid_common_mv = {(mid_trip[0] + mid_trip[1]) / 2 * 1e3:.2f}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"zcal: {corner} at {temp:g} C, rzq {rzq:g} ohm, child CPU {cpu.ru_utime + cpu.ru_stime:.1f} s",
          file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except ZcalError as problem:
        print(f"zcal: {problem}", file=sys.stderr)
        sys.exit(1)
