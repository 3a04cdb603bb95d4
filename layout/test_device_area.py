"""Checks of the device-area estimate."""
import pytest

from device_area import AreaError, device_area, estimate, instance_counts, lef_area

CELL = """* two devices
.subckt one a b vdd vss
Xn a b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58  ; 2.16 um2
Xr a b vss sky130_fd_pr__res_high_po w=2 l=10  ; 20 um2
Cw a vss 5f  ; wire load, no area
.ends one
"""


def test_transistor_and_passive_areas():
    transistors, passives = device_area(CELL)
    assert transistors == pytest.approx(2.16)
    assert passives == pytest.approx(20.0)


@pytest.mark.parametrize("bad, message", [
    (CELL.replace("as=0.58 ", ""), "no as or ad"),
    (CELL.replace("l=10", "l=ten"), "cannot read parameter"),
    (CELL.replace("sky130_fd_pr__res_high_po", "nokit_res"), "no kit device"),
    (".subckt none a\n.ends none\n", "no devices"),
    (CELL.replace("  ; 2.16 um2", "\n+ m=2"), "continuation"),
])
def test_unreadable_cell_fails(bad, message):
    with pytest.raises(AreaError, match=message):
        device_area(bad)


def test_instances_multiply_through_levels():
    top = ".subckt top a\nxs1 a half\nxs2 a\n+ half\nxl a leaf\n.ends top\n"
    half = ".subckt half a\nxa a leaf\nxb a leaf\nxc a leaf\n.ends half\n"
    assert instance_counts([("top", top), ("half", half)], "top", {"leaf"}) == {"leaf": 7}


def test_unknown_or_looping_hierarchy_fails():
    with pytest.raises(AreaError, match="neither"):
        instance_counts([("top", ".subckt top a\nxs a other\n.ends\n")], "top", {"leaf"})
    with pytest.raises(AreaError, match="contains itself"):
        instance_counts([("top", ".subckt top a\nxs a top\n.ends\n")], "top", {"leaf"})
    with pytest.raises(AreaError, match="no subcircuit"):
        instance_counts([("top", ".subckt top a\n.ends\n")], "lane", {"leaf"})


def test_lef_size():
    assert lef_area("MACRO x\n  SIZE 20.000 BY 19.360 ;\nEND x\n") == pytest.approx(387.2)
    with pytest.raises(AreaError, match="no SIZE"):
        lef_area("MACRO x\nEND x\n")


def test_ratio_range_does_not_depend_on_order():
    cells = {"dense": (10.0, 0.0), "sparse": (10.0, 0.0), "other": (4.0, 6.0)}
    for drawn in ({"dense": 20.0, "sparse": 100.0}, {"sparse": 100.0, "dense": 20.0}):
        ratios, rows = estimate(cells, drawn)
        other = next(row for row in rows if row[0] == "other")
        assert other[2:4] == pytest.approx((20.0, 4 * 10.0 + 6 * 2.0))
        assert other[4] == "estimate"
    with pytest.raises(AreaError, match="no drawn cell"):
        estimate(cells, {})
