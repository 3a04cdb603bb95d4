"""Channel deck checks: loss at 800 MHz and pulse response against its own S21."""

import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

import fit

HERE = pathlib.Path(__file__).resolve().parent
CHANNEL = HERE / "channel.spice"

UI = 625e-12
EDGE = 30e-12
PULSE_START = 100e-12
LOSS_TARGET_DB = 10.0
LOSS_TOLERANCE_DB = 0.3
CURSOR_TOLERANCE = 0.03
POST_CURSORS = 4

# Frequency grid shared by the AC run and the inverse FFT
WINDOW = 32e-9
STEP_FREQUENCY = 1 / WINDOW
AC_POINTS = 640
FFT_STEP = 5e-12


class NgspiceOutputError(RuntimeError):
    pass


def run_ngspice(deck, folder, outputs):
    """Run one deck in batch mode and return its stdout.

    Every file in outputs must be written by this run, so a stale or missing
    result never reaches a check.
    """
    if shutil.which("ngspice") is None:
        raise NgspiceOutputError("ngspice is not in PATH")
    for name in outputs:
        (folder / name).unlink(missing_ok=True)
    path = folder / "deck.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder,
                            capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    if result.returncode != 0:
        raise NgspiceOutputError(f"ngspice exited with {result.returncode}\n{log[-2000:]}")
    for marker in ("error", "fatal", "no such", "unknown subckt"):
        for line in log.lower().splitlines():
            if marker in line and "warning" not in line:
                raise NgspiceOutputError(f"ngspice reported: {line}")
    for name in outputs:
        if not (folder / name).is_file():
            raise NgspiceOutputError(f"ngspice wrote no {name}\n{log[-2000:]}")
    return log


def read_table(path, names, minimum_rows=2):
    """Read a wrdata table (single scale, names in the first line)."""
    text = pathlib.Path(path).read_text()
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise NgspiceOutputError(f"{path} is empty")
    header = [name.lower() for name in lines[0]]
    if header != [name.lower() for name in names]:
        raise NgspiceOutputError(f"{path} has columns {header}, expected {names}")
    rows = lines[1:]
    if len(rows) < minimum_rows:
        raise NgspiceOutputError(f"{path} has {len(rows)} rows")
    if any(len(row) != len(names) for row in rows):
        raise NgspiceOutputError(f"{path} has a ragged row")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise NgspiceOutputError(f"{path} is not numeric: {error}") from error
    if not np.isfinite(table).all():
        raise NgspiceOutputError(f"{path} holds a value that is not finite")
    return {name: table[:, k] for k, name in enumerate(names)}


