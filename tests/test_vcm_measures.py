import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import vcm  # noqa: E402

NS = 1e-9
PS = 1e-12
MV = 1e-3
TIME = np.arange(0.0, 20 * NS, 1 * PS)
FREQUENCY = np.logspace(4, 8, 81)  # 20 points a decade, 10 kHz to 100 MHz


def series_current(resistance, capacitance):
    """Current into R in series with C for a 1 V source."""
    return 1 / (resistance + 1 / (2j * np.pi * FREQUENCY * capacitance))


# SERIES MODEL

@pytest.mark.parametrize("resistance, capacitance", [(2.5e3, 384e-12), (300.0, 19.2e-12)])
def test_series_model_recovers_r_and_c(resistance, capacitance):
    current = series_current(resistance, capacitance)
    found = vcm.series_model(FREQUENCY, np.ones(FREQUENCY.size), current, 1e6)
    assert found == pytest.approx((resistance, capacitance), rel=1e-6)


@pytest.mark.parametrize("frequency, current, at", [
    (FREQUENCY, -series_current(2.5e3, 384e-12), 1e6),
    (FREQUENCY, 1 / (2.5e3 + 2j * np.pi * FREQUENCY * 1e-6), 1e6),
    (FREQUENCY, series_current(2.5e3, 384e-12), 1e9),
    (FREQUENCY[::-1], series_current(2.5e3, 384e-12)[::-1], 1e6),
    (np.roll(FREQUENCY, 5), np.roll(series_current(2.5e3, 384e-12), 5), 1e6),
    (FREQUENCY, np.where(FREQUENCY > 1e7, np.nan, series_current(2.5e3, 384e-12)), 1e6),
    (FREQUENCY[:1], series_current(2.5e3, 384e-12)[:1], 1e4),
])
@pytest.mark.filterwarnings("ignore:invalid value:RuntimeWarning")
def test_series_model_rejects_bad_input(frequency, current, at):
    with pytest.raises(ValueError):
        vcm.series_model(frequency, np.ones(frequency.size), current, at)


# SETTLING

@pytest.mark.parametrize("step", [0.1, -0.1])
def test_settle_time_of_an_exponential(step):
    # a 2 ns decay from 100 mV into 5 mV takes 2 ns ln 20, counted from the 1 ns start
    value = 0.35 + step * np.exp(-(TIME - 1 * NS) / (2 * NS))
    value[TIME < 1 * NS] = 0.0
    assert vcm.settle_time(TIME, value, 0.35, 5 * MV, 1 * NS) == pytest.approx(2 * NS * np.log(20), abs=1 * PS)


def test_settle_time_takes_the_last_entry():
    # enters the band at 1.6 ns, leaves at 4.333 ns and is back for good at 5.667 ns
    value = 0.35 + np.interp(TIME, np.array([0, 2, 4, 5, 6]) * NS, np.array([15, 0, 0, 9, 0]) * MV)
    assert vcm.settle_time(TIME, value, 0.35, 3 * MV, 0.0) == pytest.approx(5.6667 * NS, abs=1 * PS)


@pytest.mark.parametrize("value, start", [
    (0.35 + 0.1 * np.exp(-TIME / (10 * NS)), 0.0),
    (np.full(TIME.size, 0.35), 25 * NS),
    (np.where(TIME > 3 * NS, np.nan, 0.35), 0.0),
    (np.full(TIME.size - 1, 0.35), 0.0),
])
def test_settle_time_rejects_bad_input(value, start):
    with pytest.raises(ValueError):
        vcm.settle_time(TIME, value, 0.35, 5 * MV, start)


# WINDOW MEAN

def test_window_mean_of_a_ramp():
    assert vcm.window_mean(TIME, TIME / (10 * NS), 2 * NS, 4 * NS) == pytest.approx(0.3, rel=1e-9)


@pytest.mark.parametrize("value, begin, end", [
    (TIME, 4 * NS, 2 * NS),
    (TIME, 30 * NS, 32 * NS),
    (np.where(TIME > 3 * NS, np.nan, 0.35), 2 * NS, 4 * NS),
    (TIME[:-1], 2 * NS, 4 * NS),
])
def test_window_mean_rejects_bad_input(value, begin, end):
    with pytest.raises(ValueError):
        vcm.window_mean(TIME, value, begin, end)


# RIPPLE

