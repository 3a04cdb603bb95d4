#!/usr/bin/env python3
"""IBIS bench: the converted IBIS driver against the transistor DQ pin, both writing a PRBS7 stretch
through the lane's channel into the bench DRAM, compared at the far pad."""

import os
import pathlib
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "model"))

import dqpin  # noqa: E402
import ibis_to_spice  # noqa: E402
from make_ibis import IBS, OPTIONS, IbisError, header_codes  # noqa: E402
from measure_blocks import MeasureError, Waves  # noqa: E402

ROOT = dqpin.ROOT
MEAS = ROOT / "build" / "meas" / "dobbit-meas"
DRIVER = "dobbit_dq_drv"

UI = 625e-12
BITS = 64
FIRST_BIT = 2e-9
TAIL = 3e-9
MAX_STEP = 10e-12
COMPARE_STEP = 1e-12


class BenchError(Exception):
    pass


# measurement

def far_pad_error(time_ref, volts_ref, time_other, volts_other, start, stop, step=COMPARE_STEP):
    """Largest difference of the other waveform from the reference between start and stop, as a
    percentage of the reference's swing there: (percent, swing in V, time of the largest difference)."""
    arrays = [np.asarray(a, dtype=float) for a in (time_ref, volts_ref, time_other, volts_other)]
    for a in arrays:
        if a.ndim != 1 or len(a) < 2 or not np.all(np.isfinite(a)):
            raise BenchError("a waveform is empty, too short or not finite")
    time_ref, volts_ref, time_other, volts_other = arrays
    if len(time_ref) != len(volts_ref) or len(time_other) != len(volts_other):
        raise BenchError("a waveform's time and voltage differ in length")
    for t in (time_ref, time_other):
        if np.any(np.diff(t) <= 0):
            raise BenchError("a waveform's time does not strictly increase")
        if t[0] > start or t[-1] < stop:
            raise BenchError("a waveform does not cover the compared window")
    if not stop > start:
        raise BenchError("the compared window is empty")
    grid = np.arange(start, stop + step / 2, step)
    reference = np.interp(grid, time_ref, volts_ref)
    other = np.interp(grid, time_other, volts_other)
    swing = float(reference.max() - reference.min())
    if swing <= 0:
        raise BenchError("the reference waveform does not move")
    difference = np.abs(other - reference)
    worst = int(np.argmax(difference))
    return 100 * float(difference[worst]) / swing, swing, float(grid[worst])


# decks

def meas(*args):
    if not MEAS.exists():
        raise BenchError(f"{MEAS} is missing: run 'make meas' first")
    done = subprocess.run([str(MEAS), *map(str, args)], capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"dobbit-meas {args[0]} failed: {done.stderr.strip()}")
    return done.stdout


def prbs7(count):
    bits = meas("prbs7", "--count", count).strip()
    if len(bits) != count or set(bits) - {"0", "1"}:
        raise BenchError("prbs7 gave a malformed sequence")
    return bits


def dram_lines(vdd, far):
    """The lane bench's DRAM, held in its write state: 50 ohm to vtt, its driver off."""
    return [
        "* bench DRAM, writing: 50 ohm to vtt, driver off",
        f"vtt vtt 0 {vdd / 2}",
        ".model dram_switch sw(vt=0.5 vh=0.1 ron=0.01 roff=1e9)",
        "vodt odt 0 1",
        "vdrive drive 0 0",
        f"vdram_dq src_dq 0 {vdd / 2}",
        "rdrv_dq src_dq drv_dq 34",
        f"sdrv_dq drv_dq {far} drive 0 dram_switch",
        "rodt_dq vtt odt_dq 50",
        f"sodt_dq odt_dq {far} odt 0 dram_switch",
    ]


def run_lines(stop, wave):
    return [
        OPTIONS,
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        f"tran {MAX_STEP / 2:.3e} {stop:.6e} 0 {MAX_STEP:.3e}",
        f"wrdata {wave} v(far) v(pad)",
        ".endc",
        ".end",
    ]


def transistor_deck(setup, bits, stop):
    vdd = setup["vdd"]
    stimulus = " ".join(meas("pwl", "--bits", bits, "--t0", f"{FIRST_BIT:.6e}", "--ui", UI,
                             "--edge", dqpin.DATA_EDGE, "--low", "0", "--high", vdd, "--hold-before", "0").split())
    lines = [f"* Dobbit DQ pin on transistors, PRBS7 write, {setup['corner']}",
             f".include {setup['header']}", f".include {setup['netlist']}", f".include {dqpin.CHANNEL}", ""]
    lines += dqpin.supply_lines(vdd)
    lines += [f"voe oe 0 {vdd}", "vterm term 0 0", f"vdinx dinx 0 pwl({stimulus})", ""]
    lines += dqpin.pin_lines(setup["pcode"], setup["ncode"])
    lines += ["", "* the lane's channel, pads at both ends", "xch pad far dqchan", ""]
    lines += dram_lines(vdd, "far")
    lines += run_lines(stop, "transistor.txt")
    return "\n".join(lines) + "\n"


