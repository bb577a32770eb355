import json
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.params import Params, ParamsError, load, nominal, save  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


# TABLES

def test_nominal_is_the_plan():
    params = nominal()
    assert params.frequency_at(10, 0.35) == pytest.approx(4.0e9)
    assert params.kv_at(10, 0.35) == pytest.approx(3.0e9)
    assert params.pump_up(0.35) == pytest.approx(72e-6)
    assert params.n_at(12) == pytest.approx(20.0)
    assert params.calibrated_code() == 12


def test_higher_band_code_is_slower():
    params = nominal()
    assert params.frequency_at(11, 0.35) < params.frequency_at(10, 0.35) < params.frequency_at(9, 0.35)


def test_missing_band_is_interpolated_across_codes():
    params = Params(bands={4: [(0.15, 4.0e9), (0.55, 5.0e9)], 8: [(0.15, 2.0e9), (0.55, 2.5e9)]},
                    ip_up=[(0, 1e-5), (0.7, 1e-5)], ip_dn=[(0, 1e-5), (0.7, 1e-5)],
                    n_of_code=[20.0] * 32)
    # halfway in code is the geometric mean
    assert params.frequency_at(6, 0.15) == pytest.approx((4.0e9 * 2.0e9) ** 0.5)
    assert params.frequency_at(5, 0.55) > params.frequency_at(7, 0.55)


def test_single_point_band_takes_the_shape_of_its_neighbour():
    params = Params(bands={10: [(0.15, 3.0e9), (0.55, 5.0e9)], 12: [(0.35, 3.6e9)]},
                    ip_up=[(0, 1e-5), (0.7, 1e-5)], ip_dn=[(0, 1e-5), (0.7, 1e-5)],
                    n_of_code=[20.0] * 32)
    assert params.frequency_at(12, 0.35) == pytest.approx(3.6e9)
    assert params.frequency_at(12, 0.55) == pytest.approx(3.6e9 * 5.0 / 4.0)


def test_kv_is_the_slope_of_the_segment_at_the_point():
    bands = {3: [(0.15, 3.0e9), (0.35, 3.4e9), (0.55, 4.2e9)]}
    params = Params(bands=bands, ip_up=[(0, 1e-5), (0.7, 1e-5)], ip_dn=[(0, 1e-5), (0.7, 1e-5)],
                    n_of_code=[20.0] * 32)
    assert params.kv_at(3, 0.25) == pytest.approx(2.0e9)
    assert params.kv_at(3, 0.45) == pytest.approx(4.0e9)
    assert params.lock_vctrl(3, 4.0e9) == pytest.approx(0.50, abs=1e-6)


def test_lock_vctrl_refuses_a_band_that_cannot_reach():
    with pytest.raises(ParamsError):
        nominal().lock_vctrl(30, 4.0e9)


# FILES

def test_round_trip(tmp_path):
    params = nominal()
    params.leak = 12e-9
    save(params, tmp_path / "params.json")
    again = load(tmp_path / "params.json")
    assert again.bands == params.bands
    assert again.leak == pytest.approx(12e-9)
    assert again.frequency_at(7, 0.2) == pytest.approx(params.frequency_at(7, 0.2))


def test_missing_file_fails(tmp_path):
    with pytest.raises(ParamsError):
        load(tmp_path / "nothing.json")


def test_garbled_file_fails(tmp_path):
    shutil.copy(CASES / "model_params_garbled.json", tmp_path / "params.json")
    with pytest.raises(ParamsError):
        load(tmp_path / "params.json")


def test_short_code_table_fails(tmp_path):
    shutil.copy(CASES / "model_params_short_ncode.json", tmp_path / "params.json")
    with pytest.raises(ParamsError, match="n_of_code"):
        load(tmp_path / "params.json")


def test_missing_field_fails(tmp_path):
    data = json.loads((CASES / "model_params_short_ncode.json").read_text())
    data["n_of_code"] = [20.0] * 32
    del data["tau_w"]
    (tmp_path / "params.json").write_text(json.dumps(data))
    with pytest.raises(ParamsError, match="tau_w"):
        load(tmp_path / "params.json")


def test_non_finite_frequency_fails(tmp_path):
    data = json.loads((CASES / "model_params_short_ncode.json").read_text())
    data["n_of_code"] = [20.0] * 32
    data["bands"]["10"][1][1] = "nan"
    (tmp_path / "params.json").write_text(json.dumps(data))
    with pytest.raises(ParamsError):
        load(tmp_path / "params.json")


# LEAK AND NULL DAC

def test_leak_by_mode_and_code():
    params = nominal()
    params.leak = 5e-9
    assert params.leak_at(True, False, 12, 3) == pytest.approx(5e-9 + 0.3e-6)
    params.leak_narrow = [-1e-9 * code for code in range(32)]
    params.dac = [2e-8 * code for code in range(-15, 16)]
    params.check()
    assert params.leak_at(False, False, 12, 3) == pytest.approx(5e-9)
    assert params.leak_at(True, False, 12, 3) == pytest.approx(-12e-9 + 6e-8)
    assert params.leak_at(False, True, 7, -2) == pytest.approx(-7e-9 - 4e-8)
    assert params.dac_current(-15) == pytest.approx(-3e-7)
    assert params.dac_current(15) == pytest.approx(3e-7)


def test_leak_tables_round_trip(tmp_path):
    params = nominal()
    params.leak_narrow = [1e-9 * code for code in range(32)]
    params.dac = [1.1e-7 * code for code in range(-15, 16)]
    save(params, tmp_path / "params.json")
    again = load(tmp_path / "params.json")
    assert again.leak_narrow[31] == pytest.approx(31e-9)
    assert again.dac[0] == pytest.approx(-1.65e-6)
    assert again.leak_at(True, False, 4, 2) == pytest.approx(4e-9 + 2.2e-7)


def test_short_dac_table_fails(tmp_path):
    shutil.copy(CASES / "model_params_short_dac.json", tmp_path / "params.json")
    with pytest.raises(ParamsError, match="dac"):
        load(tmp_path / "params.json")


def test_garbled_leak_table_fails(tmp_path):
    shutil.copy(CASES / "model_params_garbled_leak.json", tmp_path / "params.json")
    with pytest.raises(ParamsError):
        load(tmp_path / "params.json")


def test_short_or_non_finite_narrow_leak_fails():
    params = nominal()
    params.leak_narrow = [0.0] * 31
    with pytest.raises(ParamsError, match="leak_narrow"):
        params.check()
    params.leak_narrow = [0.0] * 31 + [float("inf")]
    with pytest.raises(ParamsError, match="leak_narrow"):
        params.check()