@pytest.mark.parametrize("amplitude", [1 * MV, 3 * MV])
def test_ripple_is_peak_to_peak_about_the_drift(amplitude):
    drift = 0.35 + 10 * MV * TIME / (20 * NS)
    value = drift + amplitude * np.sin(2 * np.pi * 1e9 * TIME)
    assert vcm.ripple(TIME, value, 2 * NS, 4 * NS, 12 * NS) == pytest.approx(2 * amplitude, rel=2e-3)
    assert vcm.ripple(TIME, drift, 2 * NS, 4 * NS, 12 * NS) < 1e-6 * MV


@pytest.mark.parametrize("value, begin", [
    (np.full(TIME.size, 0.35), 0.5 * NS),
    (np.where(TIME > 8 * NS, np.nan, 0.35), 4 * NS),
    (np.full(TIME.size - 1, 0.35), 4 * NS),
])
def test_ripple_rejects_bad_input(value, begin):
    with pytest.raises(ValueError):
        vcm.ripple(TIME, value, 2 * NS, begin, 12 * NS)


# STATIC OFFSET

@pytest.mark.parametrize("leak, pump, offset", [(1e-6, 72e-6, 55.556e-12), (-1e-6, 72e-6, -55.556e-12),
                                                (0.36e-6, 36e-6, 40e-12)])
def test_static_offset_of_a_leak(leak, pump, offset):
    assert vcm.static_offset(leak, pump) == pytest.approx(offset, rel=1e-4)


@pytest.mark.parametrize("pump", [0.0, -72e-6, np.nan])
def test_static_offset_needs_a_pump_current(pump):
    with pytest.raises(ValueError):
        vcm.static_offset(1e-6, pump)


def test_operating_current_reads_one_printed_value():
    log = "Note: Starting dynamic gmin stepping\ni(vx) = -3.359559742e-07\n\nngspice-45 done\n"
    assert vcm.operating_current(log, "i(vx)") == pytest.approx(-3.359559742e-07)


@pytest.mark.parametrize("log", ["ngspice-45 done\n", "i(vx) = 1e-9\ni(vx) = 2e-9\n", "i(vx) = nan\n",
                                 "i(vx) = garbled\n"])
def test_operating_current_rejects_a_missing_or_garbled_value(log):
    with pytest.raises((vcm.SimulationError, ValueError)):
        vcm.operating_current(log, "i(vx)")


# ACQUISITION CHARGE

STEP = [(0.0, 0.0), (2 * NS, 0.0), (2.02 * NS, 20e-6), (12 * NS, 20e-6), (12.02 * NS, 0.0)]
TRIANGLE = [(0.0, 0.0), (2 * NS, 0.0), (7 * NS, -20e-6), (12 * NS, 0.0)]


def test_pwl_charge_of_a_step():
    charge = vcm.pwl_charge(STEP, np.array([1, 2, 7.01, 12.01, 15]) * NS)
    # each 20 ps edge carries 0.2 fC, and 10 ps into the falling edge 0.15 fC
    assert charge == pytest.approx([0.0, 0.0, 100.0e-15, 199.95e-15, 200.0e-15], abs=1e-19)


def test_pwl_charge_of_a_triangle():
    charge = vcm.pwl_charge(TRIANGLE, np.array([4.5, 7, 12, 20]) * NS)
    assert charge == pytest.approx([-12.5e-15, -50e-15, -100e-15, -100e-15], rel=1e-9)


@pytest.mark.parametrize("points", [STEP[:1], [(0.0, 0.0), (0.0, 1e-6)], [(1 * NS, 0.0), (0.0, 1e-6)],
                                    [(0.0, 0.0), (1 * NS, np.nan)], [0.0, 1 * NS]])
def test_pwl_charge_rejects_bad_points(points):
    with pytest.raises(ValueError):
        vcm.pwl_charge(points, TIME)


def hold_waves(sign=1):
    """VX and VCTRL with Ca = 19.2 pF and C2 = 1.28 pF, and the charge that they hold."""
    current = sign * np.interp(TIME, [p[0] for p in STEP], [p[1] for p in STEP])
    vx = 0.35 + sign * 5 * MV * np.clip(TIME - 2 * NS, 0, 10 * NS) / NS
    vctrl = vx + 2.5e3 * current * (1 - np.exp(-np.clip(TIME - 2 * NS, 0, None) / (3 * NS)))
    return vx, vctrl, 19.2e-12 * (vx - 0.35) + 1.28e-12 * (vctrl - 0.35)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("begin, end", [(2 * NS, 12 * NS), (8 * NS, 12 * NS), (1 * NS, 19 * NS)])
