import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import blocks  # noqa: E402
import measure  # noqa: E402
from model.loop import figures_from_params  # noqa: E402
from model.params import nominal  # noqa: E402
from model.timedomain import NullResult, RampResult  # noqa: E402

VCTRL = np.linspace(0.0, 0.7, 15)


# PUMP

def test_pump_tables_keep_the_sign_and_take_off_the_idle_current():
    idle = np.full_like(VCTRL, 2e-9)
    up = 72e-6 + idle
    down = -70e-6 + idle
    ip_up, ip_dn, rest = blocks.pump_tables((VCTRL, up), (VCTRL, down), (VCTRL, idle))
    assert ip_up[7][1] == pytest.approx(72e-6)
    assert ip_dn[7][1] == pytest.approx(70e-6)
    assert rest == pytest.approx(2e-9)


def test_swapped_pump_gives_negative_tables():
    ip_up, ip_dn, _ = blocks.pump_tables((VCTRL, np.full_like(VCTRL, -72e-6)),
                                         (VCTRL, np.full_like(VCTRL, 72e-6)),
                                         (VCTRL, np.zeros_like(VCTRL)))
    assert all(current < 0 for _, current in ip_up)
    assert all(current < 0 for _, current in ip_dn)


def test_pump_tables_refuse_unequal_sweeps():
    with pytest.raises(measure.MeasureError):
        blocks.pump_tables((VCTRL, np.ones_like(VCTRL)), (VCTRL[:-1], np.ones(14)), (VCTRL, np.zeros_like(VCTRL)))


