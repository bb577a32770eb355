import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import cp  # noqa: E402
from measure import MeasureError  # noqa: E402

UA = 1e-6
VCTRL = np.linspace(0.0, 0.7, 15)  # the 50 mV DC sweep


def flat(changes=None):
    current = np.full(VCTRL.size, 72 * UA)
    for volts, microamps in (changes or {}).items():
        current[np.argmin(np.abs(VCTRL - volts))] = microamps * UA
    return current


# MISMATCH

@pytest.mark.parametrize("swap", [False, True])
def test_mismatch_is_the_worst_point(swap):
    # 1 uA at 0.2 V, 3 uA the other way at 0.5 V; 30 uA off at 0.05 V and 0.65 V lies outside the range
    iup = flat({0.2: 73, 0.05: 102})
    idn = flat({0.5: 75, 0.65: 42})
    if swap:
        iup, idn = idn, iup
    assert cp.mismatch(VCTRL, iup, idn) == pytest.approx(100 * 3 / 73.5, rel=1e-9)


@pytest.mark.parametrize("volts", [0.15, 0.55])
def test_mismatch_counts_the_range_ends(volts):
    assert cp.mismatch(VCTRL, flat({volts: 80}), flat()) == pytest.approx(100 * 8 / 76, rel=1e-9)


def test_mismatch_rejects_bad_input():
    with pytest.raises(MeasureError):
        cp.mismatch(VCTRL, flat(), -flat())
    with pytest.raises(MeasureError):
        cp.mismatch(np.linspace(0.0, 0.7, 3), np.full(3, 72 * UA), np.full(3, 72 * UA))
    with pytest.raises(MeasureError):
        cp.mismatch(VCTRL, flat({0.3: np.nan}), flat())


# VALUE AT A POINT

@pytest.mark.parametrize("order", [1, -1])
def test_at_point_reads_the_sweep(order):
    vctrl = VCTRL[::order]
    current = (10 + 100 * vctrl) * UA
    assert cp.at_point(vctrl, current) == pytest.approx(45 * UA, rel=1e-9)
    assert cp.at_point(vctrl, current, 0.5) == pytest.approx(60 * UA, rel=1e-9)


def test_at_point_rejects_bad_input():
    coarse = np.linspace(0.0, 0.7, 8)
    with pytest.raises(MeasureError):
        cp.at_point(coarse, coarse * UA)
    with pytest.raises(MeasureError):
        cp.at_point(VCTRL, flat()[:10])
    with pytest.raises(MeasureError):
        cp.at_point(np.where(VCTRL < 0.1, np.nan, VCTRL), flat())
    with pytest.raises(ValueError):
        cp.at_point(np.array([]), np.array([]))


# REFERENCE

def test_reference_error_against_9_ua_over_rscale():
    assert cp.reference_error(9e-6, 1.0) == pytest.approx(0.0, abs=1e-9)
    assert cp.reference_error(7.5e-6, 1.2) == pytest.approx(0.0, abs=1e-9)
    assert cp.reference_error(9.9e-6, 1.0) == pytest.approx(10.0)
    assert cp.reference_error(8.1e-6, 0.8) == pytest.approx(-28.0)


@pytest.mark.parametrize("current, rscale", [(0.0, 1.0), (-9e-6, 1.0), (np.nan, 1.0), (9e-6, 0.0)])
def test_reference_error_refuses_a_bad_input(current, rscale):
    with pytest.raises(MeasureError):
        cp.reference_error(current, rscale)
