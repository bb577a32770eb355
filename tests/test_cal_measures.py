import sys
from pathlib import Path

import numpy as np
import pytest

CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import cal  # noqa: E402
from measure import MeasureError  # noqa: E402

NS = 1e-9
PS = 1e-12
MV = 1e-3
VDD = 0.7
TIME = np.arange(18001) * PS  # 0 to 18 ns
NETLIST = CASES / "calramp_small.sp"


@pytest.fixture(autouse=True)
def typical_corner(monkeypatch):
    for name in ("CORNER", "VDD", "TEMP", "RSCALE", "CSCALE", "CWIRE", "NETLIST", "HEADER"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)


def wave(corners):
    """A wave on TIME through (time in ns, fraction of VDD) corners."""
    times, levels = np.array(corners, dtype=float).T
    return np.interp(TIME, times * NS, levels * VDD)


def comparator_run(outs=(1, 0, 1)):
    """CLK rising at 1, 5, 9, 13 and 17 ns, OUT settling 1 ns after the rises at 5, 9 and 13 ns."""
    clock = [(0, 0)]
    for rise in (1, 5, 9, 13, 17):
        clock += [(rise - 0.01, 0), (rise + 0.01, 1), (rise + 1.99, 1), (rise + 2.01, 0)]
    out = [(0, 0)]
    for rise, bit in zip((5, 9, 13), outs):
        out += [(rise + 0.99, 0), (rise + 1.01, bit), (rise + 2.99, bit), (rise + 3.01, 0)]
    return {
        "time": TIME,
        "v(clk)": wave(clock),
        "v(out)": wave(out),
        "v(chop)": wave([(0, 0), (8.99, 0), (9.01, 1), (18, 1)]),
        "v(vramp)": 0.1 + 0.01 * TIME / NS,
        "v(vr)": 0.3 - 0.002 * TIME / NS,
    }


def decision_set(direct, swapped, dropped=False):
    """Decisions as decisions() gives them: direct ones from 5 ns, swapped ones from 23.5 ns.

    The first swapped decision falls inside the settling period after CHOP changes.
    """
    times = np.concatenate([5 + 4 * np.arange(len(direct)), 23.5 + 4 * np.arange(len(swapped) + 1)]) * NS
    return {
        "time": times,
        "chop": np.array([False] * len(direct) + [True] * (len(swapped) + 1)),
        "out": np.array(list(direct) + [dropped] + list(swapped), dtype=bool),
    }


def offset_ramp(out_of_difference):
    """Thirteen decisions on a ramp from 6 mV below VR to 6 mV above in 1 mV steps."""
    vr = np.full(13, 0.29)
    vramp = vr + np.arange(-6, 7) * MV
    return {"vramp": vramp, "vr": vr, "out": out_of_difference(vramp - vr)}


# DECISIONS

@pytest.mark.parametrize("outs", [(1, 0, 1), (0, 1, 0)])
def test_decisions_sample_after_settling(outs):
    found = cal.decisions(comparator_run(outs), 3 * NS)
    np.testing.assert_allclose(found["time"], np.array([5, 9, 13]) * NS, atol=0.01 * PS)
    np.testing.assert_array_equal(found["out"], np.array(outs, dtype=bool))
    np.testing.assert_array_equal(found["chop"], [False, False, True])
    np.testing.assert_allclose(found["vramp"], 0.1 + 0.01 * np.array([4.98, 8.98, 12.98]), atol=1e-6 * MV)
    np.testing.assert_allclose(found["vr"], 0.3 - 0.002 * np.array([4.98, 8.98, 12.98]), atol=1e-6 * MV)


def test_decisions_need_a_clock_after_settling():
    with pytest.raises(MeasureError):
        cal.decisions(comparator_run(), 14 * NS)
    flat = comparator_run()
    flat["v(clk)"] = np.zeros(TIME.size)
    with pytest.raises(MeasureError):
        cal.decisions(flat, 3 * NS)


@pytest.mark.parametrize("name, change", [
    ("v(clk)", lambda value: np.where(TIME > 7 * NS, np.nan, value)),
    ("v(out)", lambda value: np.where(TIME > 7 * NS, np.nan, value)),
    ("v(chop)", lambda value: np.where(TIME > 7 * NS, np.nan, value)),
    ("v(vramp)", lambda value: np.where(TIME > 7 * NS, np.nan, value)),
    ("v(vr)", lambda value: np.where(TIME > 7 * NS, np.nan, value)),
    ("v(out)", lambda value: value[:-1]),
    ("v(vr)", lambda value: value[:-1]),
])
def test_decisions_reject_a_garbled_signal(name, change):
    data = comparator_run()
    data[name] = change(data[name])
    with pytest.raises(ValueError):
        cal.decisions(data, 3 * NS)