def test_pump_deck_holds_the_cells_with_parallel_copies_merged(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    deck = blocks.pump_deck(True, False)
    assert ".subckt cp" in deck.lower() and ".subckt bias" in deck.lower()
    assert "m=" in deck and "spice/cp.sp" not in deck
    monkeypatch.setenv("SIGNOFF_NETLIST", "/nonexistent/netlist.sp")
    with pytest.raises(blocks.spicerun.SimulationError):
        blocks.pump_deck(True, False)


# MULTIPLIER

def test_series_rc_of_a_known_impedance():
    frequency = np.logspace(5, 7, 21)
    impedance = 110.0 + 1 / (2j * np.pi * frequency * 384e-12)
    resistance, capacitance = blocks.series_rc(frequency, 1 / impedance)
    assert resistance == pytest.approx(110.0, rel=1e-3)
    assert capacitance == pytest.approx(384e-12, rel=1e-3)


def test_series_rc_refuses_an_inductive_or_short_sweep():
    frequency = np.logspace(5, 7, 21)
    with pytest.raises(measure.MeasureError):
        blocks.series_rc(frequency, 1 / (10 + 2j * np.pi * frequency * 1e-6))
    with pytest.raises(measure.MeasureError):
        blocks.series_rc(frequency[:5], 1 / (1 / (2j * np.pi * frequency[:5] * 1e-12)))


def test_vcm_deck_merges_the_bank_legs(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    deck = blocks.vcm_deck(12, True, ".op\n")
    merged = [line for line in deck.splitlines() if line[:1].upper() == "N" and "m=" in line]
    assert merged and ".subckt vcm" in deck.lower()


def test_bank_legs_add():
    ca = 19.2e-12
    single = {0: 14 * ca, 1: 14.5 * ca, 2: 15 * ca, 4: 16 * ca, 8: 18 * ca, 16: 22 * ca}
    ratios = blocks.superposed_ratios(single, ca)
    assert ratios[0] == pytest.approx(14)
    assert ratios[12] == pytest.approx(20)
    assert ratios[31] == pytest.approx(29.5)


# LOCK WINDOW

def rows(errors, flagged):
    result = []
    for error, flag in zip(errors, flagged):
        result.append({"error_ps": error, "early": flag and error < 0, "late": flag and error > 0})
    return result


def test_window_threshold_is_the_midpoint_of_the_bracket():
    lag = rows([40, 50, 60, 70, 80], [False, False, False, True, True])
    assert blocks.window_threshold(lag, 1) == pytest.approx(65e-12)
    lead = rows([-40, -50, -60, -70, -80], [False, False, True, True, True])
    assert blocks.window_threshold(lead, -1) == pytest.approx(55e-12)


def test_window_threshold_refuses_the_wrong_side_and_no_bracket():
    wrong = [{"error_ps": 80, "early": True, "late": False}, {"error_ps": 40, "early": False, "late": False}]
    with pytest.raises(measure.MeasureError):
        blocks.window_threshold(wrong, 1)
    with pytest.raises(measure.MeasureError):
        blocks.window_threshold(rows([40, 50, 60], [False, False, False]), 1)
    with pytest.raises(measure.MeasureError):
        blocks.window_threshold(rows([40, 50, 60, 70], [False, True, False, True]), 1)


def fake_window(monkeypatch, lead_drift=0.0):
    """Runs that put FB 3 ps late at the pins (lead_drift more in the leading run), flag LATE past
    65 ps and EARLY past 55 ps, and overlap 40 ps at zero error and 52 ps elsewhere."""
    def window_run(name, errors_ps, seed=None):
        offset = 3.0 + (lead_drift if name == "window_lead" else 0.0)
        result = []
        for requested in errors_ps:
            error = requested + offset
            result.append({"error_ps": error, "early": error < -55, "late": error > 65,
                           "up_ps": 0.0, "dn_ps": 0.0, "overlap_ps": 40.0 if abs(error) < 1 else 52.0})
        return result, offset
    monkeypatch.setattr(blocks, "window_run", window_run)


def test_lock_window_gives_both_thresholds_and_the_reset_pulse(monkeypatch):
    fake_window(monkeypatch)
    lag, lead, pulse, offset = blocks.lock_window()
    assert offset == pytest.approx(3.0)
    assert lag == pytest.approx(68e-12)
    assert lead == pytest.approx(60e-12)
    assert pulse == pytest.approx(40e-12)


def test_lock_window_refuses_a_reset_cycle_away_from_zero(monkeypatch):
    fake_window(monkeypatch, lead_drift=2.0)
    with pytest.raises(measure.MeasureError):
        blocks.lock_window()


# RAMP

def test_ramp_worst_in_both_orders():
    first = RampResult(0.20, 0.40, 0, 1, 10, True)
    second = RampResult(0.25, 0.50, 1, 0, 10, True)
    for results in ([first, second], [second, first]):
        worst = blocks.ramp_worst(results)
        assert worst["ramp_vctrl_min_v"] == 0.20
        assert worst["ramp_vctrl_max_v"] == 0.50
        assert worst["ramp_band_changes"] == 1
        assert worst["ramp_lock_losses"] == 1
    with pytest.raises(measure.MeasureError):
        blocks.ramp_worst([])


def test_ratio_ends_hold_both_lock_bands_at_both_ends(monkeypatch):
    # the search at N = 14 ends on band 20 cold and 21 hot, so each end needs both tables
    chosen = {-40.0: 20, 125.0: 21}
    tuned = []

    def search(params, temperature, name, start=None, divide=16):
        assert divide == 14
        tables = dict(start)
        tables[chosen[temperature]] = [(v, 3.5e9 + v) for v in blocks.LOCK_VCTRLS]
        return tables, [16, chosen[temperature]], chosen[temperature]

    def tune(points, temperature, name):
        tuned.append((temperature, sorted(points)))
        return {band: [(v, 3.5e9 + v) for v in vctrls] for band, vctrls in points.items()}

    monkeypatch.setattr(blocks, "tune_for_search", search)
    monkeypatch.setattr(blocks, "tune", tune)
    plan = nominal()
    end = blocks.with_bands(plan, {16: [(0.35, 3.2e9)], 8: [(0.35, 4.1e9)]})
    cold, hot = blocks.ratio_ends(plan, (end, end), {30: [(0.35, 3.4e9)]}, 125.0, 14)
    assert sorted(tuned) == [(-40.0, [21]), (125.0, [20])]
    for end in (cold, hot):
        assert len(end.bands[20]) == len(end.bands[21]) == len(blocks.LOCK_VCTRLS)
    assert 30 in hot.bands and 30 not in cold.bands


# COLD START

def test_slowest_start_in_both_orders_and_never():
    assert blocks.slowest_start([1.0e-6, 1.5e-6], 8e-6) == 1.5e-6
    assert blocks.slowest_start([1.5e-6, 1.0e-6], 8e-6) == 1.5e-6
    assert blocks.slowest_start([1.0e-6, None], 8e-6) == 8e-6
    with pytest.raises(measure.MeasureError):
        blocks.slowest_start([], 8e-6)


def test_a_ramp_that_never_locked_counts_as_a_loss():
    results = [RampResult(0.0, 0.001, 0, 0, 2, False), RampResult(0.3, 0.4, 0, 0, 4, True)]
    assert blocks.ramp_worst(results)["ramp_lock_losses"] == 1


# PUMP AND BIAS UNDER MISMATCH

def seed(bw=6.0, peaking=0.2, acq=8.0, pm=54.0, ip_r1=-2.0):
    return {"bw_narrow_mhz": bw, "peaking_db": peaking, "bw_acq_mhz": acq, "pm_acq_deg": pm, "ip_r1_error_pct": ip_r1}


def test_seeds_worst_in_both_orders():
    first = seed(bw=5.5, peaking=0.3, acq=7.5, pm=56.0, ip_r1=+4.0)
    second = seed(bw=6.5, peaking=0.1, acq=8.5, pm=52.0, ip_r1=-6.0)
    for seeds in ([first, second], [second, first]):
        worst = blocks.seeds_worst(seeds)
        assert worst["bw_narrow_seeds_min_mhz"] == 5.5
        assert worst["bw_narrow_seeds_max_mhz"] == 6.5
        assert worst["peaking_seeds_db"] == 0.3
        assert worst["bw_acq_seeds_mhz"] == 8.5
        assert worst["pm_acq_seeds_deg"] == 52.0
        assert worst["ip_r1_seeds_error_pct"] == -6.0


def test_ip_r1_worst_keeps_the_sign_of_the_larger_error():
    assert blocks.signed_worst([-3.0, 5.0]) == 5.0
    assert blocks.signed_worst([5.0, -3.0]) == 5.0
    assert blocks.signed_worst([3.0, -5.0]) == -5.0
    assert blocks.signed_worst([-5.0, 3.0]) == -5.0


@pytest.mark.parametrize("broken", [[], [seed(), {"bw_narrow_mhz": 6.0}], [seed(pm=float("nan"))], [seed(ip_r1=None)]])
def test_seeds_worst_refuses_missing_or_garbled_seeds(broken):
    with pytest.raises(measure.MeasureError):
        blocks.seeds_worst(broken)


def test_signed_worst_refuses_nothing_or_not_finite():
    with pytest.raises(measure.MeasureError):
        blocks.signed_worst([])
    with pytest.raises(measure.MeasureError):
        blocks.signed_worst([1.0, float("inf")])


def test_current_slope_of_a_known_line():
    assert blocks.current_slope([0.30, 0.40], [400e-6, 405e-6]) == pytest.approx(50e-6)
    assert blocks.current_slope(np.array([0.30, 0.40]), np.array([100e-6, 110e-6])) == pytest.approx(100e-6)


@pytest.mark.parametrize("vctrl, current", [([0.40, 0.30], [400e-6, 405e-6]), ([0.30, 0.40], [405e-6, 400e-6]),
                                            ([0.30], [400e-6]), ([0.30, 0.40], [400e-6]),
                                            ([0.30, 0.40], [400e-6, float("nan")])])
def test_current_slope_refuses_a_falling_short_or_garbled_sweep(vctrl, current):
    with pytest.raises(measure.MeasureError):
        blocks.current_slope(vctrl, current)


def test_kv_scale_moves_the_slope_and_keeps_the_pivot():
    params = nominal()
    scaled = blocks.with_kv_scale(params, 1.2, 0.35)
    assert scaled.kv_at(10, 0.35) == pytest.approx(1.2 * params.kv_at(10, 0.35))
    assert scaled.frequency_at(10, 0.35) == pytest.approx(params.frequency_at(10, 0.35))
    assert scaled.frequency_at(10, 0.45) > params.frequency_at(10, 0.45)


def test_seed_figures_follow_the_seed_pump_and_kv():
    params = nominal()
    same = blocks.seed_figures(params, (params.ip_up, params.ip_dn, 0.0), 1.0, 10, 12)
    assert same["bw_narrow_mhz"] == pytest.approx(figures_from_params(params, 10, 16, 12)["bw_narrow_mhz"])
    assert same["ip_r1_error_pct"] == pytest.approx(0.0, abs=1e-9)
    low = [(v, 0.9 * i) for v, i in params.ip_up]
    weaker = blocks.seed_figures(params, (low, low, 0.0), 1.0, 10, 12)
    assert weaker["ip_r1_error_pct"] == pytest.approx(-10.0)
    assert weaker["bw_narrow_mhz"] < same["bw_narrow_mhz"]
    slower = blocks.seed_figures(params, (params.ip_up, params.ip_dn, 0.0), 0.8, 10, 12)
    assert slower["kv_ghz_per_v"] == pytest.approx(0.8 * same["kv_ghz_per_v"])
    assert slower["ip_r1_error_pct"] == pytest.approx(0.0, abs=1e-9)


def test_seeded_netlists_draw_each_cell_from_its_own_stream(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    text, streams = blocks.seeded_netlist(2)
    assert streams["bias"] != streams["cp"] and streams["bias"][0] == streams["cp"][0] == 2
    assert ".subckt bias" in text and ".subckt cp" in text and "m=" not in text
    offsets = [float(word.split("=")[1]) for word in text.split() if word.startswith("delvtrand=")]
    assert len(offsets) > 500 and 0.008 < np.std(offsets) < 0.012
    nominal_text, streams = blocks.seeded_netlist(None)
    assert streams == {"bias": None, "cp": None}
    assert all(word == "delvtrand=0" for word in nominal_text.split() if word.startswith("delvtrand="))


def test_seeded_pump_deck_drives_each_copy_as_its_case():
    deck = blocks.seeded_pump_deck("* seeded part\n")
    pumps = {line.split()[0]: line.split()[1:5] for line in deck.splitlines() if line.startswith("XCP")}
    # UP UPB DN DNB: the up copy sources, the down copy sinks, the idle copy does neither
    assert pumps == {"XCPup": ["vdd", "0", "0", "vdd"], "XCPdown": ["0", "vdd", "vdd", "0"],
                     "XCPidle": ["0", "vdd", "0", "vdd"]}
    assert all(f"VM{case} out{case} vctrl 0" in deck for case in ("up", "down", "idle"))
    assert "XBIAS vbias " in deck and ".dc VCTRL 0 {vdd}" in deck


# MULTIPLIER LEAK UNDER MISMATCH

CASES = Path(__file__).resolve().parent / "cases"


def test_leak_currents_from_the_printed_lines():
    acquisition, found = blocks.leak_currents((CASES / "blocks_leak_ok.log").read_text())
    assert acquisition == pytest.approx(12.1e-9)
    assert found[4] == pytest.approx(-130e-9) and found[31] == pytest.approx(-130e-9)
    assert sorted(found) == sorted(blocks.LEAK_RUN_CODES)


@pytest.mark.parametrize("name", ["blocks_leak_missing.log", "blocks_leak_twice.log", "blocks_leak_garbled.log"])
def test_leak_currents_refuse_a_bad_log(name):
    with pytest.raises(measure.MeasureError):
        blocks.leak_currents((CASES / name).read_text())


def test_leak_by_code_adds_the_legs_and_checks_them():
    single = {0: -100e-9, 1: -110e-9, 2: -80e-9, 4: -130e-9, 8: -60e-9, 16: -150e-9}
    every = blocks.leak_by_code(single, {12: -90e-9, 31: -130e-9})
    assert len(every) == 32
    # code 12 is bits 4 and 8: -100 - 30 + 40 nA
    assert every[12] == pytest.approx(-90e-9)
    assert every[3] == pytest.approx(-90e-9)
    assert every[16] == pytest.approx(-150e-9)
    with pytest.raises(measure.MeasureError, match="code 12"):
        blocks.leak_by_code(single, {12: -120e-9})


def test_line_current_must_be_positive():
    assert blocks.line_current(np.array([2.02e-6, 2.03e-6])) == pytest.approx(2.02e-6)
    for bad in (np.array([]), np.array([-2e-6]), np.array([np.nan])):
        with pytest.raises(measure.MeasureError):
            blocks.line_current(bad)


def test_seeded_detector_replaces_the_pfd(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    deck = blocks.pfd.deck(np.array([1e-9, 5e-9]), 7e-9)
    seeded = blocks.seeded_detector(deck, 3)
    assert ".subckt pfd_seeded " in seeded and "XPFD ref fb up upb dn dnb vdd 0 pfd_seeded\n" in seeded
    assert "xpfd.xup_x" in seeded and "xpfd.xup.x" not in seeded and "xpfd.xdn_x" in seeded
    assert seeded.count("delvtrand=") > 10
    # the same seed draws the same offsets, another seed others
    assert blocks.seeded_detector(deck, 3) == seeded and blocks.seeded_detector(deck, 4) != seeded
    with pytest.raises(measure.MeasureError):
        blocks.seeded_detector(deck.replace("vdd 0 pfd\n", "vdd 0 pfd2\n"), 3)


# SEEDED PARTS IN THE MODEL

def part(leak=-0.35e-6, idle=5e-9, up=72e-6, down=72e-6):
    ip_up = [(0.0, up), (0.7, up)]
    ip_dn = [(0.0, down), (0.7, down)]
    return {"tables": (ip_up, ip_dn, idle), "gain": 1.0, "ibv": 2e-6, "leak": 1e-9,
            "leak_narrow": [leak] * 32, "dac": [], "reset_pulse": 0.0, "skew_ps": 0.0}


def test_seeded_params_take_the_part_and_the_idle_pump():
    given = part(up=80e-6)
    given["reset_pulse"] = 45e-12
    seeded = blocks.seeded_params(nominal(), given, 1.1, 0.35)
    assert seeded.reset_pulse == pytest.approx(45e-12)
    assert seeded.leak == pytest.approx(6e-9)
    assert seeded.leak_narrow[7] == pytest.approx(-0.345e-6)
    assert seeded.pump_up(0.35) == pytest.approx(80e-6)
    assert seeded.kv_at(10, 0.35) == pytest.approx(1.1 * 3e9)
    assert seeded.leak_at(True, False, 12, 2) == pytest.approx(-0.145e-6)
    short = part()
    short["leak_narrow"] = [0.0] * 31
    with pytest.raises(ValueError):
        blocks.seeded_params(nominal(), short, 1.0, 0.35)


def test_seed_model_nulls_a_known_leak():
    job = blocks.seeded_jobs([part(idle=0.0)], 1.0, {16: (nominal(), 10)})[0]
    result = blocks.seed_model(job)
    assert result["seed"] == blocks.SEEDS[0] and result["divide"] == 16
    null = result["null"]
    assert null.codes == (3, 4) and null.settled
    assert null.before * 1e12 == pytest.approx(19.4, abs=0.3)
    assert null.after * 1e12 == pytest.approx(2.85, abs=0.2)
    assert all(start is not None and start < 2e-6 for start in result["starts"])


def null(before, after, cal_fail=False, settled=True):
    return NullResult(before=before, after=after, codes=(0, 1), settled=settled, cal_fail=cal_fail,
                             lock_losses=0, frames=3, ncode=12)


def ramp(losses=0, changes=0, locked=True):
    return RampResult(vctrl_min=0.3, vctrl_max=0.4, band_changes=changes, lock_losses=losses, band=10,
                      locked_at_start=locked)


@pytest.mark.parametrize("order", [1, -1])
def test_seeded_worst_takes_the_worst_in_both_orders(order):
    results = [
        {"starts": [1.0e-6, 1.2e-6], "null": null(30e-12, -4e-12), "ramps": [ramp(), ramp(changes=1)]},
        {"starts": [None, 0.9e-6], "null": null(-41e-12, 3e-12, cal_fail=True), "ramps": [ramp(losses=2), ramp(locked=False)]},
        {"starts": [1.1e-6], "null": null(12e-12, 5e-12), "ramps": []},
    ][::order]
    figures = blocks.seeded_worst(results, 8e-6)
    assert figures["cold_start_seeded_us"] == pytest.approx(8.0)
    assert figures["offset_before_null_ps"] == pytest.approx(-41.0)
    assert figures["offset_after_null_ps"] == pytest.approx(5.0)
    assert figures["null_end_codes_seeded"] == 1
    assert figures["ramp_lock_losses_seeded"] == 3
    assert figures["ramp_band_changes_seeded"] == 1


def test_seeded_worst_without_ramps_and_with_nothing():
    figures = blocks.seeded_worst([{"starts": [2.5e-6], "null": null(1e-12, -2e-12, settled=False), "ramps": []}], 8e-6)
    assert figures["cold_start_seeded_us"] == pytest.approx(2.5)
    assert figures["null_end_codes_seeded"] == 1
    assert "ramp_lock_losses_seeded" not in figures
    with pytest.raises(measure.MeasureError):
        blocks.seeded_worst([], 8e-6)
    with pytest.raises(measure.MeasureError):
        blocks.seeded_worst([{"starts": [1e-6], "null": null(float("nan"), 0.0), "ramps": []}], 8e-6)


# NULL DAC UNDER MISMATCH

def test_dac_currents_by_code():
    found = blocks.dac_currents((CASES / "blocks_dac_ok.log").read_text())
    assert sorted(found) == list(range(-15, 16))
    assert found[-8] == pytest.approx(2e-9 - 760e-9) and found[0] == pytest.approx(2e-9)
    assert found[15] == pytest.approx(2e-9 + 15 * 110e-9)


def test_dac_currents_refuse_a_missing_code():
    with pytest.raises(measure.MeasureError, match="dac_minus4"):
        blocks.dac_currents((CASES / "blocks_dac_missing.log").read_text())


def test_dac_commands_set_each_code_once():
    commands = blocks.seeded_dac_commands(0.7)
    assert commands.count("op") == len(blocks.DAC_RUN_CODES) - 1
    assert commands[:2] == ["let dac_minus15 = i(vx)", "print dac_minus15"]
    # LCODE -2 sinks with LMAG1 alone
    at = commands.index("let dac_minus2 = i(vx)")
    assert commands.index("let dac_minus3 = i(vx)") < at < commands.index("let dac_minus1 = i(vx)")
    assert commands[at - 6:at - 1] == ["alter vlsign dc = 0.7", "alter vlmag3 dc = 0", "alter vlmag2 dc = 0",
                                       "alter vlmag1 dc = 0.7", "alter vlmag0 dc = 0"]


def test_dac_deck_puts_the_diode_on_ibv_unless_buffered():
    lines = blocks.seeded_dac_deck(".subckt leakdac\n.ends leakdac\n", 2.5e-6).splitlines()
    assert "IBV 0 ibv 2.500000e-06" in lines and "NBIAS ibv ibv 0 0 nmos_lvt nfin=2 l=40n" in lines
    assert not any(line.startswith("EIBV") for line in lines)


def test_dac_falls_back_to_the_buffered_deck(monkeypatch, tmp_path):
    decks = []

    def run(deck, folder, name, signals=(), commands=()):
        decks.append(name)
        if len(decks) == 1:
            raise blocks.spicerun.SimulationError("trouble with node ibv")
        assert "EIBV ibv 0 ibvref 0 1" in deck.splitlines()
        return (CASES / "blocks_dac_ok.log").read_text(), {}

    monkeypatch.setattr(blocks.null, "part_netlist", lambda seed: "")
    monkeypatch.setattr(blocks.spicerun, "run_deck", run)
    monkeypatch.setattr(blocks, "folder", lambda name: tmp_path)
    dac = blocks.seeded_dac(3, 2.5e-6)
    assert decks == ["dac_seed3", "dac_seed3_buffered"]
    assert dac[15] == pytest.approx(2e-9) and dac[30] == pytest.approx(2e-9 + 15 * 110e-9)


def test_dac_deck_buffers_the_seed_line_onto_ibv():
    deck = blocks.seeded_dac_deck(".subckt leakdac\n.ends leakdac\n", 2.5e-6, buffered=True)
    lines = deck.splitlines()
    assert "IBV 0 ibvref 2.500000e-06" in lines and "EIBV ibv 0 ibvref 0 1" in lines
    assert "NBIAS ibvref ibvref 0 0 nmos_lvt nfin=2 l=40n" in lines
    assert [line for line in lines if line.startswith("XDAC")][0].split()[9] == "ibv"


def test_leak_deck_buffers_the_seed_line_onto_ibv():
    lines = blocks.seeded_leak_deck(".subckt vcm\n.ends vcm\n", 1.5e-6).splitlines()
    assert "IBV 0 ibvref 1.500000e-06" in lines and "EIBV ibv 0 ibvref 0 1" in lines
    assert not any(line.startswith("NBIAS ibv ") for line in lines)
    assert [line for line in lines if line.startswith("XVCM")][0].split()[9] == "ibv"