def ibis_deck(setup, model, column, bits, stop):
    vdd = setup["vdd"]
    # the table's time zero is the start of the din ramp, which is centred on the bit boundary
    times, ku, kd = ibis_to_spice.switching(model, ibis_to_spice.COLUMNS[column], bits,
                                            FIRST_BIT - dqpin.DATA_EDGE / 2, UI)
    lines = [f"* Dobbit DQ pin, IBIS model {model.name} ({column}), PRBS7 write, {setup['corner']}",
             f".include {dqpin.CHANNEL}", ""]
    lines.append(ibis_to_spice.subckt(model, column, "ibis_driver"))
    lines += [f"vddq vddq 0 {vdd}",
              ibis_to_spice.wrap(ibis_to_spice.pwl_source("ku", "ku", times, ku)),
              ibis_to_spice.wrap(ibis_to_spice.pwl_source("kd", "kd", times, kd)),
              "xdrv pad vddq 0 ku kd ibis_driver", "",
              "* the lane's channel; the near pad is in C_comp",
              "xroute pad far channel",
              f"cpad_far far 0 {dqpin.channel_pad_farads('far'):.6g}", ""]
    lines += dram_lines(vdd, "far")
    lines += run_lines(stop, "ibis.txt")
    return "\n".join(lines) + "\n"


def run(folder, decks):
    (folder / ".spiceinit").write_text(dqpin.SPICE_INIT)
    processes = {}
    for name, text in decks.items():
        (folder / f"{name}.sp").write_text(text)
        log = open(folder / f"{name}.log", "w")
        processes[name] = (subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                            stderr=subprocess.STDOUT), log)
    failed = []
    for name, (process, log) in processes.items():
        process.wait()
        log.close()
        text = (folder / f"{name}.log").read_text(errors="replace").lower()
        if process.returncode != 0 or any(sign in text for sign in ("error", "simulation interrupted",
                                                                      "timestep too small", "aborted")):
            failed.append(f"{folder / name}.log")
    if failed:
        raise BenchError(f"ngspice failed, see {', '.join(failed)}")


def column_for(corner, text):
    for column, (name, pcode, ncode) in header_codes(text).items():
        if name == corner:
            if column not in ibis_to_spice.COLUMNS:
                raise BenchError(f"the IBIS file names an unknown column '{column}'")
            return column, pcode, ncode
    raise BenchError(f"{IBS} has no column for {corner}")


def main():
    try:
        setup = {
            "corner": os.environ["SIGNOFF_CORNER"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "header": pathlib.Path(os.environ["SIGNOFF_HEADER"]).resolve(),
            "netlist": pathlib.Path(os.environ["SIGNOFF_NETLIST"]).resolve(),
        }
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
    except KeyError as missing:
        raise BenchError(f"{missing} is not set: run the bench through signoff") from None

    text = IBS.read_text()
    column, setup["pcode"], setup["ncode"] = column_for(setup["corner"], text)
    models = ibis_to_spice.parse(text)
    if DRIVER not in models:
        raise BenchError(f"{IBS} has no model {DRIVER}")
    model = models[DRIVER]
    supply = model.supply(ibis_to_spice.COLUMNS[column])
    if abs(supply - setup["vdd"]) > 1e-6:
        raise BenchError(f"the {column} column is for {supply} V, the corner for {setup['vdd']} V")

    bits = prbs7(127)[:BITS]
    stop = FIRST_BIT + BITS * UI + TAIL
    run(folder, {"transistor": transistor_deck(setup, bits, stop),
                 "ibis": ibis_deck(setup, model, column, bits, stop)})

    transistor = Waves(folder / "transistor.txt")
    ibis = Waves(folder / "ibis.txt")
    error, swing, when = far_pad_error(transistor.time, transistor["v(far)"], ibis.time, ibis["v(far)"],
                                       FIRST_BIT, stop)
    near, _, _ = far_pad_error(transistor.time, transistor["v(pad)"], ibis.time, ibis["v(pad)"],
                                        FIRST_BIT, stop)
    print(f"ibis_column = {ibis_to_spice.COLUMNS[column]}")
    print(f"pcode = {setup['pcode']}")
    print(f"ncode = {setup['ncode']}")
    print(f"bits = {BITS}")
    print(f"swing_mv = {swing * 1e3:.1f}")
    print(f"vt_error_pct = {error:.2f}")
    print(f"vt_error_at_ns = {when * 1e9:.3f}")
    print(f"near_pad_error_pct = {near:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, IbisError, MeasureError, dqpin.PinError, ibis_to_spice.IbisFormatError, OSError) as problem:
        print(f"ibis_bench: {problem}", file=sys.stderr)
        sys.exit(1)