def test_decisions_need_every_signal():
    data = comparator_run()
    del data["v(vramp)"]
    with pytest.raises(KeyError):
        cal.decisions(data, 3 * NS)


# BELOW FRACTION

@pytest.mark.parametrize("dropped", [False, True])
def test_below_fraction_for_each_chop(dropped):
    # direct, OUT low means below; swapped, OUT high means below, after the first decision is dropped
    found = decision_set([False, False, True, False], [True, True, False], dropped)
    assert cal.below_fraction(found, False) == pytest.approx(0.75, abs=1e-12)
    assert cal.below_fraction(found, True) == pytest.approx(2 / 3, abs=1e-12)


@pytest.mark.parametrize("found, chop", [
    (decision_set([False], [True, True]), False),
    (decision_set([False, False], [True]), True),
    (decision_set([], []), False),
    ({"time": np.array([5, 9, 13]) * NS, "chop": np.zeros(3, dtype=bool), "out": np.array([0, 1, 0])}, False),
    ({"time": np.array([27, 31, 35]) * NS, "chop": np.ones(3, dtype=bool), "out": np.array([0.0, 0.7, 0.7])}, True),
    ({"time": np.array([5, 9, 13]) * NS, "chop": np.zeros(3, dtype=bool), "out": np.zeros(2, dtype=bool)}, False),
    ({"time": np.array([27, 31]) * NS, "chop": np.ones(3, dtype=bool), "out": np.zeros(3, dtype=bool)}, True),
])
def test_below_fraction_rejects_bad_input(found, chop):
    with pytest.raises((ValueError, IndexError)):
        cal.below_fraction(found, chop)


# FIRST BELOW

def test_first_below_of_a_monotonic_scan():
    fractions = {10: 0.0, 11: 0.25, 12: 0.75, 13: 1.0}
    assert cal.first_below(fractions) == (12, "")
    assert cal.first_below(dict(reversed(fractions.items()))) == (12, "")
    assert cal.first_below({11: 0.4, 12: 0.5}) == (12, "")


@pytest.mark.parametrize("fractions, code", [
    ({10: 0.0, 11: 1.0, 12: 0.0, 13: 1.0}, 13),
    ({10: 0.0, 11: 0.0, 12: 1.0, 13: 1.0}, 12),
    ({10: 1.0, 11: 0.0, 12: 1.0, 13: 1.0}, 12),
    ({10: 0.0, 11: 1.0}, 11),
])
def test_first_below_takes_the_last_change(fractions, code):
    assert cal.first_below(fractions) == (code, "")


def test_first_below_reports_an_open_bracket():
    assert cal.first_below({9: 0.6, 10: 1.0}) == (9, "low")
    assert cal.first_below({10: 1.0, 11: 0.0}) == (None, "high")
    assert cal.first_below({10: 1.0, 11: 0.4}) == (None, "high")


@pytest.mark.parametrize("fractions", [{}, {10: np.nan, 11: 1.0}, {10: 0.0, 11: 1.5}, {10: -0.1, 11: 1.0}])
def test_first_below_rejects_bad_input(fractions):
    with pytest.raises(MeasureError):
        cal.first_below(fractions)


# FLIP VOLTAGE

@pytest.mark.parametrize("out_of_difference, flip", [
    (lambda difference: difference > 2.5 * MV, 2.5 * MV),
    (lambda difference: difference < -3.5 * MV, -3.5 * MV),
])
def test_flip_voltage_is_halfway_between_decisions(out_of_difference, flip):
    assert cal.flip_voltage(offset_ramp(out_of_difference)) == pytest.approx(flip, abs=1e-9)


def test_flip_voltage_on_an_uneven_ramp():
    found = offset_ramp(lambda difference: difference > 0.5 * MV)
    found["vramp"][7] += 2 * MV
    assert cal.flip_voltage(found) == pytest.approx(1.5 * MV, abs=1e-9)


@pytest.mark.parametrize("change", [
    lambda found: found.update(out=np.zeros(13, dtype=bool)),
    lambda found: found.update(out=np.ones(13, dtype=bool)),
    lambda found: found["out"].__setitem__(2, True),
    lambda found: found["vramp"].__setitem__(10, np.nan),
    lambda found: found.update(out=found["out"][:-1]),
    lambda found: found.update(vr=found["vr"][:-1]),
    lambda found: found.update(out=np.where(found["out"], 0.7, 0.0)),
])
def test_flip_voltage_rejects_bad_input(change):
    found = offset_ramp(lambda difference: difference > 2.5 * MV)
    change(found)
    with pytest.raises(ValueError):
        cal.flip_voltage(found)


# ELEMENT VALUE

