"""Checks of the port load generator on small made-up netlists and printouts."""

import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import port_loads as pl  # noqa: E402

TOP = """\
module top (
  input  logic       clk,
  output logic [2:0] code,
  output logic       en,
  output logic [7:0] rdata
);
"""

NETLIST = """\
* made-up lane
.subckt lane code0 code1 code2 en vdd vss
xa code0 code1 en out vdd vss half
xb code1 code2 vss out2 vdd
+ vss half
Cw_en en vss 12f  ; estimated wire load
.ends lane
.subckt half p q e o vdd vss
xleg p e o vdd vss leg
xleg2 q e o vdd vss leg
Cw_p p vss 0.5p
.ends half
"""
LEAVES = {"leg": ["x", "oe", "pad", "vdd", "vss"]}


def circuits():
    return pl.subckts(NETLIST)


def test_output_bits_in_order():
    assert pl.logic_outputs(TOP) == [("code", 0), ("code", 1), ("code", 2), ("en", None),
                                     *[("rdata", i) for i in range(8)]]
    with pytest.raises(pl.LoadError):
        pl.logic_outputs("module top (input logic a);")


def test_trace_through_two_levels():
    pins, wire = pl.trace(circuits(), LEAVES, "lane", "code1")
    assert pins == [("leg", "x"), ("leg", "x")]
    assert wire == pytest.approx(500.0)
    pins, wire = pl.trace(circuits(), LEAVES, "lane", "en")
    assert pins == [("leg", "oe"), ("leg", "oe")]
    assert wire == pytest.approx(12.0)


def test_fan_out_leaves_the_controller_and_fails_on_a_stray_port():
    fan = pl.fan_out(pl.logic_outputs(TOP), circuits(), LEAVES, tops=("lane",))
    assert ("rdata", 0) not in fan
    assert fan[("code", 0)] == ([("leg", "x")], 500.0)
    assert fan[("code", 2)] == ([("leg", "x")], 0.0)
    stray = TOP.replace("output logic       en,", "output logic       en,\n  output logic       stray,")
    with pytest.raises(pl.LoadError, match="stray"):
        pl.fan_out(pl.logic_outputs(stray), circuits(), LEAVES, tops=("lane",))


def test_unknown_cell_fails():
    with pytest.raises(pl.LoadError, match="unknown"):
        pl.trace(circuits(), {}, "lane", "en")


def test_load_known_answer():
    fan = {("en", None): ([("leg", "oe"), ("leg", "oe")], 12.0), ("code", 1): ([("leg", "x")] * 2, 500.0)}
    cin = {("leg", "oe"): 3.0, ("leg", "x"): 7.5}
    load = pl.loads(fan, cin)
    assert load[("en", None)] == pytest.approx(12 + 2 * 3.0 + pl.ROUTE_FF + 2 * pl.BRANCH_FF)
    assert load[("code", 1)] == pytest.approx(500 + 2 * 7.5 + pl.ROUTE_FF + 2 * pl.BRANCH_FF)
    with pytest.raises(pl.LoadError, match="leg.x"):
        pl.loads(fan, {("leg", "oe"): 3.0})


def charge_log(values):
    return "\n".join(f"{name}             =  {value:.6e} from=  1e-09 to=  2e-09" for name, value in values.items())


def all_charges(cap_ff=2.0, vdd=1.8):
    values = {}
    for cell, plan in pl.FIXTURES.items():
        for pin in plan["measure"]:
            for level in pl.LEVELS:
                values[f"q_{cell}_{level}_{pin}_r"] = -cap_ff * 1e-15 * vdd
                values[f"q_{cell}_{level}_{pin}_f"] = cap_ff * 1e-15 * vdd
    return values


@pytest.mark.parametrize("order", [("low", "high"), ("high", "low")])
def test_input_caps_take_the_larger_fixture(order):
    values = all_charges()
    larger, smaller = order
    values[f"q_ser2_{larger}_da_f"] = 5e-15 * 1.8
    values[f"q_ser2_{smaller}_da_r"] = -3e-15 * 1.8
    caps = pl.input_caps(pl.charges(charge_log(values)), 1.8)
    assert caps[("ser2", "da")] == pytest.approx(5.0)
    assert caps[("drv_leg", "p3")] == pytest.approx(2.0)


