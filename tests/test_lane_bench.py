"""Checks of the lane bench's stimulus and compare positions."""

import os
import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "lane"))
import run_lane  # noqa: E402

UI = run_lane.UI

# a typical corner's timing: tx latency, channel delay, and the trained gate's edges
TIMING = (5.56e-9, 0.93e-9, -445e-12, 40180e-12)


def test_timeline_order():
    t = run_lane.timeline(*TIMING)
    before = [("oe_on", "write0_near"), ("write0_near", "write0_far"), ("write0_far", "write_end_far"),
              ("write0_near", "oe_off"), ("oe_off", "term_on"), ("write_end_far", "preamble_dram"),
              ("preamble_dram", "read0_dram"), ("read0_dram", "read0_ctl"), ("gate_open", "read0_ctl"),
              ("read0_ctl", "gate_close"), ("read_end_dram", "term_off"), ("gate_close", "rxen_close"),
              ("term_off", "stop"), ("rxen_close", "stop")]
    for first, second in before:
        assert t[first] < t[second], (first, second)
    # the write burst has left the near pad before oe drops
    assert t["oe_off"] >= t["write0_near"] + 64 * UI


def test_turnaround_and_gate_window():
    t = run_lane.timeline(*TIMING)
    assert t["read0_dram"] - t["write_end_far"] == pytest.approx(8 * UI)
    # gate opens inside the 2 UI preamble and closes inside the 1 UI postamble, at the pad
    preamble = (t["preamble_dram"] + TIMING[1], t["read0_ctl"])
    assert preamble[0] < t["gate_open"] < preamble[1]
    postamble = (t["read0_ctl"] + 64 * UI, t["read0_ctl"] + 65 * UI)
    assert postamble[0] < t["gate_close"] < postamble[1]
    # rxdiv stays enabled two clk200 periods after the gate closes
    assert t["rxen_close"] - t["gate_close"] == pytest.approx(10e-9)


def test_read_positions_hold_every_bit_once():
    t = run_lane.timeline(*TIMING)
    read_bits = "01" * 32
    specs = run_lane.read_specs(t, read_bits)
    assert len(specs) == 64
    names = [s.split("@")[0] for s in specs]
    assert sorted(set(names)) == ["fq0", "fq1", "fq2", "fq3", "rq0", "rq1", "rq2", "rq3"]
    # the rise deserialiser holds the even bits, the fall one the odd bits
    assert all(s.endswith("=0") for s in specs if s.startswith("rq"))
    assert all(s.endswith("=1") for s in specs if s.startswith("fq"))
    # first and last loads sit 4 UI after the falling strobe edge of bits 7 and 63
    times = sorted({float(s.split("@")[1].split("=")[0]) for s in specs})
    assert times[0] == pytest.approx(t["read0_ctl"] + 11 * UI, rel=1e-9)
    assert times[-1] == pytest.approx(t["read0_ctl"] + 67 * UI, rel=1e-9)
    assert len(times) == 8


def test_read_bit_mapping_order():
    t = run_lane.timeline(*TIMING)
    read_bits = "".join("1" if k == 57 else "0" for k in range(64))
    specs = run_lane.read_specs(t, read_bits)
    ones = [s for s in specs if s.endswith("=1")]
    # bit 57 is the first odd bit of the last load, so it lands in fq0
    assert len(ones) == 1 and ones[0].startswith("fq0@")


def test_steps_control_line():
    text = run_lane.steps([(0, 0), (1e-9, 1.8), (2e-9, 0)], 80e-12)
    values = [float(x) for x in text.split()]
    pairs = list(zip(values[0::2], values[1::2]))
    assert pairs[0] == (0, 0)
    assert pairs[1] == pytest.approx((1e-9, 0))
    assert pairs[2] == pytest.approx((1.08e-9, 1.8))
    assert pairs[-1] == pytest.approx((2.08e-9, 0))


def test_without_signoff_environment_it_fails():
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "lane" / "run_lane.py")], env=env,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "not set" in done.stderr


def signoff_env(tmp_path):
    return dict(os.environ, SIGNOFF_CORNER="tt_25c_1v80", SIGNOFF_VDD="1.8", SIGNOFF_RZQ_OHM="200",
                SIGNOFF_HEADER=str(tmp_path / "h.spice"), SIGNOFF_NETLIST=str(tmp_path / "n.spice"),
                SIGNOFF_DIR=str(tmp_path))


def test_measure_only_without_earlier_run_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "lane" / "run_lane.py"), "--measure-only"],
                          env=signoff_env(tmp_path), capture_output=True, text=True)
    assert done.returncode != 0
    assert "params.txt is missing" in done.stderr


