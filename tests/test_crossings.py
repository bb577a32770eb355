import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import crossings  # noqa: E402
from crossings import CrossingError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def results():
    return json.loads((CASES / "crossings_results.json").read_text())


def row(table, crossing, bench, figure):
    found = [entry for entry in table
             if (entry["crossing"], entry["bench"], entry["figure"]) == (crossing, bench, figure)]
    assert len(found) == 1
    return found[0]


# CROSSINGS

@pytest.mark.parametrize("name, expected", [
    ("slow_cold", ("ss", 0.665, -40, 1.2, 1.1)),
    ("fast_hot", ("ff", 0.665, 125, 0.8, 0.9)),
    ("ff_slow_rc", ("ff", 0.735, -40, 1.2, 1.1)),
    ("ss_fast_rc", ("ss", 0.665, 125, 0.8, 0.9)),
])
def test_crossing_values(name, expected):
    values = crossings.crossing_values(name)
    assert (values["process"], values["vdd"], values["temp"], values["rscale"], values["cscale"]) == \
        pytest.approx(expected)
    assert values["cwire"] == pytest.approx(0.15e-15)


def test_crossing_needs_its_corners():
    corners = crossings.spicerun.corner_table()
    del corners["ff"]
    with pytest.raises(CrossingError):
        crossings.crossing_values("slow_cold", corners)
    with pytest.raises(CrossingError):
        crossings.crossing_values("tt_cold")


def test_header_names_the_models_and_the_corner(tmp_path):
    models = tmp_path / "asap7" / "models" / "ngspice"
    models.mkdir(parents=True)
    (models / "7nm_SS.pm").write_text("")
    text = crossings.header_text(crossings.crossing_values("slow_cold"), tmp_path)
    assert f".include {models / '7nm_SS.pm'}" in text
    assert ".temp -40\n" in text and ".param vdd=0.665\n" in text
    assert ".param rscale=1.2\n" in text and ".param cscale=1.1\n" in text
    with pytest.raises(CrossingError):
        crossings.header_text(dict(crossings.crossing_values("slow_cold"), process="nokit"), tmp_path)


# FIGURES

def test_parse_figures():
    figures = crossings.parse_figures((CASES / "crossings_cp.out").read_text())
    assert len(figures) == 14
    assert figures["iup_ua"] == 61.2 and figures["match_pct_n18"] == 2.31


@pytest.mark.parametrize("case", ["crossings_garbled.out", "crossings_empty.out", "crossings_not_number.out"])
def test_parse_figures_rejects_bad_output(case):
    with pytest.raises(CrossingError):
        crossings.parse_figures((CASES / case).read_text())


@pytest.mark.parametrize("text", ["match_pct = 1.0\nmatch_pct = 1.1\n", "tau_w_ps = nan\n"])
def test_parse_figures_rejects_repeats_and_nan(text):
    with pytest.raises(CrossingError):
        crossings.parse_figures(text)


def test_decks_reached(tmp_path):
    header = tmp_path / "header.sp"
    (tmp_path / "a").mkdir()
    (tmp_path / "a" / "run.sp").write_text(f'* run\n.include "{header}"\n.control\nrun\n.endc\n.end\n')
    (tmp_path / "b.sp").write_text("* run\n.include \"/elsewhere/header.sp\"\n.control\nrun\n.endc\n.end\n")
    (tmp_path / "block.sp").write_text(".subckt x a b\n.ends\n")
    decks, missing = crossings.decks_reached(tmp_path, header)
    assert len(decks) == 2 and [path.name for path in missing] == ["b.sp"]


# LIMITS

@pytest.mark.parametrize("value, verdict", [(1.9, True), (2.0, True), (2.1, False), (4.0, False)])
def test_pump_match_is_held_to_two_percent(value, verdict):
    low, high, _ = crossings.limit("cp", "match_pct", "slow_cold")
    assert crossings.judge(value, low, high) is verdict


def test_pump_current_follows_rscale():
    low, high, _ = crossings.limit("cp", "iup_ua", "slow_cold")
    assert (low, high) == pytest.approx((60 * 0.93, 60 * 1.07))
    assert crossings.judge(61.2, low, high) and not crossings.judge(72.0, low, high)
    low, high, _ = crossings.limit("cp", "idn_ua", "fast_hot")
    assert (low, high) == pytest.approx((90 * 0.93, 90 * 1.07))


@pytest.mark.parametrize("value, verdict", [(6.9, True), (-6.9, True), (7.5, False), (-7.5, False)])
def test_reference_error_both_signs(value, verdict):
    assert crossings.judge(value, *crossings.limit("cp", "iref_error_pct", "fast_hot")[:2]) is verdict


def test_multiplier_leak_takes_the_smaller_limit():
    assert crossings.limit("vcm", "leak_na", "slow_cold")[1] == pytest.approx(150)
    assert crossings.limit("vcm", "leak_na", "fast_hot")[1] == pytest.approx(180)


def test_untrimmed_row_follows_the_passives():
    slow = crossings.limit("cal", "untrimmed_pct", "ff_slow_rc")
    fast = crossings.limit("cal", "untrimmed_pct", "ss_fast_rc")
    assert slow[:2] == (25, 35) and fast[:2] == (-35, -25)
    assert crossings.judge(30, *slow[:2]) and not crossings.judge(30, *fast[:2])
    assert crossings.limit("cal", "untrimmed_pct", "slow_cold")[:2] == (25, 35)