def test_seen_capacitance_takes_c2_out(sign, begin, end):
    vx, vctrl, charge = hold_waves(sign)
    assert vcm.seen_capacitance(TIME, vx, vctrl, charge, 1.28e-12, begin, end) == pytest.approx(19.2e-12, rel=1e-6)


def test_seen_capacitance_sees_a_moving_sense_node():
    # S rising by 0.5 mV a ns adds to VX's move, so Ca looks 10 % smaller
    vx, vctrl, charge = hold_waves()
    drift = 0.5 * MV * np.clip(TIME - 2 * NS, 0, 10 * NS) / NS
    found = vcm.seen_capacitance(TIME, vx + drift, vctrl + drift, charge + 1.28e-12 * drift, 1.28e-12, 2 * NS, 12 * NS)
    assert found == pytest.approx(19.2e-12 / 1.1, rel=1e-6)


def test_seen_capacitance_does_not_swap_vx_and_vctrl():
    vx, vctrl, charge = hold_waves()
    found = vcm.seen_capacitance(TIME, vctrl, vx, charge, 1.28e-12, 8 * NS, 12 * NS)
    assert abs(found / 19.2e-12 - 1) > 0.01


@pytest.mark.parametrize("change, begin, end", [
    ("flat", 2 * NS, 12 * NS), ("nan", 2 * NS, 12 * NS), ("short", 2 * NS, 12 * NS),
    ("none", 12 * NS, 2 * NS), ("none", 2 * NS, 25 * NS), ("c2", 2 * NS, 12 * NS)])
def test_seen_capacitance_rejects_bad_input(change, begin, end):
    vx, vctrl, charge = hold_waves()
    c2 = -1e-12 if change == "c2" else 1.28e-12
    if change == "flat":
        vx = np.full(TIME.size, 0.35)
    elif change == "nan":
        vctrl = np.where(TIME > 5 * NS, np.nan, vctrl)
    elif change == "short":
        charge = charge[:-1]
    with pytest.raises(ValueError):
        vcm.seen_capacitance(TIME, vx, vctrl, charge, c2, begin, end)


# MODE SWITCH

@pytest.mark.parametrize("step", [2 * MV, -0.5 * MV])
def test_switch_step_of_a_settling_jump(step):
    # a jump at 5 ns that settles with 1 ns, on a hold that drifts 0.1 mV a ns from 5 ns on
    value = 0.35 + np.where(TIME > 5 * NS, step * (1 - np.exp(-(TIME - 5 * NS) / NS)), 0.0)
    assert vcm.switch_step(TIME, value, 5 * NS, 10 * NS, 2 * NS) == pytest.approx(step, rel=1e-3)


@pytest.mark.parametrize("value, at", [
    (np.full(TIME.size, 0.35), 1 * NS),
    (np.full(TIME.size, 0.35), 15 * NS),
    (np.where(TIME > 16 * NS, np.nan, 0.35), 5 * NS),
    (np.full(TIME.size - 1, 0.35), 5 * NS),
])
def test_switch_step_rejects_bad_input(value, at):
    with pytest.raises(ValueError):
        vcm.switch_step(TIME, value, at, 10 * NS, 2 * NS)


# LEAK OVER CODES

CASES = Path(__file__).resolve().parent / "cases"
NA = 1e-9


def bit_leaks(base, changes, mult_low=-3 * NA):
    """Leaks at the solved codes of a part whose bits add changes[bit] to base, then with MULT low."""
    solved = [base + sum(change for bit, change in enumerate(changes) if code >> bit & 1)
              for code in vcm.SOLVED_CODES]
    return np.array(solved + [mult_low])


def test_leak_table_adds_the_bits():
    table, mult_low = vcm.leak_table(bit_leaks(10 * NA, [1 * NA, 2 * NA, 4 * NA, 8 * NA, 16 * NA]))
    assert table == pytest.approx((10 + np.arange(32)) * NA, abs=1e-15)
    assert mult_low == pytest.approx(-3 * NA)


def test_leak_table_keeps_the_bit_order():
    # only NCODE4 moves the leak, so codes 16 to 31 read 100 nA more than 0 to 15
    table, _ = vcm.leak_table(bit_leaks(0.0, [0.0, 0.0, 0.0, 0.0, 100 * NA]))
    assert table[15] == pytest.approx(0.0, abs=1e-15)
    assert table[16] == pytest.approx(100 * NA)