def test_read_values(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("# codes\npcode = 31\ndly_codes = 0 16 32  # coarse\n")
    assert run_lane.read_values(good) == {"pcode": "31", "dly_codes": "0 16 32"}
    for text in ("pcode 31\n", "pcode = 31\npcode = 32\n", "pcode =\n", "= 3\n"):
        bad = tmp_path / "bad.txt"
        bad.write_text(text)
        with pytest.raises(run_lane.LaneError):
            run_lane.read_values(bad)
    with pytest.raises(run_lane.LaneError):
        run_lane.read_values(tmp_path / "absent.txt")
    with pytest.raises(run_lane.LaneError):
        run_lane.number({"pcode": "3x"}, "pcode", "trained.txt")
    with pytest.raises(run_lane.LaneError):
        run_lane.number({}, "pcode", "trained.txt")


def test_sampling_offset():
    params = {"dly_codes": "0 16 32", "dly_delay_ps": "450 650 850", "rx_data_delay_ps": "460"}
    # code 24 lies half way between 650 and 850 ps, 290 ps after the data path
    assert run_lane.sampling_offset(params, 24) == pytest.approx(290e-12)
    assert run_lane.sampling_offset(params, 0) == pytest.approx(-10e-12)
    # a line that steps back is read as measured
    params["dly_delay_ps"] = "450 660 650"
    assert run_lane.sampling_offset(params, 24) == pytest.approx(195e-12)
    with pytest.raises(run_lane.LaneError):
        run_lane.sampling_offset(params, 33)
    with pytest.raises(run_lane.LaneError):
        run_lane.sampling_offset({"dly_codes": "0 16", "dly_delay_ps": "450", "rx_data_delay_ps": "0"}, 8)
    with pytest.raises(run_lane.LaneError):
        run_lane.sampling_offset({"rx_data_delay_ps": "0"}, 8)


def test_channel_phase_delay(tmp_path):
    # the padded channel's phase delay at 800 MHz, 0.93 ns when the deck was fitted
    assert run_lane.channel_delay(tmp_path) == pytest.approx(0.93e-9, abs=5e-12)


STAND_IN_BLOCKS = """import pathlib, sys
lines = []
for line in pathlib.Path({source!r}).read_text().splitlines():
    if line.startswith("read_step_near"):
        line = "read_step_near = " + " ".join(["0"] * len(line.split("=", 1)[1].split()))
    lines.append(line)
pathlib.Path(sys.argv[2], "params.txt").write_text("\\n".join(lines) + "\\n")
"""


def no_transistor_deck(monkeypatch):
    def refuse(*args, **kwargs):
        raise AssertionError("a deck was simulated after the model failed")
    monkeypatch.setattr(run_lane, "simulate", refuse)
    monkeypatch.setattr(run_lane, "channel_delay", refuse)


@pytest.mark.parametrize("model_only", [False, True])
def test_untrained_model_stops_the_bench(tmp_path, monkeypatch, capsys, model_only):
    # block measurements stand in with the tt file whose read channel carries no signal, then
    # the real link model runs on it
    blocks = tmp_path / "blocks.py"
    blocks.write_text(STAND_IN_BLOCKS.format(source=str(ROOT / "tests" / "cases" / "params_tt_25c_1v80.txt")))
    monkeypatch.setattr(run_lane, "MEASURE_BLOCKS", blocks)
    assert run_lane.MODEL.exists(), f"{run_lane.MODEL} is missing: run 'make -C model' first"
    no_transistor_deck(monkeypatch)
    for name, value in signoff_env(tmp_path).items():
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(sys, "argv", ["run_lane.py"] + (["--model-only"] if model_only else []))

    with pytest.raises(run_lane.NotTrained) as stopped:
        run_lane.main()
    assert "did not train (training failed: step 3 (read gate)" in str(stopped.value)
    out = capsys.readouterr().out
    assert "not measured: latency_wclk" in out
    assert not re.search(r"^\w+ = ", out, re.M)
    assert not (tmp_path / "lane.sp").exists()
    assert not (tmp_path / "trained.txt").exists()

    # as a bench it ends with status 0 and every figure unmeasured, so its rows fail as missing
    assert run_lane.run() == 0
    out = capsys.readouterr().out
    assert "lane: the link model did not train" in out
    assert ("not measured: write_eye_mv" in out) != model_only
    assert not re.search(r"^\w+ = ", out, re.M)
    assert not (tmp_path / "lane.sp").exists()


def test_failed_simulation_ends_the_bench_with_status_1(monkeypatch):
    def broken():
        raise run_lane.LaneError("ngspice failed")
    monkeypatch.setattr(run_lane, "main", broken)
    assert run_lane.run() == 1


def test_earlier_failed_model_run_stops_a_measure_only_run(tmp_path, monkeypatch):
    (tmp_path / "params.txt").write_text("vdd = 1.8\n")
    (tmp_path / "model.log").write_text("training_ok = 0\ntraining failed: step 4 (strobe delay) timed out\n")
    # codes left from a run before it must not be taken
    (tmp_path / "trained.txt").write_text("pcode = 31\n")
    no_transistor_deck(monkeypatch)
    for name, value in signoff_env(tmp_path).items():
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(sys, "argv", ["run_lane.py", "--measure-only"])
    with pytest.raises(run_lane.NotTrained, match=r"step 4 \(strobe delay\)"):
        run_lane.main()


def test_check_trained():
    log = pathlib.Path("model.log")
    run_lane.check_trained("training_ok = 1\nlatency_wclk = 3.2\n", 0, log)
    for text, status in (("training_ok = 1\n", 3), ("latency_wclk = 3.2\n", 0), ("training_ok = 0\n", 0),
                         ("training_ok = 1\ntraining failed at arrival phase 2 (x): step 3 (read gate)\n", 3),
                         ("", 0)):
        with pytest.raises(run_lane.LaneError):
            run_lane.check_trained(text, status, log)