def test_spec_rows_come_from_the_limits_file():
    assert crossings.limit("ring", "fmin_ghz", "fast_hot")[:2] == (None, 3.4)
    assert crossings.limit("ring", "fmax_ghz", "fast_hot")[:2] == (4.6, None)
    assert crossings.limit("pfd", "tau_w_max_ps", "fast_hot")[:2] == (None, 85.0)
    assert crossings.limit("ring", "lock_band", "fast_hot") is None


def test_divider_limits_need_the_ring():
    low, high, _ = crossings.limit("div", "div2_fmax_ghz", "slow_cold", {"fmax_ghz": 5.0})
    assert (low, high) == pytest.approx((6.0, None))
    assert crossings.limit("div", "divn_fmax_ghz", "slow_cold", {"fmax_ghz": 5.0})[0] == pytest.approx(3.0)
    with pytest.raises(CrossingError):
        crossings.limit("div", "div2_fmax_ghz", "slow_cold", {})


# TABLE AND PAGE

def test_table_rows():
    table = crossings.table_rows(results())
    assert row(table, "slow_cold", "ring", "fmax_ghz")["verdict"] == "met"
    assert row(table, "slow_cold", "ring", "lock_band")["verdict"] == ""
    assert row(table, "slow_cold", "div", "div2_fmax_ghz")["verdict"] == "missed"
    assert row(table, "slow_cold", "div", "divn_fmax_ghz")["verdict"] == "met"
    assert row(table, "fast_hot", "div", "div2_fmax_ghz")["verdict"] == "missed"
    assert row(table, "fast_hot", "pfd", "(run)")["verdict"] == "missed"
    assert row(table, "ss_fast_rc", "cal", "untrimmed_pct")["verdict"] == "met"
    assert row(table, "ss_fast_rc", "cal", "rc_error_pct")["verdict"] == "met"
    assert row(table, "fast_hot", "div", "div2_fmax_ghz")["limit"].startswith("not known")


def test_table_flags_a_figure_that_was_not_printed():
    case = results()
    del case[0]["figures"]["overlap_min"]
    table = crossings.table_rows(case)
    assert row(table, "slow_cold", "ring", "overlap_min") == {
        "crossing": "slow_cold", "bench": "ring", "figure": "overlap_min", "value": "not printed",
        "limit": "", "verdict": "missed"}


def test_report_lists_failures_and_runs_not_made():
    page = crossings.report(results())
    assert "schematic" in page
    assert "pfd bench failed: the scan 20.0 to 140.0 ps does not bracket the window" in page
    assert "slow_cold/cp,,not run" in page
    assert "slow_cold/div: div2_fmax_ghz = 5.9" in page
    assert "605e373-dirty" in page and "spice/pfd.sp" in page
    assert "Note that the circuits changed" in page
    assert "95.2 CPU-minutes" in page


def test_pump_reference_error_is_required():
    case = results()
    case.append({**case[3], "bench": "cp", "crossing": "slow_cold", "failure": None,
                 "figures": {"iup_ua": 61.2, "idn_ua": 60.9, "match_pct": 0.8, "match_pct_n14": 0.9,
                             "match_pct_n18": 2.3}})
    assert row(crossings.table_rows(case), "slow_cold", "cp", "iref_error_pct") == {
        "crossing": "slow_cold", "bench": "cp", "figure": "iref_error_pct", "value": "not printed",
        "limit": "", "verdict": "missed"}
    case[-1]["figures"]["iref_error_pct"] = -8.0
    assert row(crossings.table_rows(case), "slow_cold", "cp", "iref_error_pct")["verdict"] == "missed"
    case[-1]["figures"]["iref_error_pct"] = 1.5
    assert row(crossings.table_rows(case), "slow_cold", "cp", "iref_error_pct")["verdict"] == "met"


def test_project_rows_are_held_at_every_crossing():
    for crossing in crossings.CROSSINGS:
        low, high, source = crossings.limit("vcm", "vcm_offset_ps", crossing)
        assert (low, high) == (-18, 18) and source == "project row, vcm_offset"
    assert not crossings.judge(-965.3, low, high) and crossings.judge(-17.0, low, high)
    assert crossings.limit("cal", "cal_fail", "fast_hot")[:2] == (None, 0)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_several_rows_give_the_tightest_limit(order):
    pair = [{"name": "loose", "figure": "pfd.tau_w_ps", "min": 50, "max": 90, "source": "project row"},
            {"name": "tight", "figure": "pfd.tau_w_ps", "min": 55, "max": 85, "source": "project row"}]
    rows = {pair[index]["name"]: pair[index] for index in order}
    assert crossings.limit("pfd", "tau_w_ps", "slow_cold", rows=rows)[:2] == (55, 85)


def test_rows_bound_to_other_corners_cannot_judge():
    rows = {"hot_only": {"name": "hot_only", "figure": "pfd.tau_w_ps", "max": 85, "corners": ["tt"],
                         "source": "project row"}}
    with pytest.raises(CrossingError):
        crossings.limit("pfd", "tau_w_ps", "slow_cold", rows=rows)


def same_spice(case, describes):
    for result, describe in zip(case, describes):
        result["circuits"] = {"describe": describe, "spice_changed": [], "spice_hash": "cccccccccccc"}
        result.pop("circuits_after", None)
    return case


def test_report_says_the_circuits_held_when_only_the_commit_moved():
    case = results()
    page = crossings.report(same_spice(case, ["1111111", "2222222"] + ["2222222"] * (len(case) - 2)))
    assert "Note that the circuits changed" not in page
    assert "the contents of spice/ were the same in every run" in page


def test_report_says_nothing_of_changes_with_one_state():
    case = results()
    page = crossings.report(same_spice(case, ["1111111"] * len(case)))
    assert "Note that the circuits changed" not in page
    assert "were the same in every run" not in page