def test_leak_table_refuses_a_code_31_that_is_not_the_sum():
    leaks = bit_leaks(10 * NA, [1 * NA, 2 * NA, 4 * NA, 8 * NA, 16 * NA])
    leaks[vcm.SOLVED_CODES.index(31)] += 5 * NA
    with pytest.raises(ValueError):
        vcm.leak_table(leaks)


@pytest.mark.parametrize("leaks", [np.zeros(7), np.zeros(9), np.where(np.arange(8) == 2, np.nan, 0.0)])
def test_leak_table_rejects_bad_input(leaks):
    with pytest.raises(ValueError):
        vcm.leak_table(leaks)


def test_printed_leaks_reads_every_point():
    leaks = vcm.printed_leaks((CASES / "vcm_leaks_ok.log").read_text())
    assert leaks == pytest.approx([10 * NA, 11 * NA, 12 * NA, 14 * NA, 18 * NA, 26 * NA, 41 * NA, -3 * NA])


@pytest.mark.parametrize("name", ["vcm_leaks_missing.log", "vcm_leaks_garbled.log"])
def test_printed_leaks_rejects_a_missing_or_garbled_point(name):
    with pytest.raises(ValueError):
        vcm.printed_leaks((CASES / name).read_text())


def test_printed_leaks_rejects_a_repeated_point():
    text = (CASES / "vcm_leaks_ok.log").read_text()
    with pytest.raises(ValueError):
        vcm.printed_leaks(text + "leak 4 1.0E-08\n")


def test_code_commands_set_each_solved_code():
    assert vcm.code_commands(0.7, False) == [line for line in vcm.code_commands(0.7, True) if line != "reset"]
    commands = vcm.code_commands(0.7, True)
    assert commands.count("op") == commands.count("reset") == len(vcm.SOLVED_CODES) + 1
    # code 16 is point 5, NCODE4 alone high
    sixth = commands[5 * 9 + 1:6 * 9]
    assert sixth[:5] == ["alter VNCODE4 dc=0.7000", "alter VNCODE3 dc=0.0000", "alter VNCODE2 dc=0.0000",
                         "alter VNCODE1 dc=0.0000", "alter VNCODE0 dc=0.0000"]
    assert sixth[5:] == ["alter VMULT dc=0.7000", "op", "echo leak 5 $&vx#branch"]
    assert commands[-3:] == ["alter VMULT dc=0.0000", "op", "echo leak 7 $&vx#branch"]


def leak_rows(peaks):
    """Rows of leaks over codes, each zero but for (code, amps) peaks."""
    rows = np.zeros((len(peaks), 32))
    for row, (code, amps) in zip(rows, peaks):
        row[code] = amps
    return rows


@pytest.mark.parametrize("peaks", [[(22, 0.55e-6), (3, -0.2e-6)], [(3, -0.2e-6), (22, 0.55e-6)]])
def test_worst_offset_picks_the_largest_leak_in_range(peaks):
    # 0.55 uA for a 4 ns period at 55 uA is 40 ps
    assert vcm.worst_offset(leak_rows(peaks), (21, 31), 55e-6) == pytest.approx(40e-12)
    assert vcm.worst_offset(leak_rows(peaks), (0, 9), 55e-6) == pytest.approx(-40e-12 * 0.2 / 0.55)


def test_worst_offset_includes_both_ends_of_the_range():
    assert vcm.worst_offset(leak_rows([(9, -0.11e-6)]), (0, 9), 55e-6) == pytest.approx(-8e-12)
    assert vcm.worst_offset(leak_rows([(21, 0.11e-6)]), (21, 31), 55e-6) == pytest.approx(8e-12)


@pytest.mark.parametrize("leaks, codes", [(np.zeros((5, 31)), (0, 9)), (np.zeros((0, 32)), (0, 9)),
                                          (np.zeros((5, 32)), (9, 0)), (np.zeros((5, 32)), (21, 32))])
def test_worst_offset_rejects_bad_input(leaks, codes):
    with pytest.raises(ValueError):
        vcm.worst_offset(leaks, codes, 55e-6)


@pytest.mark.parametrize("rscale, cscale, code", [(1.0, 1.0, 12), (1.2, 1.1, 6), (0.8, 0.9, 22),
                                                   (0.5, 0.5, 31), (2.0, 2.0, 0)])
