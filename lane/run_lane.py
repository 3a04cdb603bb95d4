#!/usr/bin/env python3
"""Dobbit lane bench: one PRBS7 period written to the bench DRAM and read back."""

import argparse
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
MEAS = ROOT / "build" / "meas" / "dobbit-meas"
MODEL = ROOT / "build" / "model" / "dobbit_model"
MEASURE_BLOCKS = ROOT / "model" / "measure_blocks.py"

sys.path.insert(0, str(ROOT / "model"))
from measure_blocks import SPEC_CHANNEL, MeasureError, channel_netlist  # noqa: E402

UI = 625e-12
CK_PERIOD = 4 * UI
WORD_BITS = 8
BURST_BITS = 64
TURNAROUND_UI = 8

# Designed timing, in seconds.
#  LAUNCH0        ck0 rising edge whose clk200 edge launches the first write word
#  tx_latency     LAUNCH0 to the start of bit 0 at the near pad (tx_latency_ps of the block
#                 measurements at this corner). The write strobe leaves through the same
#                 serialiser and driver, so the DRAM's sampling point moves with it.
#  channel_delay  phase delay of the padded channel at 800 MHz between 50 ohm ends. A strobe
#                 (1010 at 800 MHz) centred on the data at one pad reaches the other pad this
#                 much later, so this is where the DRAM samples a write and where the read
#                 data and strobe arrive. Measured on the channel deck in each run.
FIRST_CK0 = 1.0e-9
LAUNCH0 = FIRST_CK0 + 2 * CK_PERIOD
WORD_SETUP = 0.7e-9
DRAM_EDGE = 80e-12
SIGNAL_EDGE = 80e-12
CLOCK_EDGE = 50e-12


class LaneError(Exception):
    pass


class NotTrained(LaneError):
    """The link model ran and did not train: a result of the design, not a failed simulation."""


def meas(*args):
    if not MEAS.exists():
        raise LaneError(f"{MEAS} is missing: run 'make meas' first")
    done = subprocess.run([str(MEAS), *map(str, args)], capture_output=True, text=True)
    if done.returncode != 0:
        raise LaneError(f"dobbit-meas {args[0]} failed: {done.stderr.strip()}")
    return done.stdout


def figures(text):
    out = {}
    for line in text.splitlines():
        if "=" in line:
            name, value = line.split("=", 1)
            out[name.strip()] = float(value)
    return out


def prbs7(count):
    bits = meas("prbs7", "--count", count).strip()
    if len(bits) != count or set(bits) - {"0", "1"}:
        raise LaneError("prbs7 gave a malformed sequence")
    return bits


def pwl(bits, t0, ui, edge, low, high, before=None, after=None):
    args = ["pwl", "--bits", bits, "--t0", f"{t0:.6e}", "--ui", f"{ui:.6e}",
            "--edge", f"{edge:.6e}", "--low", low, "--high", high]
    if before is not None:
        args += ["--hold-before", before]
    if after is not None:
        args += ["--hold-after", after]
    return " ".join(meas(*args).split())


def steps(points, edge):
    """PWL text for a control line stepping between levels at the given times."""
    text = []
    level = points[0][1]
    text.append(f"0 {level}")
    for t, value in points[1:]:
        text.append(f"{t:.6e} {level}")
        text.append(f"{t + edge:.6e} {value}")
        level = value
    return " ".join(text)


def timeline(tx_latency, channel_delay, gate_open, gate_close):
    """Bench events in seconds; gate_open and gate_close are the trained gate's edges relative
    to the first read bit at the controller pad."""
    t = {}
    t["write0_near"] = LAUNCH0 + tx_latency
    t["write0_far"] = t["write0_near"] + channel_delay
    t["write_end_far"] = t["write0_far"] + BURST_BITS * UI
    t["oe_on"] = t["write0_near"] - 3 * UI
    t["oe_off"] = t["write0_near"] + (BURST_BITS + 2) * UI
    t["read0_dram"] = t["write_end_far"] + TURNAROUND_UI * UI
    t["preamble_dram"] = t["read0_dram"] - 2 * UI
    t["read_end_dram"] = t["read0_dram"] + (BURST_BITS + 1) * UI
    t["read0_ctl"] = t["read0_dram"] + channel_delay
    t["term_on"] = t["oe_off"] + UI
    t["term_off"] = t["read_end_dram"] + channel_delay + 2 * UI
    t["gate_open"] = t["read0_ctl"] + gate_open
    t["gate_close"] = t["read0_ctl"] + gate_close
    t["rxen_close"] = t["gate_close"] + 2 * 2 * CK_PERIOD
    t["stop"] = t["rxen_close"] + 4 * UI
    return t


