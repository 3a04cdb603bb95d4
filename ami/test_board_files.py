"""The IBIS and AMI files as a board team gets them, alone in an empty folder, through pyibis-ami."""
import json
import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
from pyibisami.ami.configurator import AMIParamConfigurator
from pyibisami.ibis.file import IBISModel

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import trained_params  # noqa: E402

IBS = ROOT / "ibis" / "dobbit.ibs"
AMI = ROOT / "ami"
LIBRARY = ROOT / "build" / "ami" / "libdobbit_ami.so"
DRIVER = "dobbit_dq_drv"
COLUMNS = ("typ", "min", "max")

# Loads the driver from the folder alone, runs Init and GetWave at every column and prints what
# came back as JSON. It runs in its own interpreter, isolated from the project's paths, so that
# strace can tell every file it opens.
BOARD_RUN = r"""
import json, sys
from ctypes import c_double
from pathlib import Path
import numpy as np
from pyibisami.ami.configurator import AMIParamConfigurator
from pyibisami.ami.model import AMIModel, AMIModelInitializer
from pyibisami.ibis.file import IBISModel

folder = Path(sys.argv[1])
ibis = IBISModel(str(folder / "dobbit.ibs"))
ibis.mod = sys.argv[2]
config = AMIParamConfigurator(ibis.ami_path.read_text())
ui, samples = 625e-12, 32
bits = [0, 0, 0, 1, 0, 1, 1, 0, 0, 0]
wave = np.repeat(np.array(bits, dtype=float), samples) - 0.5
report = {"parsing": ibis.ibis_parsing_errors, "dll": str(ibis.dll_path), "ami": str(ibis.ami_path), "columns": {}}
for column in ("typ", "min", "max"):
    config.sim_corner = column
    model = AMIModel(str(ibis.dll_path))
    init = AMIModelInitializer(config.input_ami_params, info_params=config.info_ami_params,
                               bit_time=c_double(ui), sample_interval=c_double(ui / samples))
    init.channel_response = [0.0, samples / ui]
    model.initialize(init)
    out, _, _ = model.getWave(wave, bits_per_call=len(bits))
    report["columns"][column] = {"params": config.input_ami_params, "message": model.msg.decode(),
                                 "out": [float(value) for value in out]}
print(json.dumps(report))
"""


def shipped_names():
    """What the board team receives: the IBIS file, the library and .ami file that it names, and
    the parameter files that the .ami file selects."""
    ibis = IBISModel(str(IBS))
    ibis.mod = DRIVER
    config = AMIParamConfigurator((AMI / ibis.ami_file).read_text())
    params = []
    for column in COLUMNS:
        config.sim_corner = column
        params.append(config.input_ami_params["params_file"])
    return ibis.dll_file, ibis.ami_file, params


def board_folder(folder):
    assert LIBRARY.is_file(), "build/ami is not built: run make -C ami"
    dll, ami, params = shipped_names()
    folder.mkdir()
    shutil.copy(IBS, folder / IBS.name)
    shutil.copy(LIBRARY, folder / dll)
    shutil.copy(AMI / ami, folder / ami)
    for name in params:
        shutil.copy(AMI / name, folder / name)
    return folder


def run_board(folder, trace):
    """The board run under strace: its report and every path it opened."""
    command = ["strace", "-f", "-qq", "-e", "trace=open,openat,openat2", "-o", str(trace),
               sys.executable, "-I", "-c", BOARD_RUN, str(folder), DRIVER]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stderr
    opened = set()
    for line in trace.read_text().splitlines():
        if "open" in line and '"' in line:
            opened.add(Path(line.split('"')[1]))
    assert opened, f"{trace} shows no opened file"
    return json.loads(done.stdout.splitlines()[-1]), opened


def project_files(opened):
    return [path for path in opened if path.is_absolute() and path.resolve().is_relative_to(ROOT)]


def test_every_column_runs_from_the_shipped_files_alone(tmp_path):
    folder = board_folder(tmp_path / "board")
    report, opened = run_board(folder, tmp_path / "trace.txt")
    assert report["parsing"] == "Success!"
    assert Path(report["dll"]).parent == folder and Path(report["ami"]).parent == folder

    outs = {}
    for column in COLUMNS:
        result = report["columns"][column]
        params = folder / result["params"]["params_file"]
        corner = trained_params.read_values(params)["corner"]
        codes = trained_params.recorded_codes(params)
        pairs = bin(codes["pairs"] & 0xF).count("1")
        assert f"dobbit_tx: {corner} from {params}, pull-up code {codes['pcode']}, pull-down code " \
               f"{codes['ncode']}, release code {codes['release']}, {pairs} boost pairs" in result["message"]
        outs[column] = result["out"]
        assert all(abs(value) < 1.0 for value in outs[column])
        assert params in opened

    # each column boosts by its own corner's figures and codes
    assert outs["min"] != outs["typ"] and outs["max"] != outs["typ"] and outs["min"] != outs["max"]

    # nothing of the project is opened, only the folder's files and the Python installation
    assert project_files(opened) == []
    assert {folder / name for name in ("dobbit.ibs", report["dll"], report["ami"])} <= opened


@pytest.mark.parametrize("column", COLUMNS)
def test_a_missing_parameter_file_fails_its_column(tmp_path, column):
    folder = board_folder(tmp_path / "board")
    config = AMIParamConfigurator((folder / shipped_names()[1]).read_text())
    config.sim_corner = column
    missing = folder / config.input_ami_params["params_file"]
    missing.unlink()
    report, _ = run_board(folder, tmp_path / "trace.txt")
    for other in COLUMNS:
        result = report["columns"][other]
        if other == column:
            assert f"cannot open parameter file {missing}" in result["message"]
            assert all(math.isnan(value) for value in result["out"])
        else:
            assert "cannot open" not in result["message"]
            assert all(abs(value) < 1.0 for value in result["out"])


def test_a_file_read_from_the_project_is_seen(tmp_path):
    folder = board_folder(tmp_path / "board")
    ami = folder / shipped_names()[1]
    ami.write_text(ami.read_text().replace('"dobbit_tx_min.txt"', f'"{AMI / "dobbit_tx_min.txt"}"'))
    report, opened = run_board(folder, tmp_path / "trace.txt")
    assert f"from {AMI / 'dobbit_tx_min.txt'}" in report["columns"]["min"]["message"]
    assert project_files(opened) == [AMI / "dobbit_tx_min.txt"]
