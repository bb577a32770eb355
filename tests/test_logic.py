import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import logic_cases  # noqa: E402
import logic_reference as reference  # noqa: E402

CASES = ROOT / "tests" / "cases"


def comparator(flip, offset=0.0):
    """Decision of a comparator whose direct decisions flip at flip + offset codes."""
    def decide(code, calsel, chop):
        if chop:
            return not code < flip - offset
        return code < flip + offset
    return decide


# CALIBRATION RULE

def test_search_ends_on_first_low_code():
    assert reference.search_end(lambda code: code < 12.3) == (13, False)
    assert reference.search_end(lambda code: code < 6.5) == (7, False)


def test_search_outward_at_both_ends():
    assert reference.search_end(lambda code: True) == (31, True)
    assert reference.search_end(lambda code: False) == (0, True)
    assert reference.search_end(lambda code: code < 31) == (31, False)
    assert reference.search_end(lambda code: code < 1) == (1, False)


def test_mean_rounds_up_in_either_order():
    assert reference.mean_code(12, 13) == 13
    assert reference.mean_code(13, 12) == 13
    assert reference.mean_code(10, 14) == 12
    assert reference.mean_code(0, 31) == 16


def test_offset_cancels_between_direct_and_swapped():
    clean, failed, total = reference.calibrated(comparator(12.5), True)
    assert (clean, failed, total) == (13, False, 26)
    for offset in (3.3, -2.6):
        code, failed, total = reference.calibrated(comparator(12.5, offset), True)
        assert code == clean and not failed
        assert total == 26


def test_offset_beyond_range_fails():
    code, failed, _ = reference.calibrated(comparator(12.5, 40.0), True)
    assert failed and code == 16
    assert reference.calibrated(comparator(40.0), True)[:2] == (31, True)
    assert reference.calibrated(comparator(-5.0), True)[:2] == (0, True)


def test_tracker_keeps_the_difference():
    # loop ends at 13 and 13, replica at 11 and 11, replica now flips two codes higher
    assert reference.tracked_code(comparator(12.5), 26, 22) == 15
    assert reference.tracked_code(comparator(10.5), 26, 22) == 13
    assert reference.tracked_code(comparator(8.5), 22, 26) == 7
    assert reference.tracked_code(comparator(0.2), 2, 40) == 0


# BAND RULE

def ring(band, vctrl):
    return 4.0e9 / 1.04 ** (band - 10) + 3.0e9 * (vctrl - 0.35)


def test_band_counts_known_answer():
    counts = reference.band_counts(ring, 0.35, 16, 4e-9)
    assert counts[10] == pytest.approx(32.0)
    assert counts[11] == pytest.approx(32.0 / 1.04)
    assert reference.band_counts(ring, 0.35, 14, 4e-9)[10] == pytest.approx(32.0 * 16 / 14)


def test_band_acceptance():
    counts = reference.band_counts(ring, 0.35, 16, 4e-9)
    assert reference.band_acceptable(10, counts)
    assert not reference.band_acceptable(12, counts)
    assert not reference.band_acceptable(8, counts)
    with pytest.raises(reference.BenchError):
        reference.band_acceptable(40, counts)


def test_band_reaches_known_answer():
    covered, low, high = reference.band_reaches(ring, 10, 4.0e9, (0.15, 0.55))
    assert covered
    assert (low, high) == (pytest.approx(3.4e9), pytest.approx(4.6e9))
    assert not reference.band_reaches(ring, 10, 8.0e9, (0.15, 0.55))[0]
    assert not reference.band_reaches(ring, 10, 2.0e9, (0.15, 0.55))[0]


def test_band_reaches_misses_on_either_side():
    # band 15 tops out at 3.89 GHz, band 6 bottoms out at 4.08 GHz
    assert not reference.band_reaches(ring, 15, 4.0e9, (0.15, 0.55))[0]
    assert not reference.band_reaches(ring, 6, 4.0e9, (0.15, 0.55))[0]
    assert reference.band_reaches(ring, 14, 4.0e9, (0.15, 0.55))[0]
    assert reference.band_reaches(ring, 7, 4.0e9, (0.15, 0.55))[0]


def test_band_reaches_in_either_order():
    falling = lambda band, vctrl: ring(band, 0.7 - vctrl)  # noqa: E731
    for frequency in (ring, falling):
        for ends in ((0.15, 0.55), (0.55, 0.15)):
            covered, low, high = reference.band_reaches(frequency, 10, 4.0e9, ends)
            assert covered and low == pytest.approx(3.4e9) and high == pytest.approx(4.6e9)


def test_band_reaches_refuses():
    with pytest.raises(reference.BenchError):
        reference.band_reaches(ring, 10, 4.0e9, (0.35,))
    with pytest.raises(reference.BenchError):
        reference.band_reaches(lambda band, vctrl: float("nan"), 10, 4.0e9, (0.15, 0.55))
    with pytest.raises(KeyError):
        reference.band_reaches(lambda band, vctrl: {}[band], 10, 4.0e9, (0.15, 0.55))


# RESULT FILES

def test_checks_all_passed():
    assert reference.read_checks(CASES / "logic_checks_ok.jsonl", ["cold_start_16", "lock_loss"]) == []


def test_checks_failed_and_missing_cases():
    failed = reference.read_checks(CASES / "logic_checks_failed.jsonl", ["cold_start_16", "lock_loss", "cal_offset"])
    assert len(failed) == 3
    assert failed[0].startswith("tracker_drift.tracker_single_step")
    assert failed[1].startswith("lock_loss.drops")
    assert failed[2] == "cal_offset: reported no check"


