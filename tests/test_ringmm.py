import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402
import ringmm  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 250e-12


def phases(skew=None, rounds=4, start=1e-9):
    """Rising edges of PH0 to PH7 at T/8 apart, with skew {phase: seconds} added."""
    skew = skew or {}
    return [start + k * PERIOD / 8 + np.arange(rounds) * PERIOD + skew.get(k, 0.0) for k in range(8)]


# SPACING

def test_even_phases_have_no_error():
    assert np.allclose(ringmm.spacing_errors(phases()), 0, atol=1e-16)


def test_a_late_phase_gives_its_skew_on_both_sides():
    errors = ringmm.spacing_errors(phases({3: 3e-12}))
    assert errors[2] == pytest.approx(3e-12, abs=1e-15)
    assert errors[3] == pytest.approx(-3e-12, abs=1e-15)
    assert measure.worst_abs(errors) == pytest.approx(3e-12, abs=1e-15)
    early = ringmm.spacing_errors(phases({3: -3e-12}))
    assert early[2] == pytest.approx(-3e-12, abs=1e-15)
    assert early[3] == pytest.approx(3e-12, abs=1e-15)


def test_spacing_wraps_from_ph7_to_ph0():
    errors = ringmm.spacing_errors(phases({7: 3e-12}))
    assert errors[6] == pytest.approx(3e-12, abs=1e-15)
    assert errors[7] == pytest.approx(-3e-12, abs=1e-15)
    assert np.allclose(errors[:6], 0, atol=1e-16)


def test_worst_of_unequal_errors_in_both_orders():
    one = ringmm.spacing_errors(phases({2: 3e-12, 5: -1e-12}))
    other = ringmm.spacing_errors(phases({2: -1e-12, 5: 3e-12}))
    assert measure.worst_abs(one) == pytest.approx(3e-12, abs=1e-15)
    assert measure.worst_abs(other) == pytest.approx(3e-12, abs=1e-15)


def test_spacing_starts_at_the_first_ph0_edge():
    edges = phases()
    edges[5] = np.concatenate([[edges[5][0] - PERIOD], edges[5]])
    assert np.allclose(ringmm.spacing_errors(edges), 0, atol=1e-16)


def test_spacing_refuses_a_missing_phase():
    edges = phases()
    edges[4] = np.array([])
    with pytest.raises(measure.MeasureError):
        ringmm.spacing_errors(edges)
    with pytest.raises(measure.MeasureError):
        ringmm.spacing_errors(phases()[:7])


def test_spacing_refuses_a_dropped_edge_and_swapped_phases():
    edges = phases()
    edges[4] = np.delete(edges[4], 1)
    with pytest.raises(measure.MeasureError):
        ringmm.spacing_errors(edges)
    edges = phases()
    edges[1], edges[2] = edges[2], edges[1]
    with pytest.raises(measure.MeasureError):
        ringmm.spacing_errors(edges)


def test_spacing_refuses_garbled_edges():
    edges = phases()
    edges[2] = edges[2][::-1]
    with pytest.raises(measure.MeasureError):
        ringmm.spacing_errors(edges)
    edges = phases()
    edges[6][1] = np.nan
    with pytest.raises(measure.MeasureError):
        ringmm.spacing_errors(edges)


# SEEDED NETLIST

def test_every_transistor_gets_its_own_offset():
    text = (CASES / "ringmm_cells.sp").read_text()
    netlist, names, offsets = ringmm.seeded_netlist(text, [("XA", "pair"), ("XB", "inv")], seed=3)
    assert names == {"XA": "pair_xa", "XB": "inv_xb"}
    assert sorted(offsets) == ["n.xa.nk1", "n.xa.nx1_n1", "n.xa.nx1_p1", "n.xa.nx2_n1", "n.xa.nx2_p1",
                               "n.xb.nn1", "n.xb.np1"]
    assert len(set(offsets.values())) == 7
    device_lines = [line for line in netlist.splitlines() if line.startswith("N")]
    assert len(device_lines) == 7 and all("delvtrand=" in line for line in device_lines)
    # the nets inside a placed copy are its own, and the ports pass through
    assert "NX1_P1 X1_Y A VDD VDD" not in netlist
    assert "NX1_P1 MID A VDD VDD pmos_lvt nfin=2 l=20n delvtrand=" in netlist
    assert "NX2_N1 Y MID VSS VSS" in netlist
    assert "CX1_W1 MID VSS {cwire}" in netlist