def test_corner_code_follows_the_passives(rscale, cscale, code):
    assert vcm.corner_code(rscale, cscale) == code


@pytest.mark.parametrize("rscale, cscale", [(0.0, 1.0), (1.0, -1.0), (np.nan, 1.0)])
def test_corner_code_rejects_bad_scales(rscale, cscale):
    with pytest.raises(ValueError):
        vcm.corner_code(rscale, cscale)


@pytest.mark.parametrize("code, judged", [(12, (7, 17)), (2, (0, 7)), (29, (24, 31))])
def test_code_range_around_a_code(code, judged):
    assert vcm.code_range(code) == judged


@pytest.mark.parametrize("code", [-1, 32])
def test_code_range_rejects_a_code_outside(code):
    with pytest.raises(ValueError):
        vcm.code_range(code)


@pytest.mark.parametrize("first, second", [(100, -150), (-150, 100)])
def test_worst_step_takes_the_largest_change_with_its_sign(first, second):
    rows = np.zeros((2, 32))
    rows[0, 16:] = first * NA    # up by 100 nA from code 15 to 16
    rows[1, 8:] = second * NA
    assert vcm.worst_step(rows) == pytest.approx(-150 * NA)
    assert vcm.worst_step(rows[::-1]) == pytest.approx(-150 * NA)


def test_worst_step_reads_from_the_lower_code_up():
    rows = np.zeros((1, 32))
    rows[0, :16] = 200 * NA
    assert vcm.worst_step(rows) == pytest.approx(-200 * NA)


@pytest.mark.parametrize("leaks", [np.zeros((5, 31)), np.zeros((0, 32)), np.full((2, 32), np.nan)])
def test_worst_step_rejects_bad_input(leaks):
    with pytest.raises(ValueError):
        vcm.worst_step(leaks)


# STATIC-OFFSET NULL

UA = 1e-6


def dac_totals(leak, lsb=0.1 * UA):
    """Leak plus an ideal DAC of lsb a code, at LCODE -15 to 15."""
    return leak + lsb * np.arange(-15, 16)


@pytest.mark.parametrize("leak, settled", [
    (-1.234 * UA, (12, 13, 66e-9)),       # out of VX, so the servo raises LCODE, higher code worse
    (-1.266 * UA, (12, 13, -66e-9)),      # the lower code is worse
    (0.43 * UA, (-5, -4, -70e-9)),        # into VX, so the servo lowers LCODE
    (0.47 * UA, (-5, -4, 70e-9)),
])
def test_null_codes_settle_at_the_turn(leak, settled):
    found = vcm.null_codes(dac_totals(leak))
    assert (found.low, found.high) == settled[:2]
    assert found.residual == pytest.approx(settled[2], abs=1e-12)
    assert not found.outward


@pytest.mark.parametrize("leak, end, residual", [(-2 * UA, 15, -0.5 * UA), (2.2 * UA, -15, 0.7 * UA)])
def test_null_codes_stop_at_an_end_code(leak, end, residual):
    found = vcm.null_codes(dac_totals(leak))
    assert (found.low, found.high, found.outward) == (end, end, True)
    assert found.residual == pytest.approx(residual, abs=1e-12)


def test_null_codes_hold_on_an_exact_zero():
    found = vcm.null_codes(dac_totals(-0.3 * UA))
    assert (found.low, found.high, found.residual, found.outward) == (3, 3, 0.0, False)


def test_null_codes_walk_from_the_reset_code():
    # a second turn at -12 is never reached, because the servo starts at 0 and the total there is negative
    total = dac_totals(-0.26 * UA)
    total[:4] = 0.5 * UA
    found = vcm.null_codes(total)
    assert (found.low, found.high) == (2, 3)
    assert found.residual == pytest.approx(-0.06 * UA)


@pytest.mark.parametrize("total", [np.zeros(30), np.zeros(32), np.where(np.arange(31) == 20, np.nan, 1e-7)])
def test_null_codes_reject_bad_input(total):
    with pytest.raises(ValueError):
        vcm.null_codes(total)


@pytest.mark.parametrize("own, codes, check", [(12, (7, 17), (7, -15)), (2, (0, 7), (7, -15)),
                                               (29, (24, 31), (24, -15))])
def test_null_points_sweep_lcode_at_the_own_code_then_check(own, codes, check):
    points = vcm.null_points(own, codes)
    assert points[:31] == [(own, lcode) for lcode in range(-15, 16)]
    assert points[31:] == [check]


