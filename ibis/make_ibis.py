#!/usr/bin/env python3
"""IBIS model of the DQ pin from ngspice sweeps of its transistors at the typical, slow and fast corners."""

import argparse
import json
import os
import pathlib
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "model"))

import dqpin  # noqa: E402
import trained_params  # noqa: E402
from measure_blocks import MeasureError, Waves  # noqa: E402
from trained_params import CaseError  # noqa: E402

ROOT = dqpin.ROOT
BUILD = ROOT / "build" / "ibis"
IBS = ROOT / "ibis" / "dobbit.ibs"
AMI = ROOT / "ami"
AMI_FILE = AMI / "dobbit_tx.ami"
AMI_PARAMS = "ami_params.txt"
CONFIG = BUILD / "ibis_tables.toml"
BENCH = "ibis_tables"
COMMAND = "python3 ibis/make_ibis.py"

# IBIS columns: typ, min (slow, hot, low supply), max (fast, cold, high supply)
CORNERS = (("typ", "tt_25c_1v80"), ("min", "ss_125c_1v71"), ("max", "ff_m40c_1v89"))

# the lane's cells: the codes come from the same block measurements and link model as the lane's
MODEL_CELLS = ("ckdiv", "ser2", "ser4", "drv_leg", "padmon", "bstlatch", "relring", "bias",
               "rxstrobe", "dlymatch", "dly", "slicer", "rxdiv", "deser4", "vrefdac")

# I-V sweeps: the pad ramps up and back down and the two currents are averaged, which cancels
# the pad capacitance's charging current. A DC sweep falls back on gmin stepping at every point.
SWEEP_LOW, SWEEP_HIGH = -2.1, 3.9
SWEEP_RAMP = 300e-9
SWEEP_HOLD = 1e-9
SWEEP_STEP = 0.5e-9
SWEEP_STATES = {"hz": (0, 0, 0), "low": (1, 0, 0), "high": (1, 1, 0), "odt": (0, 0, 1)}  # oe, din, term

# I-V table voltages, finer over the signal range
IV_GRID = np.unique(np.round(np.concatenate([
    np.linspace(-1.89, -0.5, 8), np.arange(-0.45, 2.40, 0.05), np.linspace(2.5, 3.78, 9)]), 4))

# fixture runs: 50 ohm to ground and to vdd, one rising and one falling din edge
FIXTURE_OHM = 50.0
EDGE_RISE = 1.0e-9
EDGE_FALL = 4.0e-9
FIXTURE_STOP = 7.0e-9
WAVE_WINDOW = 1.6e-9
WAVE_STEP = 4e-12

# small-signal pad capacitance
AC_HZ = 800e6

# receiver thresholds about vref, the offset that the slicer bench decides at
RX_OFFSET_V = 0.060

# Timing test load: the DRAM's write termination, 50 ohm to vtt, which the matched 50 ohm channel
# shows the pin at the edge. The near pad's capacitance is in C_comp, so no Cref is added. The
# edge is timed where the DRAM's receiver decides, at its Vref of vdd/2, the same crossing at
# which the block measurements take the transmit latency.
TEST_LOAD_OHM = 50.0
TEST_LOAD_FARADS = 0.0


# Source stepping finds the operating point. Gmin stepping ends in a state with every leg's
# gates near mid-rail at ff_m40c_1v89, which the transient then takes nanoseconds to leave.
OPTIONS = ".options klu bypass=1 gminsteps=0"


class IbisError(Exception):
    pass


# decks

def deck_head(title, setup):
    return [title, f".include {setup['header']}", f".include {setup['netlist']}", ""] + dqpin.supply_lines(setup["vdd"])


def pad_cap_line():
    return f"cpad pad 0 {dqpin.channel_pad_farads():.6g}  ; pad and ESD, the channel deck's estimate"


def state_lines(vdd, oe, din, term):
    return [f"voe oe 0 {vdd * oe}", f"vdinx dinx 0 {vdd * din}", f"vterm term 0 {vdd * term}"]


def control(body):
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
            *body, ".endc", ".end"]


