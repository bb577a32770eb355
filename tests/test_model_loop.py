import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.loop import Loop, bandwidth_hz, figures_from_params, loop_from_params, phase_margin_deg  # noqa: E402
from model.params import nominal  # noqa: E402


def test_plan_params_give_the_plan_loop():
    figures = figures_from_params(nominal(), 10)
    assert figures["bw_narrow_mhz"] == pytest.approx(6.2, rel=0.03)
    assert figures["peaking_db"] == pytest.approx(0.22, abs=0.03)
    assert figures["bw_acq_mhz"] == pytest.approx(8.7, rel=0.03)
    assert figures["pm_acq_deg"] == pytest.approx(54, abs=1)


def test_pump_current_is_the_mean_of_up_and_down_at_the_lock_point():
    params = nominal()
    params.ip_up = [(0.0, 60e-6), (0.7, 100e-6)]     # 80 uA at 0.35 V
    params.ip_dn = [(0.0, 80e-6), (0.7, 40e-6)]      # 60 uA at 0.35 V
    loop = loop_from_params(params, 10)
    assert loop.ip == pytest.approx(70e-6)


def test_kv_is_taken_at_the_lock_point_of_the_band():
    params = nominal()
    # 4 GHz falls in the upper segment (4 GHz/V) here, and in the lower one (2 GHz/V) below
    params.bands[10] = [(0.15, 3.5e9), (0.35, 3.9e9), (0.55, 4.7e9)]
    params = type(params)(**{name: getattr(params, name) for name in params.__dataclass_fields__})
    above = loop_from_params(params, 10)
    assert above.kv == pytest.approx(4.0e9)
    params.bands[10] = [(0.15, 3.5e9), (0.45, 4.1e9), (0.55, 4.5e9)]
    params = type(params)(**{name: getattr(params, name) for name in params.__dataclass_fields__})
    assert loop_from_params(params, 10).kv == pytest.approx(2.0e9)


def test_narrow_capacitance_follows_the_calibrated_code():
    params = nominal()
    assert loop_from_params(params, 10).c1 == pytest.approx(20 * 19.2e-12)
    assert loop_from_params(params, 10, ncode=0).c1 == pytest.approx(11 * 19.2e-12)
    assert loop_from_params(params, 10, narrow=False).c1 == pytest.approx(19.2e-12)
    params.r1_replica = 2.5e3 * 20 / 17
    assert loop_from_params(params, 10).c1 == pytest.approx(17 * 19.2e-12)


def test_acquisition_takes_its_own_series_resistance():
    params = nominal()
    params.r1_acq = 5e3
    acquisition = loop_from_params(params, 10, narrow=False)
    assert acquisition.r1 == 5e3
    assert loop_from_params(params, 10).r1 == 2.5e3
    plain = Loop(72e-6, 3e9, 16, 2.5e3, 19.2e-12, 1.28e-12)
    assert phase_margin_deg(acquisition) != pytest.approx(phase_margin_deg(plain), abs=1)
    assert bandwidth_hz(acquisition) > bandwidth_hz(plain)


def test_reversed_pump_is_refused():
    params = nominal()
    params.ip_up = [(v, -i) for v, i in params.ip_up]
    params.ip_dn = [(v, -i) for v, i in params.ip_dn]
    with pytest.raises(ValueError):
        loop_from_params(params, 10)
