import pathlib
import subprocess

import numpy as np
import pytest
from pyibisami.ibis.parser import parse_ibis_file

import ibis_to_spice
import make_ibis

ROOT = pathlib.Path(__file__).resolve().parent.parent
SMALL = ROOT / "tests" / "cases" / "ibis_small.ibs"
DOBBIT = ROOT / "ibis" / "dobbit.ibs"


def parsed(path):
    message, contents = parse_ibis_file(path.read_text())
    assert message == "Success!", message
    assert contents["warnings"] == []
    return contents


# the committed file

def test_dobbit_parses_with_pyibis_ami():
    contents = parsed(DOBBIT)
    assert set(contents["models"]) == {"dobbit_dq_drv", "dobbit_dq_in", "dobbit_dq_odt"}
    assert set(contents["model_selectors"]) == {"DQ"}
    driver = contents["models"]["dobbit_dq_drv"]
    assert 40 < driver.zout < 60
    assert driver.slew > 1


def test_dobbit_header_names_three_corners_and_their_codes():
    codes = make_ibis.header_codes(DOBBIT.read_text())
    assert [codes[column][0] for column in ("typ", "min", "max")] == ["tt_25c_1v80", "ss_125c_1v71", "ff_m40c_1v89"]
    assert all(0 <= code < 64 for _, pcode, ncode in codes.values() for code in (pcode, ncode))


def test_dobbit_converts_at_every_column():
    models = ibis_to_spice.load(DOBBIT)
    for column in ibis_to_spice.COLUMNS:
        for model in models.values():
            assert ".subckt" in ibis_to_spice.subckt(model, column)
        times, ku, kd = ibis_to_spice.switching(models["dobbit_dq_drv"], ibis_to_spice.COLUMNS[column], "0110",
                                                1e-9, 625e-12)
        assert ku[0] == 0 and kd[0] == 1
        assert ku[-1] == pytest.approx(0, abs=1e-9) and kd[-1] == pytest.approx(1, abs=1e-9)


def model_spec(text, model):
    """{subparameter: [typ, min, max]} of one model's [Model Spec], and its [Voltage Range]."""
    lines = text.split(f"[Model] {model}\n", 1)[1].split("[Model] ", 1)[0].splitlines()
    rows, inside = {}, False
    for line in lines:
        fields = line.split()
        if line.startswith("[Voltage Range]"):
            rows["range"] = [float(value.rstrip("V")) for value in fields[2:]]
        elif line.startswith("[Model Spec]"):
            inside = True
        elif line.startswith("["):
            inside = False
        elif inside and fields and not line.startswith("|"):
            rows[fields[0]] = [ibis_to_spice.value(value) for value in fields[1:]]
    return rows


def test_dobbit_driver_has_its_timing_test_load():
    driver = parsed(DOBBIT)["models"]["dobbit_dq_drv"]
    assert (driver.vref, driver.rref, driver.cref, driver.vmeas) == (0.9, 50, 0, 0.9)

    # every column: 50 ohm to vdd/2, timed at vdd/2
    spec = model_spec(DOBBIT.read_text(), "dobbit_dq_drv")
    half = [vdd / 2 for vdd in spec["range"]]
    assert half == pytest.approx([0.9, 0.855, 0.945])
    assert spec["Vref"] == pytest.approx(half, abs=1e-3)
    assert spec["Vmeas"] == pytest.approx(half, abs=1e-3)
    assert spec["Rref"] == [50, 50, 50]
    assert spec["Cref"] == [0, 0, 0]
    assert "Vinl" not in spec


def test_model_spec_reader_on_the_receiver():
    spec = model_spec(DOBBIT.read_text(), "dobbit_dq_in")
    assert spec["Vinh"] == pytest.approx([0.96, 0.915, 1.005], abs=1e-3)
    assert spec["Vinl"] == pytest.approx([0.84, 0.795, 0.885], abs=1e-3)
    assert "Vref" not in spec


def test_header_codes_fail_on_a_garbled_line():
    good = "| Calibrated codes:\n|   typ a pull-up 31 pull-down 29\n|   min b pull-up 43 pull-down 46\n"
    assert make_ibis.header_codes(good + "|   max c pull-up 20 pull-down 13\n")["min"] == ("b", 43, 46)
    with pytest.raises(make_ibis.IbisError):
        make_ibis.header_codes(good + "|   max c pull-up 20\n")
    with pytest.raises(make_ibis.IbisError):
        make_ibis.header_codes(good + "|   max c pull-up 2x pull-down 13\n")
    with pytest.raises(make_ibis.IbisError):
        make_ibis.header_codes(good + "|   min c pull-up 20 pull-down 13\n")
    with pytest.raises(make_ibis.IbisError):
        make_ibis.header_codes("[IBIS Ver] 5.0\n")


# the converter on the typed-in model

def test_small_model_parses_with_pyibis_ami():
    contents = parsed(SMALL)
    assert contents["models"]["small_drv"].zout == pytest.approx(50, rel=1e-3)


def test_numbers_and_ratios():
    assert ibis_to_spice.value("12.5mA") == pytest.approx(12.5e-3)
    assert ibis_to_spice.value("0.540/0.12n") == pytest.approx(4.5e9)
    assert ibis_to_spice.value("1.8V") == pytest.approx(1.8)
    assert ibis_to_spice.value("NA") is None
    with pytest.raises(ibis_to_spice.IbisFormatError):
        ibis_to_spice.value("1,8")


