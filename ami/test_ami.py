"""AMI transmitter through pyibis-ami, against hand figures and the link model's own equations."""
import ctypes
import shutil
import subprocess
import sys
from ctypes import byref, c_char_p, c_double, c_void_p
from pathlib import Path

import numpy as np
import pytest
from pyibisami.ami.configurator import AMIParamConfigurator
from pyibisami.ami.model import AMIModel, AMIModelInitializer
from pyibisami.ami.parser import parse_ami_file_contents

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import trained_params  # noqa: E402

LIBRARY = ROOT / "build" / "ami" / "libdobbit_ami.so"
REFERENCE = ROOT / "build" / "ami" / "tx_reference"
AMI_FILE = Path(__file__).with_name("dobbit_tx.ami")
CASES = ROOT / "tests" / "cases"
ROUND = CASES / "ami_params_round.txt"
COLUMNS = {"typ": "tt_25c_1v80", "min": "ss_125c_1v71", "max": "ff_m40c_1v89"}
CORNERS = sorted(COLUMNS.values())

UI = 625e-12
SAMPLES_PER_UI = 64
DT = UI / SAMPLES_PER_UI
DT_PS = DT * 1e12

# round figures: 50 ohm main and 16.7 ohm boosted pulling up, 75 and 25 ohm pulling down
ROUND_UP = 1.5
ROUND_DOWN = 100.0 / 60.0
ROUND_WIDTHS = {0: 500.0, 1: 800.0, 7: -1.0}


def trained_codes(path):
    """The AMI codes of the trained codes that a parameter file records."""
    codes = trained_params.recorded_codes(path)
    return {"pullup_code": codes["pcode"], "pulldown_code": codes["ncode"], "release_code": codes["release"],
            "boost_pairs": bin(codes["pairs"] & 0xF).count("1")}


def prbs7(count, seed=0x7F):
    state, bits = seed, []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


# a settled lead, PRBS7 with single bits and runs, and a settled tail
PATTERN = [0] * 40 + prbs7(64) + [1] * 8
LEAD = 40 * SAMPLES_PER_UI


def stimulus(bits):
    return np.repeat(np.array(bits, dtype=float), SAMPLES_PER_UI) - 0.5


@pytest.fixture(scope="module")
def ami_text():
    assert LIBRARY.is_file() and REFERENCE.is_file(), "build/ami is not built: run make -C ami"
    return AMI_FILE.read_text()


@pytest.fixture(scope="module")
def info_params(ami_text):
    errors, _, _, _, reserved, _ = parse_ami_file_contents(ami_text)
    assert errors == []
    return reserved


# bits_per_call is given because pyibis-ami otherwise takes row_size over the samples per bit,
# which is 0 for a short impulse and never ends
def run_model(info_params, params_file, codes, impulse, wave=None, bits_per_call=16, library=LIBRARY):
    model = AMIModel(str(library))
    ami_params = {"root_name": "dobbit_tx", **codes}
    if params_file is not None:
        ami_params["params_file"] = str(params_file)
    init = AMIModelInitializer(ami_params, info_params=info_params, bit_time=c_double(UI),
                               sample_interval=c_double(DT))
    init.channel_response = list(impulse)
    model.initialize(init)
    out = None
    if wave is not None:
        out, _, _ = model.getWave(np.array(wave, dtype=float), bits_per_call=bits_per_call)
    return np.array(model.initOut), out, model.msg.decode()


def direct_init(params_text, impulse=(0.0, 1.0, 0.0)):
    """AMI_Init through ctypes, for its return code, which pyibis-ami does not keep."""
    library = ctypes.CDLL(str(LIBRARY))
    library.AMI_Init.restype = ctypes.c_long
    library.AMI_GetWave.restype = ctypes.c_long
    row = (c_double * len(impulse))(*impulse)
    params_out, handle, message = c_char_p(), c_void_p(), c_char_p()
    status = library.AMI_Init(row, ctypes.c_long(len(impulse)), ctypes.c_long(0), c_double(DT),
                              c_double(UI), c_char_p(params_text.encode()), byref(params_out),
                              byref(handle), byref(message))
    wave = (c_double * 8)(*([0.5] * 8))
    clocks = (c_double * 8)()
    wave_status = library.AMI_GetWave(wave, ctypes.c_long(8), clocks, byref(params_out), handle)
    text = message.value.decode()
    library.AMI_Close(handle)
    return status, text, wave_status, list(wave)