@pytest.mark.parametrize("own, codes", [(6, (7, 17)), (18, (7, 17)), (7, (7, 7))])
def test_null_points_reject_a_code_outside(own, codes):
    with pytest.raises(ValueError):
        vcm.null_points(own, codes)


def test_null_commands_alter_both_codes_after_the_first_point():
    # the transient operating point off after the deck's own .op, and no alter before the first point
    commands = vcm.null_commands(0.7, [(12, -15), (12, -14), (7, 5)])
    assert commands[0] == "optran 1 1 1 0 0 0"
    commands = commands[1:]
    assert commands[0] == "echo null 12 -15 $&vx#branch"
    # NCODE 12 is 01100, LCODE -14 sinks 14 (LSIGN 1, 1110), LCODE 5 sources 5 (0, 0101)
    assert commands[1:11] == ["alter VNCODE4 dc=0.0000", "alter VNCODE3 dc=0.7000", "alter VNCODE2 dc=0.7000",
                              "alter VNCODE1 dc=0.0000", "alter VNCODE0 dc=0.0000", "alter VLSIGN dc=0.7000",
                              "alter VLMAG3 dc=0.7000", "alter VLMAG2 dc=0.7000", "alter VLMAG1 dc=0.7000",
                              "alter VLMAG0 dc=0.0000"]
    assert commands[11:13] == ["op", "echo null 12 -14 $&vx#branch"]
    assert commands[13:23] == ["alter VNCODE4 dc=0.0000", "alter VNCODE3 dc=0.0000", "alter VNCODE2 dc=0.7000",
                               "alter VNCODE1 dc=0.7000", "alter VNCODE0 dc=0.7000", "alter VLSIGN dc=0.0000",
                               "alter VLMAG3 dc=0.0000", "alter VLMAG2 dc=0.7000", "alter VLMAG1 dc=0.0000",
                               "alter VLMAG0 dc=0.7000"]
    assert commands[23:] == ["op", "echo null 7 5 $&vx#branch"]


def test_printed_totals_reads_every_point():
    points = vcm.null_points(12, (7, 17))
    found = vcm.printed_totals((CASES / "vcm_null_ok.log").read_text(), points)
    assert found[(12, -15)] == pytest.approx(-2.734 * UA)
    assert found[(12, 13)] == pytest.approx(0.066 * UA)
    assert found[(7, -15)] == pytest.approx(-2.784 * UA)


@pytest.mark.parametrize("name", ["vcm_null_missing.log", "vcm_null_garbled.log"])
def test_printed_totals_reject_a_missing_or_garbled_point(name):
    with pytest.raises(ValueError):
        vcm.printed_totals((CASES / name).read_text(), vcm.null_points(12, (7, 17)))


@pytest.mark.parametrize("extra", ["null 12 4 1.0E-08\n", "null 13 4 1.0E-08\n", "null 12 4 nan\n"])
def test_printed_totals_reject_a_repeated_or_foreign_point(extra):
    text = (CASES / "vcm_null_ok.log").read_text()
    with pytest.raises(ValueError):
        vcm.printed_totals(text + extra, vcm.null_points(12, (7, 17)))


def case_totals():
    """The ok case's totals and a multiplier whose leak rises 10 nA a code."""
    points = vcm.null_points(12, (7, 17))
    found = vcm.printed_totals((CASES / "vcm_null_ok.log").read_text(), points)
    return found, 10e-9 * np.arange(32)


def test_null_totals_move_the_own_row_by_the_leak():
    found, leaks = case_totals()
    rows = vcm.null_totals(found, leaks, 12, (7, 17))
    assert rows.shape == (11, 31)
    for code, row in zip(range(7, 18), rows):
        assert row == pytest.approx(dac_totals(-1.234 * UA + (code - 12) * 10e-9), abs=1e-14)


def test_null_totals_refuse_a_check_that_is_not_the_sum():
    found, leaks = case_totals()
    found[(7, -15)] += 5e-9
    with pytest.raises(ValueError):
        vcm.null_totals(found, leaks, 12, (7, 17))


@pytest.mark.parametrize("change", ["missing", "short", "nan"])
def test_null_totals_reject_bad_input(change):
    found, leaks = case_totals()
    if change == "missing":
        del found[(12, 3)]
    elif change == "short":
        leaks = leaks[:31]
    else:
        leaks[9] = np.nan
    with pytest.raises(ValueError):
        vcm.null_totals(found, leaks, 12, (7, 17))