@pytest.mark.parametrize("name", ["logic_checks_garbled.jsonl", "logic_checks_not_bool.jsonl", "missing.jsonl"])
def test_checks_garbled_or_missing(name):
    with pytest.raises(reference.BenchError):
        reference.read_checks(CASES / name)


def test_results_xml():
    assert reference.read_results_xml(CASES / "logic_results_ok.xml") == []
    assert reference.read_results_xml(CASES / "logic_results_failed.xml") == ["lock_loss", "cal_offset"]


@pytest.mark.parametrize("name", ["logic_results_garbled.xml", "logic_results_empty.xml", "missing.xml"])
def test_results_xml_garbled_or_missing(name):
    with pytest.raises(reference.BenchError):
        reference.read_results_xml(CASES / name)


# RESET TEST

def reset_run(name):
    return reference.reset_outputs((CASES / name).read_text())


def test_reset_outputs_parsed():
    run = reset_run("logic_reset_ok.log")
    assert run == {(0, "BAND"): "10000", (0, "MULT"): "0", (1, "BAND"): "10000", (1, "MULT"): "0"}
    with pytest.raises(reference.BenchError):
        reference.reset_outputs("VCD info: no dumpfile\n")


def test_unknown_bits_found():
    good, unknown = reset_run("logic_reset_ok.log"), reset_run("logic_reset_unknown.log")
    assert reference.unknown_bits(good, [good]) == []
    assert reference.unknown_bits(unknown, []) == [("BAND", 1), ("MULT", 0)]
    assert reference.unknown_bits(good, [unknown]) == [("BAND", 1), ("MULT", 0)]


def test_differing_bits_in_either_order():
    good, differ = reset_run("logic_reset_ok.log"), reset_run("logic_reset_differ.log")
    assert reference.unknown_bits(good, [differ]) == [("BAND", 3)]
    assert reference.unknown_bits(differ, [good]) == [("BAND", 3)]


def test_reset_runs_must_match_points():
    with pytest.raises(reference.BenchError):
        reference.unknown_bits(reset_run("logic_reset_ok.log"), [reset_run("logic_reset_short.log")])


# RTL PARSING

def rtl_texts():
    return [(CASES / name).read_text() for name in ("logic_rtl_pair.sv", "logic_rtl_outer.sv")]


def test_registers_and_hierarchy():
    modules = reference.rtl_registers(rtl_texts())
    assert modules["inner"] == (["count", "spare"], [])
    assert modules["outer"] == (["flag"], [("first", "inner")])
    assert reference.register_paths(modules, "outer") == ["dut.flag", "dut.first.count", "dut.first.spare"]


def test_rtl_parser_refuses():
    with pytest.raises(reference.BenchError):
        reference.rtl_registers(["\n".join(rtl_texts())])
    with pytest.raises(reference.BenchError):
        reference.register_paths(reference.rtl_registers(rtl_texts()), "nothing")


def test_top_ports():
    ports = reference.top_ports(rtl_texts()[1])
    assert ports == [("input", 1, "clk"), ("input", 2, "select"), ("output", 3, "count"), ("output", 1, "flag")]
    with pytest.raises(reference.BenchError):
        reference.top_ports("module empty (input logic clk);\nendmodule\n")


# RESET TESTBENCH

def test_reset_testbench_covers_outputs_and_registers():
    sys.path.insert(0, str(ROOT / "benches"))
    import logic

    ports = reference.top_ports(rtl_texts()[1])
    text = logic.reset_testbench(ports, ["dut.flag", "dut.first.count"])
    assert 'reg [1:0] select = 0;' in text
    assert 'wire [2:0] count;' in text
    assert '$display("OUT %0d count %b", point, count);' in text
    assert '$display("OUT %0d flag %b", point, flag);' in text
    assert "dut.first.count = $random(seed);" in text
    assert "select" not in text.split("task show")[1].split("endtask")[0]


# LOCK WATCH OF THE OFFSET CASES

def watched(steps):
    """LockWatch fed (LOCK, LSIGN, LMAG, early, late) a cycle; returns it."""
    bench = SimpleNamespace(cycle=0, last_cycle=None)
    watch = logic_cases.LockWatch(bench)
    for lock, sign, magnitude, early, late in steps:
        bench.cycle += 1
        bench.last_cycle = SimpleNamespace(early=early, late=late)
        watch({"LOCK": lock, "LSIGN": sign, "LMAG": magnitude})
    return watch


def test_lock_watch_known_answer():
    watch = watched([(0, 0, 0, False, True), (1, 0, 0, False, True), (1, 0, 1, False, False), (0, 0, 1, True, False),
                     (1, 1, 2, True, False), (1, 1, 2, False, True), (0, 1, 3, False, False)])
    assert watch.falls == [(4, 1), (7, -3)]
    assert watch.held_outside == 3


def test_lock_watch_in_either_order():
    assert watched([(1, 0, 0, False, False), (0, 0, 0, False, False)]).falls == [(2, 0)]
    assert watched([(0, 0, 0, False, False), (1, 0, 0, False, False)]).falls == []
    assert watched([(1, 0, 0, True, False), (1, 0, 0, False, False)]).held_outside == 1
    assert watched([(1, 0, 0, False, False), (1, 0, 0, False, True)]).held_outside == 1


def test_lock_watch_refuses_missing_input():
    with pytest.raises(RuntimeError):
        logic_cases.LockWatch(SimpleNamespace(cycle=0, last_cycle=None))({"LOCK": 1, "LSIGN": 0, "LMAG": 0})
    watch = watched([(1, 0, 0, False, False)])
    with pytest.raises(KeyError):
        watch({"LSIGN": 0, "LMAG": 0})
