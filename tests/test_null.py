import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import null  # noqa: E402

UA = 1e-6
LINEAR = np.arange(-15, 16) * 0.1 * UA


# SETTLING

def test_leak_between_two_codes():
    # 0.43 uA out of VX: +4 leaves -0.03 uA, +5 leaves +0.07 uA
    found = null.settled(-0.43 * UA, LINEAR)
    assert (found.low, found.high, found.outward) == (4, 5, False)
    assert found.residual == pytest.approx(0.07 * UA, rel=1e-9)


def test_leak_of_the_other_sign():
    # 0.26 uA into VX: -3 leaves -0.04 uA, -2 leaves +0.06 uA
    found = null.settled(0.26 * UA, LINEAR)
    assert (found.low, found.high, found.outward) == (-3, -2, False)
    assert found.residual == pytest.approx(0.06 * UA, rel=1e-9)


@pytest.mark.parametrize("leak, worse", [(-0.47 * UA, -0.07 * UA), (-0.43 * UA, 0.07 * UA)])
def test_worse_residual_either_side(leak, worse):
    found = null.settled(leak, LINEAR)
    assert (found.low, found.high) == (4, 5)
    assert found.residual == pytest.approx(worse, rel=1e-9)


def test_exact_null_stays_at_its_code():
    found = null.settled(-LINEAR[15 + 3], LINEAR)
    assert (found.low, found.high, found.residual, found.outward) == (3, 3, 0.0, False)


def test_unequal_steps_are_read_from_the_dac():
    dac = LINEAR.copy()
    dac[15 + 5:] += 0.1 * UA  # a double step from +4 to +5
    found = null.settled(-0.45 * UA, dac)
    assert (found.low, found.high) == (4, 5)
    assert found.residual == pytest.approx(0.15 * UA, rel=1e-9)


@pytest.mark.parametrize("leak, code, residual", [(-2.0 * UA, 15, -0.5 * UA), (1.8 * UA, -15, 0.3 * UA)])
def test_end_code_pointing_outward(leak, code, residual):
    found = null.settled(leak, LINEAR)
    assert (found.low, found.high, found.outward) == (code, code, True)
    assert found.residual == pytest.approx(residual, rel=1e-9)


def test_non_monotonic_dac_that_crosses_twice_raises():
    dac = LINEAR.copy()
    dac[15 + 8] = 0.2 * UA  # +8 falls below +7
    with pytest.raises(ValueError):
        null.settled(-0.5 * UA, dac)


def test_non_monotonic_dac_away_from_the_crossing_still_settles():
    dac = LINEAR.copy()
    dac[15 + 8] = 0.65 * UA
    found = null.settled(-0.25 * UA, dac)
    assert (found.low, found.high) == (2, 3)


@pytest.mark.parametrize("dac", [LINEAR[:-1], np.append(LINEAR, 1.6 * UA), np.where(np.arange(31) == 7, np.nan, LINEAR)])
def test_garbled_dac_raises(dac):
    with pytest.raises(ValueError):
        null.settled(0.0, dac)


def test_garbled_leak_raises():
    with pytest.raises(ValueError):
        null.settled(float("nan"), LINEAR)


# OFFSET

def test_offset_known_answer():
    # 0.1 uA over 4 ns against 55 uA
    assert null.offset_ps(0.1 * UA) == pytest.approx(7.2727, rel=1e-4)
    assert null.offset_ps(-0.55 * UA, ip=110e-6, period=2e-9) == pytest.approx(-10.0, rel=1e-9)


@pytest.mark.parametrize("current, ip", [(float("nan"), 55e-6), (0.1 * UA, 0.0), (0.1 * UA, -55e-6)])
def test_offset_rejects_bad_input(current, ip):
    with pytest.raises(ValueError):
        null.offset_ps(current, ip=ip)


# STEPS AND OUTPUT CHANGE