def code_bits(prefix, value, width):
    return {f"{prefix}{i}": (value >> i) & 1 for i in range(width)}


def deck(corner, vdd, header, netlist, wave, t, prbs, codes):
    write_bits = prbs[:BURST_BITS]
    read_bits = (prbs + prbs)[BURST_BITS:2 * BURST_BITS]
    high = f"{vdd}"
    half = f"{vdd / 2}"
    lines = [f"* Dobbit lane, {corner}, schematic"]
    lines.append(f".include {header}")
    lines.append(f".include {netlist}")
    for level in ("txslice", "rxslice", "lane"):
        lines.append(f".include {ROOT}/lane/{level}.spice")
    lines.append(f".include {channel_netlist()}")
    lines.append("")

    lines.append("* controller supply and bench supplies")
    lines.append(f"vctl vdd 0 {vdd}")
    lines.append(f"vbench vbench 0 {vdd}")
    lines.append("rvref_top vbench vref 2k")
    lines.append("rvref_bot vref 0 2k")
    lines.append("cvref vref 0 10p")
    lines.append("iiref vbench iref 50u")
    lines.append("riref vbench iref 1meg")
    lines.append("")

    lines.append("* four 400 MHz phases")
    for k, name in enumerate(("ck0", "ck90", "ck180", "ck270")):
        delay = FIRST_CK0 + k * UI - CLOCK_EDGE / 2
        lines.append(f"vs_{name} s_{name} 0 pulse(0 {vdd} {delay:.6e} {CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e} "
                     f"{CK_PERIOD / 2 - CLOCK_EDGE:.6e} {CK_PERIOD:.6e})")
        lines.append(f"r_{name} s_{name} {name} 50")
    lines.append("")

    lines.append("* write words, launched on clk200 as the logic does")
    launch0 = LAUNCH0 + WORD_SETUP
    for i in range(WORD_BITS):
        lane_bits = "".join(write_bits[w * WORD_BITS + i] for w in range(BURST_BITS // WORD_BITS))
        text = pwl(lane_bits, launch0, 2 * CK_PERIOD, SIGNAL_EDGE, "0", high, "0", "0")
        lines.append(f"vs_d{i} s_d{i} 0 pwl({text})")
        lines.append(f"r_d{i} s_d{i} d{i} 1k")
    lines.append("")

    lines.append("* control lines from the logic")
    controls = {
        "oe": [(0, 0), (t["oe_on"], vdd), (t["oe_off"], 0)],
        "en": [(0, 0), (t["oe_on"], vdd), (t["oe_off"], 0)],
        "term": [(0, 0), (t["term_on"], vdd), (t["term_off"], 0)],
        "termdqs": [(0, 0), (t["term_on"], vdd), (t["term_off"], 0)],
        "gate": [(0, 0), (t["gate_open"], vdd), (t["gate_close"], 0)],
        "rxen": [(0, 0), (t["gate_open"], vdd), (t["rxen_close"], 0)],
    }
    for name, points in controls.items():
        lines.append(f"vs_{name} s_{name} 0 pwl({steps(points, SIGNAL_EDGE)})")
        lines.append(f"r_{name} s_{name} {name} 1k")
    lines.append("")

    lines.append("* codes found by the logic on the link model at this corner")
    static = {}
    static.update(code_bits("p", codes["pcode"], 6))
    static.update(code_bits("n", codes["ncode"], 6))
    static.update(code_bits("r", codes["release"], 3))
    static.update(code_bits("s", codes["pairs"], 4))
    static.update(code_bits("c", codes["dly"], 7))
    static.update(code_bits("v", codes["vref"], 5))
    for name, bit in static.items():
        lines.append(f"r_{name} {name} {'vdd' if bit else '0'} 1k")
    lines.append("")

    ports = ("d0 d1 d2 d3 d4 d5 d6 d7 ck0 ck90 ck180 ck270 iref vref oe en term termdqs gate rxen "
             "s0 s1 s2 s3 r0 r1 r2 p0 p1 p2 p3 p4 p5 n0 n1 n2 n3 n4 n5 c0 c1 c2 c3 c4 c5 c6 "
             "v0 v1 v2 v3 v4 dq dqs rq0 rq1 rq2 rq3 fq0 fq1 fq2 fq3 clk4 clk4d vdd 0")
    lines.append("* the lane and its two channels")
    lines.append(f"xlane {ports} lane")
    lines.append("xchdq dq far_dq dqchan")
    lines.append("xchdqs dqs far_dqs dqchan")
    lines.append("")

    lines.append("* bench DRAM: 100 ohm to each rail on writes, a 34 ohm driver on reads")
    lines.append(f"vtt vtt 0 {half}")
    lines.append(".model dram_switch sw(vt=0.5 vh=0.1 ron=0.01 roff=1e9)")
    odt = steps([(0, 1), (t["preamble_dram"], 0), (t["read_end_dram"], 1)], SIGNAL_EDGE)
    drive = steps([(0, 0), (t["preamble_dram"], 1), (t["read_end_dram"], 0)], SIGNAL_EDGE)
    lines.append(f"vodt odt 0 pwl({odt})")
    lines.append(f"vdrive drive 0 pwl({drive})")
    strobe = "0" + "10" * (BURST_BITS // 2) + "0"
    sources = {
        "dq": pwl(read_bits, t["read0_dram"], UI, DRAM_EDGE, "0", high, half, half),
        "dqs": pwl(strobe, t["preamble_dram"] + UI, UI, DRAM_EDGE, "0", high, "0", half),
    }
    for pin, text in sources.items():
        lines.append(f"vdram_{pin} src_{pin} 0 pwl({text})")
        lines.append(f"rdrv_{pin} src_{pin} drv_{pin} 34")
        lines.append(f"sdrv_{pin} drv_{pin} far_{pin} drive 0 dram_switch")
        lines.append(f"rodt_{pin} vtt odt_{pin} 50")
        lines.append(f"sodt_{pin} odt_{pin} far_{pin} odt 0 dram_switch")
    lines.append("")

    lines.append("* ckdiv has no reset: start it so that clk200 rises on the first ck0 edge")
    lines.append(".ic v(xlane.xtx.xckdiv.slave)=0")
    lines.append("")

    vectors = ("far_dq dq dqs far_dqs vref rq0 rq1 rq2 rq3 fq0 fq1 fq2 fq3 clk4 clk4d "
               "xlane.xtx.din xlane.xrx.outa xlane.xrx.outb")
    # KLU halves the lane's time against the default solver; there is no .noise here.
    # Device evaluation is three quarters of the transient. Bypass skips it for devices whose
    # terminals did not move: 624 s of analysis at tt against 874 s without it (and with a
    # coarser step limit), with the same figures.
    lines += [
        ".options klu bypass=1",
        f".tran 20p {t['stop']:.6e}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        "run",
        f"wrdata {wave} " + " ".join(f"v({v})" for v in vectors.split()) + " i(vctl)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", write_bits, read_bits


SPICE_INIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
"""


def simulate(deck_file, wave, run_dir):
    # the kit's model check costs minutes on a deck this size
    (run_dir / ".spiceinit").write_text(SPICE_INIT)
    log = run_dir / "lane.log"
    wave.unlink(missing_ok=True)
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", str(deck_file)], cwd=run_dir, stdout=out,
                              stderr=subprocess.STDOUT)
    log_text = log.read_text(errors="replace").lower()
    if done.returncode != 0 or not wave.exists() or "simulation interrupted" in log_text \
            or "error" in log_text:
        raise LaneError(f"ngspice failed, see {log}")


def read_specs(t, read_bits):
    """Deserialiser outputs at fixed times: load m holds read bits 8m..8m+7."""
    specs = []
    for m in range(BURST_BITS // WORD_BITS):
        last_fall = t["read0_ctl"] + (8 * m + 7) * UI
        sample = last_fall + 4 * UI
        for k in range(4):
            specs.append(f"rq{k}@{sample:.6e}={read_bits[8 * m + 2 * k]}")
            specs.append(f"fq{k}@{sample:.6e}={read_bits[8 * m + 2 * k + 1]}")
    return specs


def read_values(path):
    """name = value lines of a parameter or results file, values kept as text."""
    if not path.exists():
        raise LaneError(f"{path} is missing")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        if "=" not in line:
            raise LaneError(f"{path}:{number}: not a 'name = value' line")
        name, value = (part.strip() for part in line.split("=", 1))
        if not name or not value or name in values:
            raise LaneError(f"{path}:{number}: empty or repeated entry '{name}'")
        values[name] = value
    return values


def number(values, name, source):
    if name not in values:
        raise LaneError(f"{source} has no {name}")
    try:
        return float(values[name])
    except ValueError:
        raise LaneError(f"{source}: {name} is not a number: {values[name]}") from None


def run_checked(name, command, log, cwd):
    with open(log, "w") as out:
        done = subprocess.run([str(part) for part in command], cwd=cwd, stdout=out,
                              stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise LaneError(f"{name} failed, see {log}")
    return log.read_text(errors="replace")


def channel_delay(run_dir):
    """Phase delay of the channel deck at 800 MHz between 50 ohm ends, in seconds."""
    deck_file = run_dir / "channel_phase.sp"
    deck_file.write_text(f"""channel phase delay at the strobe frequency
.include {channel_netlist()}
vsrc src 0 dc 0 ac 1
rsrc src near 50
xch near far dqchan
rload far 0 50
.control
set num_threads=1
ac lin 800 1meg 800meg
let delay = -(cph(v(far)) - cph(v(near))) / (2 * pi * frequency)
let last = real(delay[length(delay) - 1])
print last
.endc
.end
""")
    text = run_checked("the channel phase deck", ["ngspice", "-b", deck_file],
                       run_dir / "channel_phase.log", run_dir)
    found = [line for line in text.splitlines() if line.strip().startswith("last")]
    if len(found) != 1:
        raise LaneError("the channel phase deck printed no delay")
    delay = float(found[0].split("=")[1])
    if not 0.1e-9 < delay < 5e-9:
        raise LaneError(f"channel phase delay {delay} s is out of range")
    return delay


def characterise(run_dir, rzq, reuse):
    """Block measurements at this corner, then training on the link model with them."""
    params_file = run_dir / "params.txt"
    if not reuse:
        run_checked("the block measurements", [sys.executable, MEASURE_BLOCKS, "--out", run_dir],
                    run_dir / "blocks.log", ROOT)
    params = read_values(params_file)
    if not MODEL.exists():
        raise LaneError(f"{MODEL} is missing: run 'make model' first")
    log = run_dir / "model.log"
    status = 0
    if not reuse:
        with open(log, "w") as out:
            status = subprocess.run([str(MODEL), "--params", str(params_file), "--out", str(run_dir),
                                     "--rzq", str(rzq)], cwd=ROOT, stdout=out,
                                    stderr=subprocess.STDOUT).returncode
    if not log.exists():
        raise LaneError(f"{log} is missing")
    text = log.read_text(errors="replace")
    check_trained(text, status, log)
    model = {}
    for line in text.splitlines():
        if line.count("=") == 1 and not line.startswith("#"):
            name, value = (part.strip() for part in line.split("="))
            if is_number(value):
                model[name] = value
    trained = read_values(run_dir / "trained.txt")
    return params, model, trained


def check_trained(text, status, log):
    """Stops the bench, before any transistor deck, unless the model trained and exited cleanly.
    The model's lines for the figures it could not measure are passed on."""
    failed = [line.strip() for line in text.splitlines() if line.startswith("training failed")]
    if failed:
        for line in text.splitlines():
            if line.startswith("not measured:"):
                print(line)
        raise NotTrained(f"the link model did not train ({failed[0]}), so no transistor deck is "
                         f"simulated; see {log}")
    if status != 0:
        raise LaneError(f"the link model failed with status {status}, see {log}")
    if not re.search(r"^training_ok = 1$", text, re.M):
        raise LaneError(f"the link model reported no trained link, see {log}")


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def sampling_offset(params, code):
    """Where the slicers sample a read bit, after its edge at the pad, in seconds: the strobe
    path at the trained code less the data path, from the block measurements."""
    if "dly_codes" not in params or "dly_delay_ps" not in params:
        raise LaneError("params: no delay table")
    codes = [float(v) for v in params["dly_codes"].split()]
    delays = [float(v) for v in params["dly_delay_ps"].split()]
    if len(codes) != len(delays) or len(codes) < 2:
        raise LaneError("params: dly_codes and dly_delay_ps do not match")
    for k in range(len(codes) - 1):
        if codes[k] <= code <= codes[k + 1]:
            share = (code - codes[k]) / (codes[k + 1] - codes[k])
            strobe = delays[k] + share * (delays[k + 1] - delays[k])
            return (strobe - number(params, "rx_data_delay_ps", "params")) * 1e-12
    raise LaneError(f"delay code {code} lies outside the measured codes")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model-only", action="store_true",
                        help="stop after the block measurements and the link model (bench model)")
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--measure-only", action="store_true",
                        help="measure the waveforms of an earlier run in the same folder")
    args = parser.parse_args()

    try:
        corner = os.environ["SIGNOFF_CORNER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        rzq = os.environ["SIGNOFF_RZQ_OHM"]
        run_dir = pathlib.Path(args.dir or os.environ["SIGNOFF_DIR"]).resolve()
    except KeyError as missing:
        raise LaneError(f"{missing} is not set: run the lane through signoff")

    if channel_netlist() != SPEC_CHANNEL:
        print(f"# channel netlist {channel_netlist()}, not the specification's")
    params, model, trained = characterise(run_dir, rzq, args.measure_only)
    if args.model_only:
        for name, value in model.items():
            print(f"{name} = {value}")
        return

    codes = {name: int(number(trained, name, "trained.txt"))
             for name in ("pcode", "ncode", "release", "pairs", "dly", "vref")}
    t = timeline(number(params, "tx_latency_ps", "params") * 1e-12, channel_delay(run_dir),
                 number(trained, "gate_open_ps", "trained.txt") * 1e-12,
                 number(trained, "gate_close_ps", "trained.txt") * 1e-12)
    prbs = prbs7(127)
    wave = run_dir / "lane.txt"
    text, write_bits, read_bits = deck(corner, vdd, header, netlist, wave, t, prbs, codes)
    deck_file = run_dir / "lane.sp"
    if args.measure_only:
        if not deck_file.exists() or deck_file.read_text() != text:
            raise LaneError(f"{deck_file} is not the deck this bench would write now: simulate again")
    else:
        deck_file.write_text(text)
        simulate(deck_file, wave, run_dir)

    write = figures(meas("eye", "--file", wave, "--signal", "v(far_dq)", "--vref", vdd / 2,
                         "--t0", f"{t['write0_far']:.6e}", "--ui", UI, "--bits", write_bits))
    # the read eye is framed on the trained sampling point, which the eye takes as bit centre
    offset = sampling_offset(params, codes["dly"])
    read_eye = figures(meas("eye", "--file", wave, "--signal", "v(dq)", "--vref", "v(vref)",
                            "--t0", f"{t['read0_ctl'] + offset - UI / 2:.6e}", "--ui", UI,
                            "--bits", read_bits))
    specs = read_specs(t, read_bits)
    spec_file = run_dir / "read_expect.txt"
    spec_file.write_text("\n".join(f"v({s.split('@')[0]})@{s.split('@')[1]}" for s in specs) + "\n")
    read = figures(meas("bits", "--file", wave, "--threshold", vdd / 2, "--expect-file", spec_file))
    energy = figures(meas("energy", "--file", wave, "--voltage", vdd, "--current", "i(vctl)",
                          "--from", f"{t['oe_on']:.6e}", "--to", f"{t['term_off']:.6e}",
                          "--bits", 2 * BURST_BITS))
    if "model_write_eye_mv" not in model:
        raise LaneError("the link model printed no model_write_eye_mv")
    model_eye = float(model["model_write_eye_mv"])
    if write["eye_mv"] <= 0:
        raise LaneError("the lane's write eye is closed, so the model cannot be compared with it")
    model_error = 100 * abs(model_eye - write["eye_mv"]) / write["eye_mv"]

    for name, value in codes.items():
        print(f"code_{name} = {value}")
    errors = int(write["eye_errors"] + read["errors"])
    bits = BURST_BITS + int(read["bits"])
    print(f"errors = {errors}")
    print(f"bits = {bits}")
    print(f"write_errors = {int(write['eye_errors'])}")
    print(f"read_errors = {int(read['errors'])}")
    print(f"write_eye_mv = {write['eye_mv']:.1f}")
    print(f"write_eye_ui = {write['eye_ui']:.3f}")
    print(f"read_sample_ui = {offset / UI:.3f}")
    print(f"read_eye_mv = {read_eye['eye_mv']:.1f}")
    print(f"read_eye_ui = {read_eye['eye_ui']:.3f}")
    print(f"energy_pj_per_bit = {energy['energy_pj_per_bit']:.2f}")
    print(f"model_write_eye_mv = {model_eye:.1f}")
    print(f"model_eye_error_pct = {model_error:.2f}")


# the lane's own figures, each printed as not measured when the link does not train
LANE_FIGURES = ("errors bits write_errors read_errors write_eye_mv write_eye_ui read_sample_ui read_eye_mv "
                "read_eye_ui energy_pj_per_bit model_write_eye_mv model_eye_error_pct").split()


def run():
    """Exit status of the bench. A link that did not train ends it with every figure not measured
    and status 0, so each row that needs the figure fails as unmeasured; a failed simulation or
    an unreadable result is status 1."""
    try:
        main()
    except NotTrained as problem:
        print(f"lane: {problem}")
        if "--model-only" not in sys.argv[1:]:
            for name in LANE_FIGURES:
                print(f"not measured: {name} (the link model did not train)")
        return 0
    except (LaneError, MeasureError) as problem:
        print(f"lane: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(run())
