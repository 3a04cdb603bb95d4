"""The DQ pin on transistors, as the lane connects it, for the IBIS sweeps and the IBIS bench."""

import pathlib
import re

ROOT = pathlib.Path(__file__).resolve().parent.parent
CHANNEL = ROOT / "chan" / "channel.spice"

# cells that the pin decks instantiate
CELLS = ("drv_leg", "padmon", "rxstrobe", "bias")

# the serialiser's din edge, as the block measurements and the lane bench drive it
DATA_EDGE = 80e-12

SPICE_INIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
"""


class PinError(Exception):
    pass


def channel_pad_farads(which="near"):
    """The pad and ESD capacitance that the channel deck puts at one end of dqchan."""
    text = CHANNEL.read_text()
    body = re.search(r"^\.subckt\s+dqchan\b(.*?)^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not body:
        raise PinError(f"{CHANNEL} has no dqchan subcircuit")
    found = re.findall(rf"^Cpad_{which}\s+\S+\s+\S+\s+(\S+)", body.group(1), re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise PinError(f"{CHANNEL}: dqchan has no single Cpad_{which}")
    return spice_number(found[0])


def spice_number(text):
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    match = re.fullmatch(r"([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-zA-Z]*", text.strip().lower())
    if not match:
        raise PinError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * scale.get(match.group(2) or "", 1.0)


def code_lines(prefix, value, rail):
    if not 0 <= value < 64:
        raise PinError(f"code {value} is outside 0 to 63")
    return [f"r{prefix}{k} {prefix}{k} {rail if (value >> k) & 1 else 0} 1k" for k in range(6)]


def pin_lines(pcode, ncode):
    """Everything on the pad, driven on dinx, oe and term. The legs run from vddq and vssq and the
    rest from vdda, so that the pad current can be split between the rails."""
    legs = "pc0 pc1 pc2 pc3 pc4 pc5 nc0 nc1 nc2 nc3 nc4 nc5 pad vddq vssq drv_leg"
    lines = ["* calibrated codes"]
    lines += code_lines("pc", pcode, "vddq")
    lines += code_lines("nc", ncode, "vddq")
    lines += [
        "",
        "* copy of the serialiser output stage, so din has its lane edge rate into 12 legs",
        "xbufn dinb dinx 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58",
        "xbufp dinb dinx vdda vdda sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 as=1.305 ad=1.305 ps=9.58 pd=9.58",
        "xdrvn din dinb 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58",
        "xdrvp din dinb vdda vdda sky130_fd_pr__pfet_01v8 w=18 l=0.15 as=5.22 ad=5.22 ps=36.58 pd=36.58",
        "cw_din din 0 25f  ; estimated wire load, din spans 12 legs",
        "",
        "* main legs, 0 and 1 also terminate",
        f"xmain0 din oe term {legs}",
        f"xmain1 din oe term {legs}",
        f"xmain2 din oe 0 {legs}",
        f"xmain3 din oe 0 {legs}",
        "",
        "* boost legs, off",
    ]
    for pair in range(4):
        for side in "ab":
            lines.append(f"xboost{pair}{side} din 0 0 {legs}")
    lines += [
        "",
        "* pad monitor, data amplifier and bias, as in the lane",
        "iiref vbench iref 50u",
        "riref vbench iref 1meg",
        "xbias iref ibias_mon ibias_rx ibias_dq vdda 0 bias",
        "rvref_top vbench vref 2k",
        "rvref_bot vref 0 2k",
        "xpadmon pad vref ibias_mon mon vdda 0 padmon",
        "cw_mon mon 0 2f  ; estimated wire load, as in the transmit slice",
        "rvrx_top vbench vref_rx 10k",
        "rvrx_bot vref_rx 0 10k",
        "xrxd pad vref_rx ibias_dq vdda dq_o vdda 0 rxstrobe",
        "cw_dq pad 0 15f  ; estimated wire load, pad to the data amplifier, as in the receive slice",
        "cw_dq_o dq_o 0 2f  ; estimated wire load",
    ]
    return lines


def supply_lines(vdd):
    return [
        "* supplies",
        f"vddq vddq 0 {vdd}",
        "vssq vssq 0 0",
        f"vdda vdda 0 {vdd}",
        f"vbench vbench 0 {vdd}",
    ]


def level_source(name, vdd, high):
    return f"v{name} {name} 0 {vdd if high else 0}"