def sweep_deck(setup, state, wave):
    vdd = setup["vdd"]
    t1 = SWEEP_HOLD
    t2 = t1 + SWEEP_RAMP
    t3 = t2 + SWEEP_HOLD
    t4 = t3 + SWEEP_RAMP
    lines = deck_head(f"Dobbit DQ pin I-V sweep, {state}, {setup['corner']}", setup)
    lines += state_lines(vdd, *SWEEP_STATES[state])
    lines += [f"vpin pad 0 pwl(0 {SWEEP_LOW} {t1:.6e} {SWEEP_LOW} {t2:.6e} {SWEEP_HIGH} "
              f"{t3:.6e} {SWEEP_HIGH} {t4:.6e} {SWEEP_LOW})", pad_cap_line(), ""]
    lines += dqpin.pin_lines(setup["pcode"], setup["ncode"])
    lines += ["", OPTIONS]
    lines += control([f"tran {SWEEP_STEP / 2:.3e} {t4:.6e} 0 {SWEEP_STEP:.3e}",
                      f"wrdata {wave} v(pad) i(vpin) i(vssq)"])
    return "\n".join(lines) + "\n"


def fixture_deck(setup, fixture, wave):
    vdd = setup["vdd"]
    edge = dqpin.DATA_EDGE
    din = (f"pwl(0 0 {EDGE_RISE:.6e} 0 {EDGE_RISE + edge:.6e} {vdd} "
           f"{EDGE_FALL:.6e} {vdd} {EDGE_FALL + edge:.6e} 0)")
    lines = deck_head(f"Dobbit DQ pin into the 50 ohm fixture to {fixture}, {setup['corner']}", setup)
    lines += [f"voe oe 0 {vdd}", f"vdinx dinx 0 {din}", "vterm term 0 0",
              f"vfix fix 0 {vdd if fixture == 'vdd' else 0}", f"rfix pad fix {FIXTURE_OHM:g}", pad_cap_line(), ""]
    lines += dqpin.pin_lines(setup["pcode"], setup["ncode"])
    lines += ["", OPTIONS]
    lines += control([f"tran 2p {FIXTURE_STOP:.6e} 0 {WAVE_STEP:.3e}", f"wrdata {wave} v(pad)"])
    return "\n".join(lines) + "\n"


def ac_deck(setup):
    vdd = setup["vdd"]
    lines = deck_head(f"Dobbit DQ pin capacitance, driver off, {setup['corner']}", setup)
    lines += state_lines(vdd, 0, 0, 0)
    lines += [f"vpin pad 0 dc {vdd / 2} ac 1", pad_cap_line(), ""]
    lines += dqpin.pin_lines(setup["pcode"], setup["ncode"])
    lines += ["", ".options gminsteps=0"]
    body = []
    for state in ("hz", "odt"):
        if state == "odt":
            body.append(f"alter vterm dc = {vdd}")
        body += [f"ac lin 1 {AC_HZ:.6e} {AC_HZ:.6e}",
                 f"let c_{state} = abs(imag(i(vpin)))/(2*pi*{AC_HZ:.6e})",
                 f"let g_{state} = real(i(vpin))",
                 f"print c_{state} g_{state}"]
    lines += control(body)
    return "\n".join(lines) + "\n"


# running

def run_decks(folder, decks, jobs):
    """Run the decks, at most jobs at once; a failed deck stops the others."""
    (folder / ".spiceinit").write_text(dqpin.SPICE_INIT)
    waiting = list(decks.items())
    running = {}
    try:
        while waiting or running:
            while waiting and len(running) < jobs:
                name, text = waiting.pop(0)
                (folder / f"{name}.sp").write_text(text)
                log = open(folder / f"{name}.log", "w")
                process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                           stderr=subprocess.STDOUT)
                running[name] = (process, log)
            for name, (process, log) in list(running.items()):
                if process.poll() is None:
                    continue
                log.close()
                del running[name]
                check_log(folder / f"{name}.log", process.returncode)
            time.sleep(0.2)
    finally:
        for process, log in running.values():
            process.kill()
            process.wait()
            log.close()


def check_log(log, returncode):
    text = log.read_text(errors="replace").lower()
    for sign in ("error", "simulation interrupted", "timestep too small", "aborted"):
        if sign in text:
            raise IbisError(f"'{sign}' in {log}")
    if returncode != 0:
        raise IbisError(f"ngspice exited with {returncode}, see {log}")