@pytest.mark.parametrize("corner, capacitance, resistance", [("tt", 50e-15, 32e3), ("ss", 55e-15, 38.4e3)])
def test_element_value_is_scaled_by_corner(monkeypatch, corner, capacitance, resistance):
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    text = "CAB capa VSS {10f*cscale}\nca capa VSS {50F*CSCALE} $ ramp\nRVR10 a b {1k*rscale}\nRVR1 vrc vrh {32k*rscale}\n"
    assert cal.element_value(text, "CA") == pytest.approx(capacitance, rel=1e-12)
    assert cal.element_value(text, "RVR1") == pytest.approx(resistance, rel=1e-12)
    assert cal.element_value("RVR2 vrh VSS {210*rscale}\n", "RVR2") == pytest.approx(resistance / 32e3 * 210, rel=1e-12)


@pytest.mark.parametrize("text", [
    "",
    "CA capa VSS 50f\n",
    "CA capa VSS {50f}\n",
    "CA capa VSS {50u*cscale}\n",
    "CA capa VSS {50f*cwire}\n",
    "CA capa VSS {50f*cscale*2}\n",
    "* CA capa VSS {50f*cscale}\n",
    "CA capa VSS {5.0.1f*cscale}\n",
    "CA capa VSS {50f*cscale}\nCA capb VSS {60f*cscale}\n",
    "CA capa VSS {60f*cscale}\nCA capb VSS {50f*cscale}\n",
])
def test_element_value_rejects_a_missing_or_garbled_element(text):
    with pytest.raises((SystemExit, ValueError)):
        cal.element_value(text, "CA")


# MIRROR UNITS

def test_mirror_units_counts_unit_devices_on_a_drain():
    text = NETLIST.read_text() + "\n".join([
        "NMX1 icn IREF VSS VSS nmos_lvt nfin=4 l=40n",
        "NMX2 icn IREF VSS VSS nmos_lvt nfin=20 l=40n",
        "NMX3 icnb IREF VSS VSS nmos_lvt nfin=2 l=40n",
        "*NMX4 icn IREF VSS VSS nmos_lvt nfin=2 l=40n",
        "NMX5 icn IREFB VSS VSS nmos_lvt nfin=2 l=40n",
        "NMX6 icn IREF VSS VSS nmos_lvt nfin=2 l=20n",
    ]) + "\n"
    assert cal.mirror_units(text, "icn") == 9  # the vcm decoy holds one more
    assert cal.mirror_units(text, "ivn") == 1
    assert cal.mirror_units(text, "icc") == 1


@pytest.mark.parametrize("text, drain", [
    ("", "icn"),
    ("NMI1 icn IREF VSS VSS nmos_lvt nfin=2 l=40n\n", "ivn"),
    ("NMI1 ivn IREF VSS VSS pmos_lvt nfin=2 l=40n\n", "ivn"),
    ("NMIE2 gv CALSEL ivn VSS nmos_lvt nfin=2 l=20n\n", "ivn"),
])
def test_mirror_units_rejects_a_missing_mirror(text, drain):
    with pytest.raises(SystemExit):
        cal.mirror_units(text, drain)


# BALANCE CODE

@pytest.mark.parametrize("corner, code", [("tt", 12.0), ("ss", 2 * 20 / 1.32 - 28), ("ff", 2 * 20 / 0.72 - 28)])
def test_balance_code_from_the_netlist(monkeypatch, corner, code):
    # 8 units of 9 uA over 4 ns into 50 fF meet 9 uA into 32 kohm at n = 20
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(NETLIST))
    assert cal.balance_code() == pytest.approx(code, abs=1e-9)


@pytest.mark.parametrize("old, new", [
    ("CB capb VSS {50f*cscale}", "CB capb VSS {55f*cscale}"),
    ("CB capb VSS {50f*cscale}", "CB capb VSS 50f"),
    ("RVR2 vrh VSS {500*rscale}", "RVR2 vrh VSS 500"),
    ("CA capa VSS {50f*cscale}", "CA capa VSS {50f*cscale}\nCA capc VSS {40f*cscale}"),
    ("NMI9 ivn", "NMI9 ivx"),
    (".subckt calramp REF", ".subckt calramp2 REF"),
    (".ends calramp\n", ""),
])
def test_balance_code_rejects_a_garbled_netlist(monkeypatch, tmp_path, old, new):
    text = NETLIST.read_text()
    assert old in text
    path = tmp_path / "calramp.sp"
    path.write_text(text.replace(old, new))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(path))
    with pytest.raises(SystemExit):
        cal.balance_code()


def test_balance_code_needs_the_netlist(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "missing.sp"))
    with pytest.raises(FileNotFoundError):
        cal.balance_code()
