"""Checks of the mismatch spread summary."""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "zcal"))
import spread  # noqa: E402
from spread import SpreadError  # noqa: E402


def log(pullup, pulldown=50.0, pcode=31, ncode=28):
    return (f"pullup_ohm = {pullup}\npulldown_ohm = {pulldown}\npcode = {pcode}\nncode = {ncode}\n"
            "lsb_pullup_ohm = 0.7\nlsb_pulldown_ohm = 0.7\nzq_offset_mv = 12.0\nzq_common_mv = -1.0\n"
            "mid_offset_mv = 12.2\nmid_common_mv = -2.0\nzcal: tt_25c_1v80 at 25 C, rzq 200 ohm, child CPU 90.0 s\n")


def write(folder, texts):
    folder.mkdir()
    for index, text in enumerate(texts, 1):
        (folder / f"sample_{index}.log").write_text(text)
    return folder


def row(lines, figure):
    return [line for line in lines if f"| {figure} |" in line][0].split("|")[4:8]


@pytest.mark.parametrize("order", [(49.0, 51.0, 50.0), (51.0, 49.0, 50.0)])
def test_spread_known_answer_in_both_orders(tmp_path, order):
    folder = write(tmp_path / "tt", [log(value) for value in order])
    corners = {"tt": [spread.read_sample((folder / f"sample_{k}.log").read_text(), "s") for k in (1, 2, 3)]}
    lines, outside = spread.table(corners)
    low, high, mean, sigma = (float(x) for x in row(lines, "pullup_ohm"))
    assert (low, high, mean, sigma) == pytest.approx((49.0, 51.0, 50.0, 1.0))
    assert outside == 0


def test_runs_outside_the_limits_are_counted(tmp_path, capsys):
    folder = write(tmp_path / "tt", [log(44.9), log(50.0, pulldown=55.2), log(50.0)])
    assert spread.main(["3", str(folder)]) == 1
    assert "runs outside 45 to 55 ohm: 2" in capsys.readouterr().out


def test_missing_sample_fails(tmp_path):
    folder = write(tmp_path / "tt", [log(50.0), log(50.0)])
    with pytest.raises(SpreadError, match="2 sample logs, not 3"):
        spread.main(["3", str(folder)])


def test_failed_or_garbled_sample_fails():
    with pytest.raises(SpreadError, match="no pullup_ohm"):
        spread.read_sample("zcal: ngspice failed in pullup_trip\n", "s")
    with pytest.raises(SpreadError, match="garbled"):
        spread.read_sample(log(50.0).replace("pcode = 31", "pcode = 3l"), "s")
    with pytest.raises(SpreadError, match="twice"):
        spread.read_sample(log(50.0) + "pcode = 30\n", "s")
    with pytest.raises(SpreadError, match="not finite"):
        spread.read_sample(log(50.0).replace("ncode = 28", "ncode = nan"), "s")