def test_small_tables_and_columns():
    model = ibis_to_spice.load(SMALL)["small_drv"]
    # pull-down 50, 100 and 25 ohm in typ, min and max; the pull-up is taken below the supply
    assert ibis_to_spice.current(model, "pulldown", 0, 0.9) == pytest.approx(0.018)
    assert ibis_to_spice.current(model, "pulldown", 1, 0.9) == pytest.approx(0.009)
    assert ibis_to_spice.current(model, "pullup", 2, 0.9) == pytest.approx(-(1.9 - 0.9) / 25)
    # NA takes the typical value
    clamp = ibis_to_spice.load(SMALL)["small_in"]
    assert ibis_to_spice.current(clamp, "gnd_clamp", 1, 1.0) == pytest.approx(0.001)


def test_small_switching_from_waveforms():
    model = ibis_to_spice.load(SMALL)["small_drv"]
    tables = ibis_to_spice.switching_tables(model, 0)
    times, ku, kd = tables["rising"]
    # V = 0.9 Ku into ground and 0.9 (1 + Ku) into vdd give Ku back, and Kd = 1 - Ku
    assert np.interp(0.3e-9, times, ku) == pytest.approx(0.5, abs=0.01)
    assert np.interp(0.3e-9, times, kd) == pytest.approx(0.5, abs=0.01)
    times, ku, kd = tables["falling"]
    assert np.interp(0.35e-9, times, ku) == pytest.approx(0.25, abs=0.01)
    assert ku[0] == 1 and ku[-1] == 0 and kd[0] == 0 and kd[-1] == 1


def test_small_switching_of_a_pattern():
    model = ibis_to_spice.load(SMALL)["small_drv"]
    times, ku, kd = ibis_to_spice.switching(model, 0, "0110", 1e-9, 1e-9)
    # rising edge at 2 ns, falling at 4 ns; half way at 0.3 ns into each
    assert np.interp(2.3e-9, times, ku) == pytest.approx(0.5, abs=0.01)
    assert np.interp(3.5e-9, times, ku) == pytest.approx(1.0, abs=1e-3)
    assert np.interp(4.3e-9, times, ku) == pytest.approx(0.5, abs=0.01)
    assert np.interp(1.9e-9, times, kd) == pytest.approx(1.0, abs=1e-3)
    with pytest.raises(ibis_to_spice.IbisFormatError):
        ibis_to_spice.switching(model, 0, "01x0", 1e-9, 1e-9)


def test_small_driver_in_ngspice(tmp_path):
    """The subcircuit into 50 ohm: 0.9 V when settled either way, 0.45 V half way up a rising edge
    into ground, and the min column's 100 ohm pull-down."""
    model = ibis_to_spice.load(SMALL)["small_drv"]
    times, ku, kd = ibis_to_spice.switching(model, 0, "01", 1e-9, 1e-9)
    deck = ["small driver", ibis_to_spice.subckt(model, "typ", "drv_typ"),
            ibis_to_spice.subckt(model, "min", "drv_min"),
            "vdd pwr 0 1.8", "vdd_min pwr_min 0 1.7",
            ibis_to_spice.wrap(ibis_to_spice.pwl_source("ku", "ku", times, ku)),
            ibis_to_spice.wrap(ibis_to_spice.pwl_source("kd", "kd", times, kd)),
            "xa pin_a pwr 0 ku kd drv_typ", "ra pin_a 0 50",
            "xb pin_b pwr 0 ku kd drv_typ", "rb pin_b pwr 50",
            "vlow kl 0 0", "vhigh kh 0 1",
            "xc pin_c pwr_min 0 kl kh drv_min", "rc pin_c pwr_min 100",
            ".control", "set num_threads=1", "tran 5p 4n",
            "meas tran va find v(pin_a) at=2.3n", "meas tran vend find v(pin_a) at=3.5n",
            "meas tran vb find v(pin_b) at=1.5n", "meas tran vc find v(pin_c) at=1.5n",
            ".endc", ".end"]
    (tmp_path / "small.sp").write_text("\n".join(deck) + "\n")
    done = subprocess.run(["ngspice", "-b", "small.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    values = {}
    for line in done.stdout.splitlines():
        fields = line.replace("=", " ").split()
        if len(fields) >= 2 and fields[0] in ("va", "vend", "vb", "vc"):
            values[fields[0]] = float(fields[1])
    assert values["va"] == pytest.approx(0.45, abs=0.01)
    assert values["vend"] == pytest.approx(0.9, abs=0.005)
    assert values["vb"] == pytest.approx(0.9, abs=0.005)
    # 100 ohm pull-down against 100 ohm to 1.7 V
    assert values["vc"] == pytest.approx(0.85, abs=0.005)


def test_garbled_models_fail():
    text = SMALL.read_text()
    with pytest.raises(ibis_to_spice.IbisFormatError):
        ibis_to_spice.parse(text.replace("  0.00       0.000mA", "  0.00       zero", 1))
    with pytest.raises(ibis_to_spice.IbisFormatError):
        ibis_to_spice.parse(text.replace("C_comp          1.0fF     1.0fF     1.0fF\n", "", 1))
    with pytest.raises(ibis_to_spice.IbisFormatError):
        ibis_to_spice.parse(text.replace("[Voltage Range] 1.8V      1.7V      1.9V\n", "", 1))
    with pytest.raises(ibis_to_spice.IbisFormatError):
        ibis_to_spice.parse(text.replace("[Pullup]", "[Pullup Gone]", 1))