def test_charge_of_the_wrong_sign_or_missing_fails():
    values = all_charges()
    values["q_drv_leg_low_oe_r"] *= -1
    with pytest.raises(pl.LoadError, match="wrong sign"):
        pl.input_caps(pl.charges(charge_log(values)), 1.8)
    values = all_charges()
    del values["q_slicer_high_clk_f"]
    with pytest.raises(pl.LoadError, match="q_slicer_high_clk_f"):
        pl.input_caps(pl.charges(charge_log(values)), 1.8)
    with pytest.raises(pl.LoadError, match="not a number"):
        pl.charges("q_ser2_low_da_r = nan-ish")


def printout(scale=1.0):
    return "\n".join(f"cin_{cell}__{pin}_ff = {scale * (k + 1):.4g}"
                     for k, (cell, pin) in enumerate((c, p) for c, plan in pl.FIXTURES.items()
                                                     for p in plan["measure"]))


def test_printouts_read_and_worst_taken():
    caps = pl.worst_caps([printout(1.0), printout(2.0), printout(1.5)])
    assert caps[("ser2", "da")] == pytest.approx(2.0)
    assert caps[("drv_leg", "oe")] == pytest.approx(6.0)


@pytest.mark.parametrize("fault", ["garbled", "missing", "empty"])
def test_bad_printout_fails(fault):
    text = printout()
    if fault == "garbled":
        text = text.replace("cin_ser2__db_ff = 2", "cin_ser2__db_ff = 2.x")
    elif fault == "missing":
        text = "\n".join(line for line in text.splitlines() if "relring" not in line)
    else:
        text = ""
    with pytest.raises(pl.LoadError):
        pl.worst_caps([text])


def test_sdc_in_picofarads_with_its_origin_first():
    text = pl.sdc_text([("code", 0), ("en", None), ("rdata", 0)], {("code", 0): 45.25, ("en", None): 8.0},
                       "from three runs")
    lines = text.splitlines()
    assert lines[0].startswith("# Generated by benches/port_loads.py from three runs")
    assert "set_load 0.0453 [get_ports {code[0]}]" in lines
    assert "set_load 0.0080 [get_ports {en}]" in lines
    assert not any("rdata" in line for line in lines)


def test_fixture_pulses_every_measured_pin(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join((ROOT / "cells" / f"{cell}.spice").read_text() for cell in pl.FIXTURES))
    deck = pl.fixture("header.spice", netlist, pl.FIXTURES)
    for cell, plan in pl.FIXTURES.items():
        for pin in plan["measure"]:
            for level in pl.LEVELS:
                assert f"meas tran q_{cell}_{level}_{pin}_r integ i(V{cell}_{level}_{pin})" in deck
                assert f"meas tran q_{cell}_{level}_{pin}_f integ" in deck
    assert "Vser2_high_clk200 ser2_high_clk200 0 {vdd}" in deck
    assert "Vser2_low_clk200 ser2_low_clk200 0 0" in deck


def test_every_lane_output_has_a_load():
    outputs = pl.logic_outputs(pl.LOGIC.read_text())
    circuits = {}
    for path in pl.NETLISTS:
        circuits |= pl.subckts(path.read_text())
    leaves = {}
    for path in sorted(pl.CELLS.glob("*.spice")):
        leaves |= {name: ports for name, (ports, _) in pl.subckts(path.read_text()).items()}
    fan = pl.fan_out(outputs, circuits, leaves)
    assert len(fan[("p", 0)][0]) == 14
    assert len(fan[("oe", None)][0]) == 4
    written = re.findall(r"\[get_ports \{(\S+)\}\]", (ROOT / "flow" / "port_loads.sdc").read_text())
    assert sorted(written) == sorted(pl.port_name(*bit) for bit in fan)


def test_charge_of_known_capacitors_in_ngspice(tmp_path):
    (tmp_path / "header.spice").write_text(".param vdd=1.8\n")
    (tmp_path / "cells.spice").write_text(".subckt probe a b vdd vss\nC1 a vss 10f\nC2 a b 5f\n.ends probe\n")
    plan = {"probe": {"measure": ["a"], "follow": ["b"]}}
    (tmp_path / "deck.sp").write_text(pl.fixture(tmp_path / "header.spice", tmp_path / "cells.spice", plan))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    caps = pl.input_caps(pl.charges(done.stdout), 1.8, plan)
    assert caps[("probe", "a")] == pytest.approx(15.0, rel=0.01)