def test_offset_after_the_null_of_the_case():
    # code 15 settles between LCODE 12 (-4 nA) and 13 (+96 nA), and 96 nA for 4 ns at 55 uA is
    # 6.98 ps. Code 16 (-94 nA) comes close with the other sign
    found, leaks = case_totals()
    rows = vcm.null_totals(found, leaks, 12, (7, 17))
    offsets = [vcm.static_offset(vcm.null_codes(row).residual, vcm.FLOOR_PUMP) for row in rows]
    assert vcm.signed_worst(offsets) == pytest.approx(6.982e-12, rel=1e-3)
    assert vcm.signed_worst(offsets[::-1]) == pytest.approx(6.982e-12, rel=1e-3)
    assert offsets[16 - 7] == pytest.approx(-6.836e-12, rel=1e-3)


@pytest.mark.parametrize("values, worst", [([3.0, -5.0, 4.0], -5.0), ([-3.0, 5.0, -4.0], 5.0)])
def test_signed_worst_keeps_the_sign(values, worst):
    assert vcm.signed_worst(values) == worst
    assert vcm.signed_worst(values[::-1]) == worst


@pytest.mark.parametrize("values", [[], [1.0, np.nan]])
def test_signed_worst_rejects_bad_input(values):
    with pytest.raises(ValueError):
        vcm.signed_worst(values)


def test_printed_totals_leave_out_failed_points_when_partial():
    points = vcm.null_points(12, (7, 17))
    text = (CASES / "vcm_null_failed.log").read_text()
    with pytest.raises(ValueError):
        vcm.printed_totals(text, points)
    found = vcm.printed_totals(text, points, partial=True)
    assert sorted(set(points) - set(found)) == [(12, 3), (12, 4)]
    assert found[(12, 5)] == pytest.approx(-0.734 * UA)
    with pytest.raises(ValueError):
        vcm.printed_totals((CASES / "vcm_null_garbled.log").read_text().replace("null 12 0\n", "null 12 0 O.1\n"),
                           points, partial=True)


POINTS = [(12, lcode) for lcode in range(-15, 16)] + [(7, -15)]


@pytest.mark.parametrize("failed, references", [
    ([(12, 3), (12, 4)], [(12, 2), (12, 5)]),
    ([(12, -15)], [(12, -14), (12, -13)]),
    ([(7, -15)], [(12, 15), (12, -15)]),
    ([(12, 0), (7, -15)], [(12, -1), (12, -15)]),
])
def test_shunt_references_bracket_the_failed_points(failed, references):
    solved = {point: 0.0 for point in POINTS if point not in failed}
    assert vcm.shunt_references(POINTS, solved) == references


@pytest.mark.parametrize("solved", [POINTS, POINTS[:1], []])
def test_shunt_references_need_a_failure_and_two_solved_points(solved):
    with pytest.raises(ValueError):
        vcm.shunt_references(POINTS, {point: 0.0 for point in solved})


@pytest.mark.parametrize("moved", [(87e-9, 89e-9), (89e-9, 87e-9)])
def test_shunt_current_is_the_mean_change(moved):
    references = [(12, 2), (12, 5)]
    plain = {(12, 2): -0.934 * UA, (12, 5): -0.734 * UA}
    shunted = {point: plain[point] + change for point, change in zip(references, moved)}
    assert vcm.shunt_current(plain, shunted, references) == pytest.approx(88e-9)


@pytest.mark.parametrize("moved", [(80e-9, 90e-9), (90e-9, 80e-9), (87e-9, np.nan), (87e-9,)])
def test_shunt_current_refuses_references_that_disagree(moved):
    references = [(12, 2), (12, 5)][:len(moved)]
    plain = {(12, 2): -0.934 * UA, (12, 5): -0.734 * UA}
    shunted = {point: plain[point] + change for point, change in zip(references, moved)}
    with pytest.raises(ValueError):
        vcm.shunt_current(plain, shunted, references)


def test_failed_run_names_the_log_alone():
    problem = vcm.SimulationError("/runs/vcm_null_seed2/null.log: Error: The operating point could not be simulated")
    assert vcm.failed_run(problem) == "/runs/vcm_null_seed2/null.log"
    assert vcm.failed_run(vcm.SimulationError("the leak sweep is incomplete")) == "the leak sweep is incomplete"