def reference(params_file, bits, codes, edge_ps=None):
    command = [str(REFERENCE), "--params", str(params_file), "--bits", "".join(map(str, bits)),
               "--samples-per-ui", str(SAMPLES_PER_UI), "--out", "/dev/stdout",
               "--pullup", str(codes["pullup_code"]), "--pulldown", str(codes["pulldown_code"]),
               "--release", str(codes["release_code"]), "--pairs", str(codes["boost_pairs"])]
    if edge_ps is not None:
        command += ["--edge-ps", str(edge_ps)]
    done = subprocess.run(command, capture_output=True, text=True, check=True)
    rows = [line.split() for line in done.stdout.splitlines() if line and line[0].isdigit()]
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    table = np.array(rows, dtype=float)
    return {"launch": table[:, 1], "far_v": table[:, 2], "edge_far": table[:, 3],
            "analog_step": table[:, 4], "figures": figures}


def read_params(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        body = line.split("#")[0]
        if "=" in body:
            name, value = body.split("=", 1)
            values[name.strip()] = value.split()
    return values


def hand_boost(bits, width_ps, up, down):
    """Each sample's average of the boosted stimulus: the boost holds for width_ps after every edge."""
    out = []
    last_edge = -np.inf
    previous = bits[0]
    for k, bit in enumerate(bits):
        if bit != previous:
            last_edge = k * UI * 1e12
        previous = bit
        for j in range(SAMPLES_PER_UI):
            start = (k * SAMPLES_PER_UI + j) * DT_PS
            held = 1.0 if width_ps < 0 else np.clip((last_edge + width_ps - start) / DT_PS, 0.0, 1.0)
            boost = up if bit else down
            out.append((0.5 if bit else -0.5) * (1.0 + (boost - 1.0) * held))
    return np.array(out)


# parameter file

def test_ami_file_selects_each_columns_file_and_codes(ami_text):
    errors, warnings, root, _, reserved, specific = parse_ami_file_contents(ami_text)
    assert (errors, warnings, root) == ([], [], "dobbit_tx")
    assert reserved["AMI_Version"].pvalue == "7.1"
    assert reserved["Init_Returns_Impulse"].pvalue is True
    assert reserved["GetWave_Exists"].pvalue is True
    assert {specific[name].pformat for name in specific} == {"Corner"}

    configurator = AMIParamConfigurator(ami_text)
    for column, corner in COLUMNS.items():
        configurator.sim_corner = column
        chosen = configurator.input_ami_params
        params = AMI_FILE.with_name(chosen["params_file"])
        assert chosen["params_file"] == f"dobbit_tx_{column}.txt"
        assert trained_params.read_values(params)["corner"] == corner
        assert chosen == {"root_name": "dobbit_tx", "params_file": params.name, **trained_codes(params)}


def test_column_files_record_the_codes_of_the_cases():
    for column, corner in COLUMNS.items():
        assert trained_params.recorded_codes(AMI_FILE.with_name(f"dobbit_tx_{column}.txt")) == \
            trained_params.recorded_codes(CASES / f"params_{corner}.txt"), column


# known answers on round figures

@pytest.mark.parametrize("release", [0, 1, 7])
def test_getwave_boosts_each_edge_by_hand(info_params, release):
    bits = [0, 0, 0, 1, 1, 1, 1, 0, 1, 0, 0, 0, 1, 0, 1, 1, 0, 0, 0, 0]
    codes = {"pullup_code": 10, "pulldown_code": 50, "release_code": release, "boost_pairs": 4}
    _, out, message = run_model(info_params, ROUND, codes, [0.0, 1.0 / DT], stimulus(bits))
    assert "round_numbers" in message
    expected = hand_boost(bits, ROUND_WIDTHS[release], ROUND_UP, ROUND_DOWN)
    assert np.max(np.abs(out - expected)) < 1e-9

    # spot figures: the first rising edge is boosted to 0.75 and the first falling one to -0.833
    rise, fall = 3 * SAMPLES_PER_UI, 7 * SAMPLES_PER_UI
    assert out[rise] == pytest.approx(0.75) and out[fall] == pytest.approx(-0.5 * ROUND_DOWN)
    if release == 0:
        # 500 ps is 51.2 samples: 51 boosted, one a fifth boosted, then main
        assert out[rise + 50] == pytest.approx(0.75)
        assert out[rise + 51] == pytest.approx(0.5 + 0.25 * 0.2)
        assert out[rise + 52] == pytest.approx(0.5)
        assert out[2 * SAMPLES_PER_UI] == pytest.approx(-0.5)


def test_getwave_without_boost_pairs_returns_the_stimulus(info_params):
    wave = stimulus(PATTERN[30:60])
    codes = {"pullup_code": 31, "pulldown_code": 29, "release_code": 0, "boost_pairs": 0}
    _, out, _ = run_model(info_params, ROUND, codes, [0.0, 1.0 / DT], wave)
    assert np.max(np.abs(out - wave)) < 1e-12


@pytest.mark.parametrize("release", [0, 1, 7])
def test_init_filters_a_known_impulse_by_hand(info_params, release):
    impulse = np.zeros(400)
    impulse[3] = 1.0 / DT
    codes = {"pullup_code": 31, "pulldown_code": 29, "release_code": release, "boost_pairs": 4}
    out, _, _ = run_model(info_params, ROUND, codes, impulse)

    c = 0.25 * (ROUND_UP + ROUND_DOWN - 2.0)
    expected = np.zeros(400)
    if ROUND_WIDTHS[release] < 0:
        expected[3] = (1.0 + 2.0 * c) / DT
    else:
        whole, fraction = divmod(ROUND_WIDTHS[release] / DT_PS, 1.0)
        whole = int(whole)
        expected[3] = (1.0 + c) / DT
        expected[3 + whole] = -c * (1.0 - fraction) / DT
        expected[4 + whole] = -c * fraction / DT
    assert np.max(np.abs(out - expected)) * DT < 1e-12


def test_init_filters_every_aggressor_row(info_params):
    row = np.zeros(200)
    row[5] = 1.0 / DT
    matrix = np.concatenate([row, 2.0 * row])
    model = AMIModel(str(LIBRARY))
    init = AMIModelInitializer(
        {"root_name": "dobbit_tx", "params_file": str(ROUND), "release_code": 0, "boost_pairs": 4},
        info_params=info_params, bit_time=c_double(UI), sample_interval=c_double(DT),
        channel_response=(c_double * 400)(*matrix), row_size=200, num_aggressors=1)
    model.initialize(init)
    out = np.array(model.initOut)
    assert out[5] * DT == pytest.approx(1.0 + 0.25 * (ROUND_UP + ROUND_DOWN - 2.0))
    assert np.allclose(out[200:], 2.0 * out[:200])


# against the link model

@pytest.mark.parametrize("corner", CORNERS)
def test_getwave_matches_the_link_model_driver(info_params, corner):
    params = CASES / f"params_{corner}.txt"
    codes = trained_codes(params)
    expected = reference(params, PATTERN, codes)
    _, out, message = run_model(info_params, params, codes, [0.0, 1.0 / DT], stimulus(PATTERN))
    _, chunked, _ = run_model(info_params, params, codes, [0.0, 1.0 / DT], stimulus(PATTERN), bits_per_call=3)

    error = np.max(np.abs(out - expected["launch"]))
    print(f"{corner}: getwave_launch_error = {error:.3g}, {message}")
    assert error < 2e-3
    assert np.array_equal(out, chunked)
    assert np.max(out) == pytest.approx(0.5 * float(expected["figures"]["boost_up"]), rel=1e-9)
    assert np.min(out) == pytest.approx(-0.5 * float(expected["figures"]["boost_down"]), rel=1e-9)
    assert f"{float(expected['figures']['boost_width_ps']):.5g} ps" in message or \
        float(expected["figures"]["boost_width_ps"]) < 0


@pytest.mark.parametrize("corner", CORNERS)
def test_init_and_getwave_give_the_link_model_far_pad(info_params, corner):
    params = CASES / f"params_{corner}.txt"
    codes = trained_codes(params)
    # one edge time for both directions, so that the unboosted channel is linear
    edge_ps = float(read_params(params)["drv_rise_ps"][0])
    expected = reference(params, PATTERN, codes, edge_ps)
    impulse = np.diff(expected["analog_step"], prepend=0.0) / DT
    init_out, wave, _ = run_model(info_params, params, codes, impulse, stimulus(PATTERN))

    # AMI_Init: the step of the filtered impulse against the model's boosted edge at the far pad
    step = np.cumsum(init_out) * DT
    final = expected["edge_far"][-1]
    init_error = np.max(np.abs(step - expected["edge_far"])) / final

    # AMI_GetWave: the boosted stimulus through the channel against the model's far-pad pattern
    swing = float(expected["figures"]["main_up_v"]) + float(expected["figures"]["main_down_v"])
    far = np.convolve(wave, impulse)[:len(wave)] * DT * swing
    getwave_error = np.max(np.abs(far[LEAD:] - expected["far_v"][LEAD:])) / (0.5 * swing)
    print(f"{corner}: init_edge_error = {init_error:.3g}, getwave_far_error = {getwave_error:.3g}")
    assert init_error < 5e-3
    assert getwave_error < 5e-3


# failures

def test_missing_params_file_fails_clearly(info_params, tmp_path):
    missing = tmp_path / "nofile.txt"
    status, message, wave_status, wave = direct_init(f'(dobbit_tx (params_file "{missing}"))')
    assert status == 0 and wave_status == 0
    assert f"cannot open parameter file {missing}" in message
    assert all(np.isnan(wave))

    _, out, message = run_model(info_params, missing, {}, [0.0, 1.0 / DT], stimulus([0, 1, 0]))
    assert f"cannot open parameter file {missing}" in message
    assert np.isnan(out).all()


def test_default_params_file_is_the_typical_column_beside_the_library(ami_text, info_params, tmp_path):
    library = tmp_path / LIBRARY.name
    shutil.copy(LIBRARY, library)
    _, out, message = run_model(info_params, None, {}, [0.0, 1.0 / DT], stimulus([0, 1, 0]), library=library)
    assert f"cannot open parameter file {tmp_path}/dobbit_tx_typ.txt" in message
    assert np.isnan(out).all()
    assert AMIParamConfigurator(ami_text).input_ami_params["params_file"] == "dobbit_tx_typ.txt"

    # Codes left out are the file's trained codes: release 1 and two pairs (mask 0011), so the
    # boost is (50 + 50) / (50 + 25) pulling up and (50 + 75) / (50 + 37.5) pulling down for 800 ps.
    shutil.copy(ROUND, tmp_path / "dobbit_tx_typ.txt")
    _, out, message = run_model(info_params, None, {}, [0.0, 1.0 / DT], stimulus([0, 1, 0]), library=library)
    assert f"round_numbers from {tmp_path}/dobbit_tx_typ.txt" in message
    assert "pull-up code 31, pull-down code 29, release code 1, 2 boost pairs" in message
    assert "for 800 ps" in message
    assert out[SAMPLES_PER_UI] == pytest.approx(0.5 * 100 / 75)
    assert out[2 * SAMPLES_PER_UI] == pytest.approx(-0.5 * 125 / 87.5)

    # a code given in the parameter string wins over the file's
    _, out, message = run_model(info_params, None, {"boost_pairs": 4}, [0.0, 1.0 / DT], stimulus([0, 1, 0]),
                                library=library)
    assert "release code 1, 4 boost pairs" in message
    assert out[SAMPLES_PER_UI] == pytest.approx(0.75)


def test_codes_neither_given_nor_recorded_fail(tmp_path):
    bare = tmp_path / "bare.txt"
    bare.write_text("".join(line + "\n" for line in ROUND.read_text().splitlines()
                            if not line.startswith("trained_release")))
    status, message, wave_status, wave = direct_init(f'(dobbit_tx (params_file "{bare}"))')
    assert (status, wave_status) == (0, 0)
    assert f"{bare} records no trained_release, so release_code must be given" in message
    assert all(np.isnan(wave))
    status, message, _, _ = direct_init(f'(dobbit_tx (params_file "{bare}") (release_code 0))')
    assert status == 1, message


@pytest.mark.parametrize("change, error", [
    (("vdd = 1.8", "vdd = one"), "vdd holds 'one', which is not a number"),
    (("boost_width_ps = 500 800", "boost_width_ps = 500"), "must hold 8 entries each"),
    (("write_step_far", "write_step_near"), "write_step_far is missing"),
])
def test_garbled_params_file_fails(tmp_path, change, error):
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(ROUND.read_text().replace(*change, 1))
    status, message, wave_status, wave = direct_init(f'(dobbit_tx (params_file "{garbled}"))')
    assert (status, wave_status) == (0, 0)
    assert error in message
    assert all(np.isnan(wave))


@pytest.mark.parametrize("text, error", [
    ("(dobbit_tx (release_code 8))", "release_code must be 0 to 7, got 8"),
    ("(dobbit_tx (boost_pairs 5))", "boost_pairs must be 0 to 4, got 5"),
    ("(dobbit_tx (pullup_code -1))", "pullup_code must be 0 to 63, got -1"),
    ("(dobbit_tx (pulldown_code 2.5))", "pulldown_code must be an integer, got '2.5'"),
    ("(dobbit_tx (relase_code 1))", "unknown AMI parameter relase_code"),
    ("(dobbit_tx (params_file params.txt))", "params_file must be a quoted string"),
    ("(dobbit_tx (release_code 1)", "ends inside a group"),
])
def test_bad_ami_parameters_fail(text, error):
    if "params_file" not in text:
        text = text.replace("(dobbit_tx", f'(dobbit_tx (params_file "{ROUND}")', 1)
    status, message, wave_status, _ = direct_init(text)
    assert (status, wave_status) == (0, 0)
    assert error in message


def test_good_direct_init_succeeds():
    status, message, wave_status, wave = direct_init(f'(dobbit_tx (params_file "{ROUND}") (Ignore_Bits 0))')
    assert (status, wave_status) == (1, 1), message
    assert wave == [0.5] * 8