def test_steps_known_answer():
    dac = LINEAR.copy()
    dac[15 + 8:] += 0.05 * UA
    found = null.steps(dac)
    assert found.size == 30
    assert found.max() == pytest.approx(0.15 * UA, rel=1e-9)
    assert found.min() == pytest.approx(0.1 * UA, rel=1e-9)
    with pytest.raises(ValueError):
        null.steps(LINEAR[1:])


@pytest.mark.parametrize("flip", [False, True])
def test_output_change_takes_the_larger_end(flip):
    vx = np.linspace(0.15, 0.55, 41)
    current = 1.5 * UA * (1 + np.where(vx < 0.35, -0.04, 0.02) * np.abs(vx - 0.35) / 0.2)
    if flip:
        current = 1.5 * UA * (1 + np.where(vx < 0.35, 0.02, -0.04) * np.abs(vx - 0.35) / 0.2)
    assert null.output_change(vx, current) == pytest.approx(4.0, rel=1e-9)
    assert null.output_change(vx, -current) == pytest.approx(4.0, rel=1e-9)


def test_output_change_rejects_bad_sweeps():
    vx = np.linspace(0.15, 0.55, 41)
    with pytest.raises(ValueError):
        null.output_change(vx[::-1], np.ones(41))
    with pytest.raises(ValueError):
        null.output_change(vx, np.ones(40))
    with pytest.raises(ValueError):
        null.output_change(vx, np.zeros(41))


# CODES

@pytest.mark.parametrize("code, bits", [(0, [0, 0, 0, 0, 0]), (5, [0, 0, 1, 0, 1]), (-12, [1, 1, 1, 0, 0]),
                                        (-1, [1, 0, 0, 0, 1]), (15, [0, 1, 1, 1, 1])])
def test_code_bits(code, bits):
    assert null.code_bits(code) == bits


@pytest.mark.parametrize("code", [16, -16])
def test_code_bits_out_of_range(code):
    with pytest.raises(ValueError):
        null.code_bits(code)


# SWEEP FILES

CASES = Path(__file__).resolve().parent / "cases"


def sweep_folder(folder, odd=None, odd_file=None):
    for case, *_ in null.cases():
        source = odd_file if case == odd else "null_sweep.dat"
        if source:
            (folder / f"{case}.dat").write_text((CASES / source).read_text())
    return folder


def test_sweeps_take_the_shunt_back_out(tmp_path):
    found = null.read_sweeps(sweep_folder(tmp_path), "case")
    assert found["dac"].shape == (31, 41)
    assert np.allclose(found["dac"], 100e-9, rtol=1e-6, atol=0)
    assert np.allclose(found["off_sink"], 100e-9, rtol=1e-6, atol=0)
    assert found["vx"][0] == pytest.approx(0.15) and found["vx"][-1] == pytest.approx(0.55)


@pytest.mark.parametrize("case", ["c0", "c30", "off_source"])
def test_short_sweep_raises(tmp_path, case):
    with pytest.raises(null.SimulationError):
        null.read_sweeps(sweep_folder(tmp_path, case, "null_sweep_short.dat"), "case")


def test_missing_sweep_raises(tmp_path):
    with pytest.raises(null.SimulationError):
        null.read_sweeps(sweep_folder(tmp_path, "c15", None), "case")


def test_shunts_at_vx_counts_channel_terminals():
    text = (".subckt leakdac VX A VDD VSS\nN1 VX A M VSS nmos_lvt nfin=1 l=20n\nN2 M A VX VDD pmos_lvt nfin=1 l=20n\n"
            "N3 M VX VSS VSS nmos_lvt nfin=1 l=20n $ gate only\nCW1 M VSS {cwire}\n.ends leakdac\n")
    assert null.shunts_at_vx(text) == 3


def test_sweeps_scale_the_shunt_share(tmp_path):
    found = null.read_sweeps(sweep_folder(tmp_path), "case", shunts=3)
    assert np.allclose(found["dac"][0], 100e-9 + 2 * found["vx"] / null.RSHUNT, rtol=1e-6, atol=0)
