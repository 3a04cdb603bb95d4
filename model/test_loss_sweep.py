import pytest

import loss_sweep
from loss_sweep import SweepError

CORNERS = ("tt_25c_1v80", "ss_125c_1v71", "ff_m40c_1v89")


def point(loss, corner, eye=350.0, trained=True, errors=0):
    return {"loss_db": float(loss), "corner": corner, "trained": trained,
            "write_eye_mv": eye if trained else None, "read_margin_mv": 60.0 if trained else None,
            "long_errors": errors if trained else None, "long_bits": 1000064 if trained else None}


def sweep(eyes):
    """Points from {corner: {loss: eye in mV, or None where training fails}}."""
    return [point(loss, corner, eye if eye is not None else 0.0, trained=eye is not None)
            for corner, row in eyes.items() for loss, eye in row.items()]


def test_the_largest_loss_is_the_last_one_above_the_limit():
    eyes = {corner: {8: 420, 9: 380, 10: 340, 11: 305, 12: 280, 13: 250} for corner in CORNERS}
    found, overall = loss_sweep.largest_passing(sweep(eyes), 300.0)
    assert found == {corner: 11.0 for corner in CORNERS}
    assert overall == 11.0


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_corner_sets_the_margin_in_either_order(order):
    eyes = {"tt_25c_1v80": {8: 400, 9: 350, 10: 310, 11: 290},
            "ss_125c_1v71": {8: 400, 9: 350, 10: 320, 11: 301}}
    points = sweep(eyes)[::order]
    found, overall = loss_sweep.largest_passing(points, 300.0)
    assert found == {"tt_25c_1v80": 10.0, "ss_125c_1v71": 11.0}
    assert overall == 10.0


def test_a_failed_training_or_an_error_ends_the_run_and_later_passes_do_not_count():
    points = sweep({"tt_25c_1v80": {8: 400, 9: None, 10: 380}})
    assert loss_sweep.largest_passing(points, 300.0) == ({"tt_25c_1v80": 8.0}, 8.0)
    points = [point(8, "tt_25c_1v80"), point(9, "tt_25c_1v80", errors=3), point(10, "tt_25c_1v80")]
    assert loss_sweep.largest_passing(points, 300.0) == ({"tt_25c_1v80": 8.0}, 8.0)


def test_no_passing_loss_gives_none():
    found, overall = loss_sweep.largest_passing(sweep({"tt_25c_1v80": {8: 250, 9: 240},
                                                       "ss_125c_1v71": {8: 320, 9: 310}}), 300.0)
    assert found == {"tt_25c_1v80": None, "ss_125c_1v71": 9.0}
    assert overall is None


def test_a_hole_or_a_repeat_in_the_sweep_fails():
    points = sweep({"tt_25c_1v80": {8: 400, 9: 350}, "ss_125c_1v71": {8: 400}})
    with pytest.raises(SweepError, match="lacks"):
        loss_sweep.largest_passing(points, 300.0)
    with pytest.raises(SweepError, match="twice"):
        loss_sweep.largest_passing([point(8, "tt_25c_1v80"), point(8, "tt_25c_1v80")], 300.0)
    with pytest.raises(SweepError):
        loss_sweep.largest_passing([], 300.0)


def model_folder(tmp_path, log, scan=None):
    tmp_path.mkdir(parents=True, exist_ok=True)
    (tmp_path / "model.log").write_text(log)
    if scan is not None:
        (tmp_path / "margin_scan.csv").write_text(scan)
    return tmp_path


LOG = "training_ok = 1\nlong_errors = 0\nlong_bits = 1000064\nmodel_write_eye_mv = 263.2\n"
SCAN = ("offset_ps,write_worst_margin_mv,write_ber_log10,read_worst_margin_mv,read_ber_log10\n"
        "-12.5,30.0,-6.0,66.0,-40.0\n0,37.5,-6.7,69.4,-41.9\n12.5,35.0,-6.5,64.0,-39.0\n")


def test_a_point_reads_the_eye_and_the_read_margin_at_offset_zero(tmp_path):
    got = loss_sweep.sweep_point(model_folder(tmp_path, LOG, SCAN), 12, "tt_25c_1v80")
    assert got["trained"] and got["write_eye_mv"] == 263.2 and got["read_margin_mv"] == 69.4
    assert got["long_errors"] == 0 and got["long_bits"] == 1000064 and got["loss_db"] == 12.0


def test_an_untrained_point_has_no_figures(tmp_path):
    got = loss_sweep.sweep_point(model_folder(tmp_path, "training_ok = 0\ntraining failed: step 3\n"), 14, "tt")
    assert not got["trained"] and got["write_eye_mv"] is None and got["read_margin_mv"] is None


@pytest.mark.parametrize("log, scan", [
    ("", SCAN),
    ("training_ok = maybe\n", SCAN),
    (LOG.replace("model_write_eye_mv = 263.2\n", ""), SCAN),
    (LOG.replace("263.2", "nan"), SCAN),
    (LOG, None),
    (LOG, SCAN.replace("\n0,", "\n1,")),
    (LOG, SCAN + "0,1,1,1,1\n"),
    (LOG, SCAN.replace("69.4", "x")),
])
def test_missing_or_garbled_output_fails(tmp_path, log, scan):
    with pytest.raises((SweepError, loss_sweep.trained_params.CaseError)):
        loss_sweep.sweep_point(model_folder(tmp_path, log, scan), 12, "tt_25c_1v80")


def test_the_table_reads_back(tmp_path):
    points = sweep({"tt_25c_1v80": {8: 400, 9: None}})
    loss_sweep.write_table(points, tmp_path / "t.csv")
    back = loss_sweep.read_table(tmp_path / "t.csv")
    assert sorted(back, key=lambda p: p["loss_db"]) == sorted(
        [dict(p, long_errors=None if p["long_errors"] is None else float(p["long_errors"]),
              long_bits=None if p["long_bits"] is None else float(p["long_bits"])) for p in points],
        key=lambda p: p["loss_db"])


@pytest.mark.parametrize("text", ["", "loss_db,corner\n8,tt\n",
                                  ",".join(loss_sweep.COLUMNS) + "\n",
                                  ",".join(loss_sweep.COLUMNS) + "\n8,tt,1,,50,0,1000\n",
                                  ",".join(loss_sweep.COLUMNS) + "\n8,tt,2,300,50,0,1000\n"])
def test_a_garbled_table_fails(tmp_path, text):
    (tmp_path / "t.csv").write_text(text)
    with pytest.raises(SweepError):
        loss_sweep.read_table(tmp_path / "t.csv")


def test_the_eye_limit_comes_from_the_locked_row(tmp_path):
    assert loss_sweep.eye_limit_mv() == 300.0
    (tmp_path / "l.toml").write_text('[[spec]]\nname = "write_eye_width"\nmin = 0.6\n')
    with pytest.raises(SweepError):
        loss_sweep.eye_limit_mv(tmp_path / "l.toml")
    (tmp_path / "l.toml").write_text("[[spec]\n")
    with pytest.raises(SweepError):
        loss_sweep.eye_limit_mv(tmp_path / "l.toml")
