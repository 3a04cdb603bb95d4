"""dobbit_model and dobbit_byte_model on a read channel that carries no signal."""

import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[2]
BUILD = ROOT / "build" / "model"
TT = ROOT / "tests" / "cases" / "params_tt_25c_1v80.txt"

TRAINED_FIGURES = [
    "driver_pullup_ohm", "driver_pulldown_ohm", "boost_width_ui", "write_latency_wclk", "read_latency_wclk",
    "latency_wclk", "long_incomplete_bursts", "long_write_errors", "long_read_errors", "long_errors",
    "long_bits", "ber_write_log10", "ber_read_log10", "ber_log10", "model_write_eye_mv", "model_write_eye_ui",
    "model_write_eye_errors", "gate_open_ps", "gate_close_ps", "slicer_races", "bus_collisions",
    "bits_per_cpu_s"]


def silent_read_channel(tmp_path):
    """The tt parameter file with every sample of the read step response at 0: no strobe ever
    reaches the controller, so the read gate step cannot find a preamble."""
    lines = []
    for line in TT.read_text().splitlines():
        name = line.split("=", 1)[0].strip()
        if name == "read_step_near":
            samples = len(line.split("=", 1)[1].split())
            assert samples >= 16
            line = "read_step_near = " + " ".join(["0"] * samples)
        lines.append(line)
    assert any(line.startswith("read_step_near = 0 0") for line in lines)
    path = tmp_path / "params.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def run(program, *args):
    binary = BUILD / program
    assert binary.exists(), f"{binary} is missing: run 'make -C model' first"
    return subprocess.run([str(binary), *map(str, args)], capture_output=True, text=True, timeout=300)


def numbers_printed(text):
    return {m.group(1) for m in re.finditer(r"^(\w+)\s*=\s*\S", text, re.M)}


def test_model_prints_no_figure_of_an_untrained_link(tmp_path):
    out = tmp_path / "run"
    out.mkdir()
    # an earlier run's codes must not survive a failed one
    (out / "trained.txt").write_text("pcode = 31\n")
    done = run("dobbit_model", "--params", silent_read_channel(tmp_path), "--out", out, "--bits", 2000)
    assert done.returncode == 3, done.stdout + done.stderr
    assert "training_ok = 0" in done.stdout
    assert "training failed: step 3 (read gate)" in done.stdout
    printed = numbers_printed(done.stdout)
    for name in TRAINED_FIGURES:
        assert f"not measured: {name} (" in done.stdout, name
        assert name not in printed, name
    assert not (out / "trained.txt").exists()
    saved = (out / "model_figures.txt").read_text()
    assert not set(TRAINED_FIGURES) & numbers_printed(saved)
    assert "# not measured: latency_wclk" in saved


def test_model_trains_on_the_same_file_with_its_read_channel(tmp_path):
    # the same run on the unchanged file trains, so the silent channel is what fails above
    done = run("dobbit_model", "--params", TT, "--out", tmp_path, "--bits", 256, "--phases", 1)
    assert done.returncode == 0, done.stdout + done.stderr
    printed = numbers_printed(done.stdout)
    assert set(TRAINED_FIGURES) <= printed
    assert "not measured" not in done.stdout
    assert (tmp_path / "trained.txt").exists()


def test_byte_model_prints_no_figure_of_an_untrained_byte(tmp_path):
    done = run("dobbit_byte_model", "--params", silent_read_channel(tmp_path), "--out", tmp_path / "byte",
               "--bits-per-bit", 256)
    assert done.returncode == 3, done.stdout + done.stderr
    assert "training failed at step 3 (read gate)" in done.stdout
    printed = numbers_printed(done.stdout)
    assert printed & {"byte_errors", "byte_worst_write_mv", "byte_dq0_errors", "byte_ber_log10_worst_bit"} == set()
    for name in ("byte_errors", "byte_worst_read_mv", "byte_dq0_errors", "byte_dq7_worst_write_mv"):
        assert f"not measured: {name} (" in done.stdout, name