def test_offsets_follow_the_seed():
    text = (CASES / "ringmm_cells.sp").read_text()
    first = ringmm.seeded_netlist(text, [("XA", "pair")], seed=5)
    again = ringmm.seeded_netlist(text, [("XA", "pair")], seed=5)
    other = ringmm.seeded_netlist(text, [("XA", "pair")], seed=6)
    assert first == again
    assert first[2] != other[2]
    values = np.array(list(ringmm.seeded_netlist(text, [(f"X{k}", "pair") for k in range(400)], seed=1)[2].values()))
    assert values.std() == pytest.approx(ringmm.SIGMA, rel=0.1)
    assert abs(values.mean()) < 0.001


def test_seeded_netlist_refuses_bad_input():
    text = (CASES / "ringmm_cells.sp").read_text()
    with pytest.raises(ringmm.NetlistError):
        ringmm.seeded_netlist(text, [("XA", "nokit")], seed=1)
    with pytest.raises(ringmm.NetlistError):
        ringmm.seeded_netlist(text.replace("nfin=1 l=20n", "nfin=1 l=20n delvtrand=0.01"), [("XA", "pair")], seed=1)
    with pytest.raises(ringmm.NetlistError):
        ringmm.seeded_netlist((CASES / "ring_unclosed.sp").read_text(), [("XA", "inv")], seed=1)
    with pytest.raises(ringmm.NetlistError):
        ringmm.seeded_netlist(text.replace("X2 MID Y VDD VSS inv", "X2 MID Y VDD inv"), [("XA", "pair")], seed=1)


def test_instances_point_at_their_copies():
    deck = "XA IN OUT VDD 0 pair\nXB OUT Z VDD 0 inv\nVDD VDD 0 0.7\n"
    assert ringmm.renamed(deck, {"XA": "pair_xa", "XB": "inv_xb"}).splitlines()[:2] == [
        "XA IN OUT VDD 0 pair_xa", "XB OUT Z VDD 0 inv_xb"]


def test_offsets_read_back_from_the_log():
    shown = ringmm.shown_offsets((CASES / "ringmm_show.log").read_text())
    assert shown == {"n.xring.nx1_ps1": pytest.approx(0.0123), "n.xph3.nn2": pytest.approx(-0.00456)}
    assert ringmm.shown_offsets("no show output here") == {}


# TUNING

def three_bands():
    hz = {band: 1 / (0.25e-9 + (band - 4) * 6.25e-12) for band in (3, 4, 5)}
    return ringmm.Tuning(hz, (0.30, 0.35, 0.40), (3.86e9, 4.0e9, 4.14e9))


def test_nominal_ring_stays_at_the_middle():
    band, vctrl = three_bands().setting(1.0)
    assert band == 4 and vctrl == pytest.approx(0.35, abs=1e-3)


def test_a_fast_seed_moves_to_a_heavier_band_and_a_slow_one_to_a_lighter():
    tuning = three_bands()
    band, vctrl = tuning.setting(1.025)
    assert band == 5
    assert 1.025 * tuning.frequency(band, vctrl) == pytest.approx(4e9, rel=1e-3)
    band, vctrl = tuning.setting(0.975)
    assert band == 3
    assert 0.975 * tuning.frequency(band, vctrl) == pytest.approx(4e9, rel=1e-3)
    band, vctrl = tuning.setting(1.01)
    assert band == 4 and vctrl < 0.35
    band, vctrl = tuning.setting(0.99)
    assert band == 4 and vctrl > 0.35


def test_a_seed_far_off_reaches_beyond_the_measured_bands():
    tuning = three_bands()
    assert tuning.frequency(8, 0.35) == pytest.approx(1 / (0.25e-9 + 4 * 6.25e-12))
    band, vctrl = tuning.setting(1.12)
    assert band == 8 or band == 9
    assert 1.12 * tuning.frequency(band, vctrl) == pytest.approx(4e9, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        ringmm.Tuning({4: 4e9}, (0.30, 0.35, 0.40), (3.86e9, 4.0e9, 4.14e9))


# NETLIST SOURCE

def test_netlist_source_reads_includes(monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "ring_include.sp"))
    library = ringmm.subcircuits(ringmm.netlist_source())
    assert sorted(library) == ["inv", "pair"]


def test_netlist_source_refuses_a_missing_file(monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "ring_missing.sp"))
    with pytest.raises(ringmm.NetlistError):
        ringmm.netlist_source()