def read_figure(log, name):
    """One 'name = number' line from the log, exactly once."""
    found = []
    for line in log.splitlines():
        left, sep, right = line.partition("=")
        if sep and left.strip() == name:
            found.append(right.strip())
    if len(found) != 1:
        raise NgspiceOutputError(f"expected one '{name} = ...' line, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError as error:
        raise NgspiceOutputError(f"{name} is not a number: {found[0]}") from error
    if not np.isfinite(value):
        raise NgspiceOutputError(f"{name} is not finite")
    return value


def ac_deck():
    last = AC_POINTS * STEP_FREQUENCY
    return f"""channel S21 between 50 ohm ends
.include {CHANNEL}
vsrc src 0 dc 1 ac 1
rsrc src near 50
xroute near far channel
rload far 0 50
vpad srcpad 0 dc 1 ac 1
rsrcpad srcpad nearpad 50
xpadded nearpad farpad dqchan
rloadpad farpad 0 50
.control
set num_threads=1
op
let gain_dc = v(far) / v(src)
echo "gain_dc = $&gain_dc"
ac lin {AC_POINTS} {STEP_FREQUENCY:.6g} {last:.6g}
let h = v(far) / v(src)
let hpad = v(farpad) / v(srcpad)
let h_re = real(h)
let h_im = imag(h)
let hpad_re = real(hpad)
let hpad_im = imag(hpad)
set wr_singlescale
set wr_vecnames
wrdata ac.txt h_re h_im hpad_re hpad_im
.endc
.end
"""


def tran_deck(stop):
    width = UI - EDGE
    return f"""channel pulse response, one bit from a 50 ohm source
.include {CHANNEL}
vsrc src 0 pulse(0 1 {PULSE_START:.6g} {EDGE:.6g} {EDGE:.6g} {width:.6g} 1)
rsrc src near 50
xroute near far channel
rload far 0 50
.control
set num_threads=1
tran 1p {stop:.6g} 0 2p
let vout = v(far)
set wr_singlescale
set wr_vecnames
wrdata tran.txt vout
.endc
.end
"""


def pulse_spectrum(frequency):
    """Fourier transform of the 1 V source pulse (trapezoid, 50% width of 1 UI)."""
    centre = PULSE_START + EDGE / 2 + UI / 2
    return (UI * np.sinc(frequency * UI) * np.sinc(frequency * EDGE)
            * np.exp(-2j * np.pi * frequency * centre))


def fft_response(gain_dc, frequency, gain):
    """Far-end pulse from the AC transfer by inverse FFT."""
    points = int(round(WINDOW / FFT_STEP))
    grid = np.arange(points // 2 + 1) * STEP_FREQUENCY
    if not np.allclose(frequency, grid[1:len(frequency) + 1], rtol=1e-6):
        raise NgspiceOutputError("AC frequencies are off the FFT grid")
    transfer = np.zeros(grid.size, dtype=complex)
    transfer[0] = gain_dc
    transfer[1:len(frequency) + 1] = gain
    wave = np.fft.irfft(pulse_spectrum(grid) * transfer, n=points) / FFT_STEP
    return np.arange(points) * FFT_STEP, wave


@pytest.fixture(scope="module")
def ac_result(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ac")
    log = run_ngspice(ac_deck(), folder, ["ac.txt"])
    table = read_table(folder / "ac.txt", ["frequency", "h_re", "h_im", "hpad_re", "hpad_im"],
                       minimum_rows=AC_POINTS)
    if len(table["frequency"]) != AC_POINTS:
        raise NgspiceOutputError("AC run has the wrong number of points")
    return {
        "gain_dc": read_figure(log, "gain_dc"),
        "frequency": table["frequency"],
        "channel": table["h_re"] + 1j * table["h_im"],
        "dqchan": table["hpad_re"] + 1j * table["hpad_im"],
    }


def loss_db(result, which, frequency):
    f = result["frequency"]
    gain = result[which]
    magnitude = np.interp(frequency, f, np.abs(2 * gain))
    return -20 * np.log10(magnitude)


def test_loss_at_800mhz(ac_result, capsys):
    loss = loss_db(ac_result, "channel", 800e6)
    with capsys.disabled():
        print()
        for f in (400e6, 800e6, 1.6e9):
            print(f"channel_loss_{f / 1e6:.0f}mhz_db = {loss_db(ac_result, 'channel', f):.3f}")
            print(f"dqchan_loss_{f / 1e6:.0f}mhz_db = {loss_db(ac_result, 'dqchan', f):.3f}")
        resistance = 50 * (1 / ac_result["gain_dc"] - 2)
        print(f"channel_dc_resistance_ohm = {resistance:.3f}")
        omega = 2 * np.pi * ac_result["frequency"]
        delay = -np.gradient(np.unwrap(np.angle(ac_result["channel"])), omega)
        print(f"channel_delay_800mhz_ps = {np.interp(800e6, ac_result['frequency'], delay) * 1e12:.1f}")
    assert abs(loss - LOSS_TARGET_DB) <= LOSS_TOLERANCE_DB


def test_pulse_matches_fft(ac_result, tmp_path, capsys):
    stop = PULSE_START + 3e-9 + POST_CURSORS * UI
    run_ngspice(tran_deck(stop), tmp_path, ["tran.txt"])
    table = read_table(tmp_path / "tran.txt", ["time", "vout"], minimum_rows=500)
    if table["time"][-1] < stop * 0.999:
        raise NgspiceOutputError("transient stopped early")

    time, wave = fft_response(ac_result["gain_dc"], ac_result["frequency"], ac_result["channel"])
    peak_index = int(np.argmax(table["vout"]))
    peak_time = table["time"][peak_index]
    peak = table["vout"][peak_index]
    samples = peak_time + UI * np.arange(-1, POST_CURSORS + 1)
    assert samples[-1] <= table["time"][-1]

    transient = np.interp(samples, table["time"], table["vout"])
    spectral = np.interp(samples, time, wave)
    error = np.abs(transient - spectral) / peak
    with capsys.disabled():
        print()
        print(f"pulse_peak_v = {peak:.4f}")
        print(f"pulse_peak_delay_ps = {(peak_time - PULSE_START - EDGE / 2 - UI / 2) * 1e12:.1f}")
        for k, (a, b) in enumerate(zip(transient, spectral), start=-1):
            print(f"cursor_{k:+d}: transient {a:.4f} fft {b:.4f}")
        print(f"pulse_fft_mismatch_pct = {100 * error.max():.2f}")
    assert peak > 0.05
    assert error.max() <= CURSOR_TOLERANCE


def test_fft_reproduces_source_pulse():
    grid = np.arange(AC_POINTS) * STEP_FREQUENCY + STEP_FREQUENCY
    time, wave = fft_response(1.0, grid, np.ones(AC_POINTS))
    # 20 GHz of a 30 ps edge rounds the corners, so compare at the middle
    assert abs(np.interp(PULSE_START + EDGE / 2 + UI / 2, time, wave) - 1.0) < 0.01
    assert abs(np.interp(PULSE_START + 2 * UI, time, wave)) < 0.01


@pytest.mark.parametrize("content", [
    "",
    "frequency h_re\n1 2\n3 4\n",
    "frequency h_re h_im hpad_re hpad_im\n",
    "frequency h_re h_im hpad_re hpad_im\n1 2 3 4 5\n6 7 8 9\n",
    "frequency h_re h_im hpad_re hpad_im\n1 2 3 4 5\n6 7 x 9 10\n",
    "frequency h_re h_im hpad_re hpad_im\n1 2 3 4 5\n6 7 nan 9 10\n",
])
def test_garbled_table_fails(tmp_path, content):
    path = tmp_path / "ac.txt"
    path.write_text(content)
    with pytest.raises(NgspiceOutputError):
        read_table(path, ["frequency", "h_re", "h_im", "hpad_re", "hpad_im"])


@pytest.mark.parametrize("log", [
    "",
    "gain_dc = \n",
    "gain_dc = nan\n",
    "gain_dc = 0.4\ngain_dc = 0.5\n",
])
def test_garbled_figure_fails(log):
    with pytest.raises(NgspiceOutputError):
        read_figure(log, "gain_dc")


def test_failed_run_fails(tmp_path):
    deck = f"""broken channel run
.include {CHANNEL}
vsrc src 0 dc 1 ac 1
rsrc src near 50
xroute near far no_such_channel
rload far 0 50
.control
set num_threads=1
ac lin 10 1meg 1g
wrdata ac.txt v(far)
.endc
.end
"""
    with pytest.raises(NgspiceOutputError):
        run_ngspice(deck, tmp_path, ["ac.txt"])


# fitter variants off the specification's channel


def fitted_loss_db(model, frequency=fit.F_REF):
    return -20 * np.log10(abs(fit.model_s21([frequency], model)[0]))


def test_the_default_fit_is_the_committed_netlist():
    assert fit.netlist(fit.build_model()) == CHANNEL.read_text()


@pytest.mark.parametrize("loss", [8.0, 12.0, 14.0])
def test_a_loss_variant_meets_its_loss_and_the_flight_time(loss):
    model = fit.build_model(loss)
    assert fitted_loss_db(model) == pytest.approx(loss, abs=0.01)
    omega = 2 * np.pi * fit.F_REF * np.array([0.99, 1.0, 1.01])
    delay = fit.group_delay(fit.model_s21(omega / (2 * np.pi), model), omega)[1]
    assert delay == pytest.approx(fit.FLIGHT_TIME, rel=1e-3)
    # the loss grows from the specification's 10 dB in both parts alike
    skin, dielectric = fit.loss_split([fit.F_REF], model)
    assert skin[0] / dielectric[0] == pytest.approx(6 / 4, rel=0.05)


@pytest.mark.parametrize("frequency", [1.6e9, 3.2e9])
def test_a_shunt_capacitor_costs_what_it_would_between_matched_lines(frequency):
    plain = fit.build_model()
    shunted = fit.build_model(shunt=(1e-12, 120e-12))
    ratio = fit.model_s21([frequency], shunted)[0] / fit.model_s21([frequency], plain)[0]
    ideal = 1 / abs(1 + 1j * np.pi * frequency * 1e-12 * fit.Z0)
    assert 20 * np.log10(abs(ratio)) == pytest.approx(20 * np.log10(ideal), abs=0.2)


def test_the_shunt_sits_on_the_t_line_before_the_far_end():
    model = fit.build_model(shunt=(1e-12, 120e-12))
    text = fit.netlist(model, "chan/fit.py --shunt-pf 1 --shunt-ps 120")
    assert text.splitlines()[0].startswith("* DQ/DQS channel, generated by chan/fit.py --shunt-pf 1 --shunt-ps 120")
    lines = {line.split()[0]: line for line in text.splitlines() if line and not line.startswith("*")}
    assert lines["Cshunt"].split()[1:4] == ["tshunt", "0", "1p"]
    assert "far 0 z0=50 td=120p" in lines["Tflight_far"]
    near = float(lines["Tflight"].split("td=")[1].split("p")[0])
    assert (near + 120) * 1e-12 == pytest.approx(model["td"], abs=1e-15)
    assert fit.netlist(fit.build_model(), "chan/fit.py") == CHANNEL.read_text()


@pytest.mark.parametrize("shunt", [(1e-12, 0.0), (1e-12, 1e-9), (0.0, 120e-12), (-1e-12, 120e-12)])
def test_a_shunt_off_the_t_line_or_not_positive_is_refused(shunt):
    with pytest.raises(ValueError):
        fit.build_model(shunt=shunt)


@pytest.mark.parametrize("options", [["--shunt-pf", "1"], ["--shunt-ps", "120"], ["--loss-db", "12"],
                                     ["--loss-db", "-3", "--out", "x.spice"]])
def test_the_command_line_refuses_an_incomplete_variant(options, tmp_path):
    done = subprocess.run([sys.executable, str(HERE / "fit.py"), *options], cwd=tmp_path,
                          capture_output=True, text=True)
    assert done.returncode == 2
    assert CHANNEL.read_text() == fit.netlist(fit.build_model())


def test_a_variant_netlist_runs_as_fitted(tmp_path):
    path = tmp_path / "loss12.spice"
    done = subprocess.run([sys.executable, str(HERE / "fit.py"), "--loss-db", "12", "--out", str(path)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    deck = f"""12 dB variant at 800 MHz
.include {path}
vsrc src 0 dc 0 ac 1
rsrc src near 50
xroute near far channel
rload far 0 50
.control
set num_threads=1
ac lin 1 800meg 800meg
let loss = -20 * log10(2 * mag(v(far)))
print loss
.endc
.end
"""
    log = run_ngspice(deck, tmp_path, [])
    found = [line for line in log.splitlines() if line.strip().startswith("loss")]
    assert len(found) == 1
    assert float(found[0].split("=")[1]) == pytest.approx(12.0, abs=0.1)