def calibrated_codes(folder, setup, ami_params):
    """Block measurements and the link model at this corner, as the lane bench runs them; the codes
    are those that the logic found on the model. The block figures and the codes are also written
    as the AMI model's parameter file of this corner."""
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / "run_lane.log"
    with open(log, "w") as out:
        command = [sys.executable, str(ROOT / "lane" / "run_lane.py"), "--model-only", "--dir", str(folder)]
        done = subprocess.run(command, cwd=ROOT, stdout=out, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise IbisError(f"the block measurements and link model failed, see {log}")
    ami_params.write_text(trained_params.case_text(folder, setup["corner"], "ibis/make_ibis.py (make ibis)",
                                                   setup["header"]))
    codes = trained_params.recorded_codes(ami_params)
    return codes["pcode"], codes["ncode"]


# reduction

def swept_current(path, vdd):
    """Pad current into the pin and the part of it that leaves through the legs' ground, on the
    IV_GRID, both ramps averaged."""
    waves = Waves(path)
    t, v = waves.time, waves["v(pad)"]
    into_pin = -waves["i(vpin)"]
    to_ground = waves["i(vssq)"]
    up = (t > SWEEP_HOLD) & (t < SWEEP_HOLD + SWEEP_RAMP)
    down = t > 2 * SWEEP_HOLD + SWEEP_RAMP
    grid = np.concatenate([IV_GRID, vdd - IV_GRID])
    if grid.min() < SWEEP_LOW or grid.max() > SWEEP_HIGH:
        raise IbisError("the I-V grid runs past the sweep")
    result = []
    for current in (into_pin, to_ground):
        rising = np.interp(grid, v[up], current[up])
        falling = np.interp(grid, v[down][::-1], current[down][::-1])
        result.append(0.5 * (rising + falling))
    count = len(IV_GRID)
    return {"pin": result[0][:count], "gnd": result[1][:count],
            "pin_vcc": result[0][count:], "gnd_vcc": result[1][count:]}


def pin_curve(path):
    """Pin current against pad voltage over the whole sweep, both ramps averaged."""
    waves = Waves(path)
    t, v, into_pin = waves.time, waves["v(pad)"], -waves["i(vpin)"]
    up = (t > SWEEP_HOLD) & (t < SWEEP_HOLD + SWEEP_RAMP)
    down = t > 2 * SWEEP_HOLD + SWEEP_RAMP
    grid = np.linspace(SWEEP_LOW + 0.01, SWEEP_HIGH - 0.01, 2000)
    return grid, 0.5 * (np.interp(grid, v[up], into_pin[up]) + np.interp(grid, v[down][::-1], into_pin[down][::-1]))


def edge_20_80(time, volts):
    """20 to 80% of the step between the first and last value: (dV, dt)."""
    start, end = volts[0], volts[-1]
    swing = end - start
    if abs(swing) < 1e-3:
        raise IbisError("a fixture waveform does not move")
    share = (volts - start) / swing
    t20, t80 = (crossing(time, share, level) for level in (0.2, 0.8))
    if not t80 > t20:
        raise IbisError("a fixture waveform has no 20 to 80% edge")
    return 0.6 * abs(swing), t80 - t20


def crossing(time, share, level):
    """First time the share of the step reaches the level, interpolated."""
    k = int(np.argmax(share >= level))
    if k == 0 or share[k] < level:
        raise IbisError("a fixture waveform has no 20 to 80% edge")
    return time[k - 1] + (level - share[k - 1]) * (time[k] - time[k - 1]) / (share[k] - share[k - 1])


def fixture_waves(path):
    waves = Waves(path)
    grid = np.arange(0.0, WAVE_WINDOW + WAVE_STEP / 2, WAVE_STEP)
    rise = np.interp(EDGE_RISE + grid, waves.time, waves["v(pad)"])
    fall = np.interp(EDGE_FALL + grid, waves.time, waves["v(pad)"])
    for name, wave in (("rising", rise), ("falling", fall)):
        tail = wave[-len(wave) // 5:]
        if np.ptp(tail) > 2e-3:
            raise IbisError(f"{path}: the {name} waveform has not settled by the end of its window")
    return grid, rise, fall


def settled_level(grid, into_pin, fixture_v, ohms):
    """Pin voltage where the table current into the pin meets the fixture's, by bisection."""
    def excess(volts):
        return np.interp(volts, grid, into_pin) - (fixture_v - volts) / ohms
    low, high = grid[0], grid[-1]
    if excess(low) > 0 or excess(high) < 0:
        raise IbisError("the tables and the fixture have no crossing inside the grid")
    for _ in range(60):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if excess(middle) < 0 else (low, middle)
    return 0.5 * (low + high)


def check_levels(grid, states, vdd, waves):
    """Each waveform must start and end where the I-V sweeps put the pin in that fixture."""
    for (name, fixture), wave in waves.items():
        start, end = ("low", "high") if name == "rise" else ("high", "low")
        for state, measured in ((start, wave[0]), (end, wave[-1])):
            expected = settled_level(grid, states[state], fixture, FIXTURE_OHM)
            if abs(measured - expected) > 0.01 * vdd:
                raise IbisError(f"the {name} waveform into {fixture} V sits at {measured:.4f} V in the {state} "
                                f"state, the I-V sweep gives {expected:.4f} V")


def ac_figures(log):
    values = {}
    for line in log.read_text(errors="replace").splitlines():
        fields = line.replace("=", " ").split()
        if len(fields) == 2 and fields[0] in ("c_hz", "g_hz", "c_odt", "g_odt"):
            values[fields[0]] = float(fields[1])
    if set(values) != {"c_hz", "g_hz", "c_odt", "g_odt"}:
        raise IbisError(f"{log}: the capacitance deck printed no figures")
    return values


def corner_run(jobs):
    """One corner inside signoff: the codes from the link model, then the pin's sweeps."""
    try:
        setup = {
            "corner": os.environ["SIGNOFF_CORNER"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            "header": pathlib.Path(os.environ["SIGNOFF_HEADER"]).resolve(),
            "netlist": pathlib.Path(os.environ["SIGNOFF_NETLIST"]).resolve(),
        }
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
    except KeyError as missing:
        raise IbisError(f"{missing} is not set: run this through signoff (python3 ibis/make_ibis.py)") from None
    setup["pcode"], setup["ncode"] = calibrated_codes(folder / "model", setup, folder / AMI_PARAMS)
    vdd = setup["vdd"]

    decks = {f"vt_{fixture}": fixture_deck(setup, fixture, f"vt_{fixture}.txt") for fixture in ("gnd", "vdd")}
    decks.update({f"iv_{state}": sweep_deck(setup, state, f"iv_{state}.txt") for state in SWEEP_STATES})
    decks["cap"] = ac_deck(setup)
    run_decks(folder, decks, jobs)

    sweeps = {state: swept_current(folder / f"iv_{state}.txt", vdd) for state in SWEEP_STATES}
    hz, odt = sweeps["hz"], sweeps["odt"]
    tables = {
        "pulldown": sweeps["low"]["pin"] - hz["pin"],
        "pullup": sweeps["high"]["pin_vcc"] - hz["pin_vcc"],
        "gnd_clamp": hz["gnd"],
        "power_clamp": hz["pin_vcc"] - hz["gnd_vcc"],
        "odt_gnd": odt["gnd"],
        "odt_power": odt["pin_vcc"] - odt["gnd_vcc"],
    }
    time_grid, rise_gnd, fall_gnd = fixture_waves(folder / "vt_gnd.txt")
    _, rise_vdd, fall_vdd = fixture_waves(folder / "vt_vdd.txt")
    cap = ac_figures(folder / "cap.log")
    fine = np.linspace(SWEEP_LOW + 0.05, SWEEP_HIGH - 0.05, 600)
    states = {state: np.interp(fine, *pin_curve(folder / f"iv_{state}.txt")) for state in ("low", "high")}
    check_levels(fine, states, vdd, {("rise", 0.0): rise_gnd, ("rise", vdd): rise_vdd,
                                     ("fall", 0.0): fall_gnd, ("fall", vdd): fall_vdd})

    middle = int(np.argmin(abs(IV_GRID - vdd / 2)))
    if abs(IV_GRID[middle] - vdd / 2) > 0.03:
        raise IbisError("the I-V grid has no point near vdd/2")
    figures = {
        "pcode": setup["pcode"], "ncode": setup["ncode"],
        "pulldown_ohm": IV_GRID[middle] / tables["pulldown"][middle],
        "pullup_ohm": -IV_GRID[middle] / tables["pullup"][middle],
        "c_comp_ff": cap["c_hz"] * 1e15,
        "c_comp_odt_ff": cap["c_odt"] * 1e15,
        "rise_20_80_ps": edge_20_80(time_grid, rise_gnd)[1] * 1e12,
        "fall_20_80_ps": edge_20_80(time_grid, fall_vdd)[1] * 1e12,
    }
    data = {
        "corner": setup["corner"], "vdd": vdd, "temp": setup["temp"],
        "pcode": setup["pcode"], "ncode": setup["ncode"],
        "pad_farads": dqpin.channel_pad_farads(),
        "c_comp": cap["c_hz"], "c_comp_odt": cap["c_odt"],
        "iv_grid": IV_GRID.tolist(), **{name: table.tolist() for name, table in tables.items()},
        "time": time_grid.tolist(),
        "rise_gnd": rise_gnd.tolist(), "rise_vdd": rise_vdd.tolist(),
        "fall_gnd": fall_gnd.tolist(), "fall_vdd": fall_vdd.tolist(),
    }
    (folder / "tables.json").write_text(json.dumps(data, indent=1) + "\n")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


# the IBIS file

def number(value):
    return f"{value:.4e}"


def columns(values):
    return "  ".join(f"{number(v):>11}" for v in values)


def iv_table(keyword, grid, corners, name, note):
    lines = [f"[{keyword}]", f"| {note}", f"| {'voltage':>9}  {'I(typ)':>11}  {'I(min)':>11}  {'I(max)':>11}"]
    for k, volts in enumerate(grid):
        lines.append(f"{volts:11.4f}  " + columns(corner[name][k] for corner in corners))
    return lines


def ramp_text(corners):
    rising = [edge_20_80(np.array(c["time"]), np.array(c["rise_gnd"])) for c in corners]
    falling = [edge_20_80(np.array(c["time"]), np.array(c["fall_vdd"])) for c in corners]
    text = ["[Ramp]", "| 20 to 80% into R_load, rising to ground and falling to vdd",
            "| variable       typ                 min                 max"]
    for label, edges in (("dV/dt_r", rising), ("dV/dt_f", falling)):
        text.append((f"{label:<10}" + "".join(f"{f'{dv:.4f}/{dt * 1e12:.2f}p':<20}" for dv, dt in edges)).rstrip())
    text.append(f"R_load = {FIXTURE_OHM:g}")
    return text


def waveform(keyword, corners, name, fixture):
    lines = [f"[{keyword}]", f"R_fixture = {FIXTURE_OHM:g}"]
    values = [c["vdd"] if fixture == "vdd" else 0.0 for c in corners]
    lines += [f"V_fixture = {values[0]:.3f}", f"V_fixture_min = {values[1]:.3f}", f"V_fixture_max = {values[2]:.3f}",
              f"| {'time':>9}  {'V(typ)':>11}  {'V(min)':>11}  {'V(max)':>11}"]
    time_grid = corners[0]["time"]
    for other in corners[1:]:
        if other["time"] != time_grid:
            raise IbisError("the corners' waveforms have different time grids")
    for k, t in enumerate(time_grid):
        lines.append(f"{t * 1e9:9.4f}ns  " + columns(c[name][k] for c in corners))
    return lines


def typminmax(label, values, fmt):
    return (f"{label:<22}" + "".join(f"{fmt(v):<14}" for v in values)).rstrip()


def timing_load(vdd):
    """Timing test load of the driver at the typical supply; [Model Spec] gives every column's."""
    return [f"Vref = {vdd / 2:.3f}", f"Rref = {TEST_LOAD_OHM:g}", f"Cref = {TEST_LOAD_FARADS * 1e12:.1f}pF",
            f"Vmeas = {vdd / 2:.3f}"]


def model_text(name, kind, corners):
    """One [Model]: the driver, the input with the termination off, or the input with it on."""
    lines = [f"[Model] {name}"]
    lines.append(f"Model_type {'3-state' if kind == 'driver' else 'Input'}")
    if kind == "driver":
        lines += timing_load(corners[0]["vdd"])
    else:
        lines.append(f"Vinl = {corners[0]['vdd'] / 2 - RX_OFFSET_V:.3f}")
        lines.append(f"Vinh = {corners[0]['vdd'] / 2 + RX_OFFSET_V:.3f}")
    key = "c_comp_odt" if kind == "odt" else "c_comp"
    lines.append("| variable              typ           min           max")
    lines.append(typminmax("C_comp", [c[key] * 1e15 for c in corners], lambda v: f"{v:.1f}fF"))
    lines.append("")
    lines.append(typminmax("[Temperature Range]", [c["temp"] for c in corners], lambda v: f"{v:.0f}"))
    lines.append(typminmax("[Voltage Range]", [c["vdd"] for c in corners], lambda v: f"{v:.2f}V"))
    if kind == "driver":
        # the boost rides on the main legs' edges as the AMI model (ami/), shipped beside this file
        lines.append("")
        lines.append("[Algorithmic Model]")
        lines.append("Executable Linux_gcc_64 libdobbit_ami.so dobbit_tx.ami")
        lines.append("[End Algorithmic Model]")
    lines.append("")
    lines.append("[Model Spec]")
    lines.append("| subparameter          typ           min           max")
    if kind == "driver":
        lines.append(typminmax("Vref", [c["vdd"] / 2 for c in corners], lambda v: f"{v:.3f}V"))
        lines.append(typminmax("Rref", [TEST_LOAD_OHM] * 3, lambda v: f"{v:g}"))
        lines.append(typminmax("Cref", [TEST_LOAD_FARADS * 1e12] * 3, lambda v: f"{v:.1f}pF"))
        lines.append(typminmax("Vmeas", [c["vdd"] / 2 for c in corners], lambda v: f"{v:.3f}V"))
    else:
        lines.append(typminmax("Vinh", [c["vdd"] / 2 + RX_OFFSET_V for c in corners], lambda v: f"{v:.3f}V"))
        lines.append(typminmax("Vinl", [c["vdd"] / 2 - RX_OFFSET_V for c in corners], lambda v: f"{v:.3f}V"))
    grid = corners[0]["iv_grid"]
    if kind == "driver":
        lines.append("")
        lines += iv_table("Pulldown", grid, corners, "pulldown", "driving low, less the clamp currents; "
                          "current into the pin")
        lines.append("")
        lines += iv_table("Pullup", grid, corners, "pullup", "driving high, less the clamp currents; "
                          "voltage below vdd")
    gnd, power = ("odt_gnd", "odt_power") if kind == "odt" else ("gnd_clamp", "power_clamp")
    lines.append("")
    lines += iv_table("GND Clamp", grid, corners, gnd, "current that leaves through the legs' ground")
    lines.append("")
    lines += iv_table("POWER Clamp", grid, corners, power, "the rest of the pin current; voltage below vdd")
    if kind == "driver":
        lines.append("")
        lines += ramp_text(corners)
        for edge, name_ in (("Rising", "rise"), ("Falling", "fall")):
            for fixture in ("gnd", "vdd"):
                lines.append("")
                lines += waveform(f"{edge} Waveform", corners, f"{name_}_{fixture}", fixture)
    return lines


MODELS = (("dobbit_dq_drv", "driver", "write: 4 main legs at the calibrated codes, boost legs off"),
          ("dobbit_dq_in", "input", "read with the termination off: driver in high impedance"),
          ("dobbit_dq_odt", "odt", "read with the termination on: legs 0 and 1 on to both rails, driver off"))


def ibis_text(corners, command):
    pad_ff = corners[0]["pad_farads"] * 1e15
    own = ", ".join(f"{(c['c_comp'] - c['pad_farads']) * 1e15:.1f}" for c in corners)
    lines = [
        "| Generated by ibis/make_ibis.py; edit the generator, not this file.",
        f"| Command: {command}",
        "| Columns: " + ", ".join(f"{label} = {name}" for label, name in CORNERS) + ".",
        "| Calibrated codes, from zq_cal on the link model at each corner:",
        *(f"|   {label} {c['corner']} pull-up {c['pcode']} pull-down {c['ncode']}"
          for (label, _), c in zip(CORNERS, corners)),
        "| Tables come from ngspice runs of the schematic (transistors with junction areas and estimated",
        "| wire loads, the pad monitor from its extracted layout) at each corner's calibrated codes.",
        f"| C_comp is measured small-signal at 800 MHz with the driver off. It holds {pad_ff:.0f} fF of pad and",
        "| ESD, an estimate from the channel deck, not a drawn pad. The IP's own share, typ, min and max,",
        f"| is {own} fF.",
        "| No ESD diodes are modelled, so the clamp tables show the legs' drain junctions alone.",
        "| The driver's AMI model reads one parameter file a column ({}, {}".format(
            *(ami_params_name(label) for label, _ in CORNERS[:2])),
        f"| and {ami_params_name(CORNERS[2][0])}) with the block figures and trained codes of that corner,",
        "| and dobbit_tx.ami selects them by the simulation corner.",
        "|",
        "[IBIS Ver]      5.0",
        "[File Name]     dobbit.ibs",
        "[File Rev]      1.0",
        "[Source]        ngspice sweeps of the Dobbit DQ pin on the SKY130 kit",
        "[Notes]         The DQ pin of the Dobbit controller PHY lane: four 200 ohm main legs at the",
        "                calibrated codes (about 50 ohm together), the boost legs held off. Reads use",
        "                dobbit_dq_in, or dobbit_dq_odt with legs 0 and 1 terminating (about 100 ohm",
        "                to each rail). The data amplifier's thresholds are vdd/2 +-60 mV.",
        "",
        "[Component]     dobbit_dq",
        "[Manufacturer]  Dobbit",
        "[Package]",
        "| bare die: the channel model carries the route",
        "| variable      typ       min       max",
        "R_pkg           0.0       NA        NA",
        "L_pkg           0.0nH     NA        NA",
        "C_pkg           0.0pF     NA        NA",
        "",
        "[Pin]  signal_name  model_name",
        "1      DQ           DQ",
        "2      VDD          POWER",
        "3      VSS          GND",
        "",
        "[Model Selector] DQ",
    ]
    lines += [f"{name:<16}{about}" for name, _, about in MODELS]
    for name, kind, _ in MODELS:
        lines.append("")
        lines.append("|" + "-" * 78)
        lines += model_text(name, kind, corners)
    lines += ["", "[End]"]
    return "\n".join(lines) + "\n"


def header_codes(text):
    """Corner names and codes from a file's header, {column: (corner, pcode, ncode)}."""
    lines = text.splitlines()
    for number, line in enumerate(lines):
        if line.startswith("| Calibrated codes"):
            codes = {}
            for entry in lines[number + 1:number + 1 + len(CORNERS)]:
                fields = entry.lstrip("|").split()
                if len(fields) != 6 or fields[2] != "pull-up" or fields[4] != "pull-down" \
                        or not (fields[3].isdigit() and fields[5].isdigit()):
                    raise IbisError(f"unreadable code line '{entry}'")
                codes[fields[0]] = (fields[1], int(fields[3]), int(fields[5]))
            if sorted(codes) != sorted(label for label, _ in CORNERS):
                raise IbisError("the IBIS file's code lines do not name typ, min and max once each")
            return codes
    raise IbisError("the IBIS file has no calibrated codes")


# the AMI model's parameters

def ami_params_name(label):
    return f"dobbit_tx_{label}.txt"


AMI_CODES = (
    ("pullup_code", "pcode", "Pull-up trim code of every leg, as zq_cal found it on the link model"),
    ("pulldown_code", "ncode", "Pull-down trim code of every leg, as zq_cal found it on the link model"),
    ("release_code", "release", "Boost release code, as rel_cal found it on the link model, which selects the boost width"),
    ("boost_pairs", "pairs", "Boost pairs enabled, the number of pairs in the mask that training set (0 turns the boost off)"),
)


def ami_value(code, recorded):
    value = recorded[code]
    return bin(value & 0xF).count("1") if code == "pairs" else value


def ami_text(codes):
    """dobbit_tx.ami: every model-specific value follows the simulation corner, typ, min (slow) and
    max (fast), the same columns as the IBIS file's."""
    labels = [label for label, _ in CORNERS]
    files = " ".join(f'"{ami_params_name(label)}"' for label in labels)
    lines = [
        "| Generated by ibis/make_ibis.py with dobbit.ibs; edit the generator, not this file.",
        "| Corner columns: " + ", ".join(f"{label} = {corner}" for label, corner in CORNERS) + ".",
        "(dobbit_tx",
        '    (Description "Dobbit DQ transmitter: segmented SST driver of 200 ohm legs whose boost pairs switch on '
        "at every data edge and are released after the boost width of the release code, on the block figures of "
        'the link model")',
        "    (Reserved_Parameters",
        '        (AMI_Version (Usage Info) (Type String) (Value "7.1")',
        '            (Description "IBIS-AMI version of this file"))',
        "        (Init_Returns_Impulse (Usage Info) (Type Boolean) (Value True)",
        '            (Description "AMI_Init filters the impulse response by the linear part of the boost"))',
        "        (GetWave_Exists (Usage Info) (Type Boolean) (Value True)",
        "            (Description \"AMI_GetWave applies the driver's boost to the stimulus edge by edge\"))",
        "    )",
        "    (Model_Specific",
        f"        (params_file (Usage In) (Type String) (Format Corner {files})",
        '            (Description "Block figures and trained codes of the corner, as the link model measured and '
        'trained them; a relative name is taken from the folder of the shared library"))',
    ]
    for name, code, about in AMI_CODES:
        values = " ".join(str(ami_value(code, codes[label])) for label in labels)
        lines.append(f"        ({name} (Usage In) (Type Integer) (Format Corner {values})")
        lines.append(f'            (Description "{about}"))')
    lines += ["    )", ")"]
    return "\n".join(lines) + "\n"


def column_codes(data):
    """Each column's trained codes, from the parameter file that its corner run wrote."""
    codes = {}
    for (label, corner), tables in zip(CORNERS, data):
        recorded = trained_params.recorded_codes(corner_folder(corner) / AMI_PARAMS)
        if (recorded["pcode"], recorded["ncode"]) != (tables["pcode"], tables["ncode"]):
            raise IbisError(f"{corner}: the tables were taken at codes {tables['pcode']}, {tables['ncode']}, "
                            f"the parameter file records {recorded['pcode']}, {recorded['ncode']}")
        codes[label] = recorded
    return codes


# top level

def corner_folder(corner):
    return BUILD / corner / "spec" / BENCH / corner


def write_config():
    BUILD.mkdir(parents=True, exist_ok=True)
    cells = ", ".join(f'"{cell}"' for cell in MODEL_CELLS)
    CONFIG.write_text(f"""# generated by ibis/make_ibis.py: the sign-off configuration plus the IBIS sweep bench
include = "signoff/dobbit.toml"
name = "ibis_tables"

[[bench]]
name = "{BENCH}"
command = "{COMMAND} --corner-run"
cell = [{cells}]
minutes = 30
""")


def generate(corners):
    write_config()
    data = []
    for label, corner in CORNERS:
        if corner not in corners:
            continue
        out = BUILD / corner
        log = BUILD / f"{corner}.log"
        with open(log, "w") as stream:
            done = subprocess.run(["signoff", "sim", str(CONFIG.relative_to(ROOT)), BENCH, "--corner", corner,
                                   "--out", str(out.relative_to(ROOT)), "-j", "1"],
                                  cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)
        if done.returncode != 0:
            raise IbisError(f"signoff sim {BENCH} at {corner} failed, see {log}")
        print(f"{corner}: {log}")
    for label, corner in CORNERS:
        path = corner_folder(corner) / "tables.json"
        if not path.is_file():
            raise IbisError(f"{path} is missing")
        data.append(json.loads(path.read_text()))
    codes = column_codes(data)
    IBS.write_text(ibis_text(data, "make ibis (python3 ibis/make_ibis.py)"))
    print(f"wrote {IBS}")
    for label, corner in CORNERS:
        target = AMI / ami_params_name(label)
        target.write_text((corner_folder(corner) / AMI_PARAMS).read_text())
        print(f"wrote {target}: " + ", ".join(f"{name} {value}" for name, value in codes[label].items()))
    AMI_FILE.write_text(ami_text(codes))
    print(f"wrote {AMI_FILE}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner-run", action="store_true", help="one corner, as the signoff bench runs it")
    parser.add_argument("--jobs", type=int, default=3, help="ngspice runs at once in a corner run")
    parser.add_argument("--only", action="append", choices=[corner for _, corner in CORNERS],
                        help="run this corner again and take the others from build/ibis")
    parser.add_argument("--write-only", action="store_true",
                        help="write the IBIS file from the corner runs already in build/ibis")
    args = parser.parse_args()
    if args.corner_run:
        corner_run(max(1, args.jobs))
    elif args.write_only:
        generate(set())
    else:
        generate(set(args.only) if args.only else {corner for _, corner in CORNERS})


if __name__ == "__main__":
    try:
        main()
    except (IbisError, MeasureError, CaseError, dqpin.PinError) as problem:
        print(f"make_ibis: {problem}", file=sys.stderr)
        sys.exit(1)
