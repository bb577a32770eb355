import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import blocks  # noqa: E402
import measure  # noqa: E402
import seeds  # noqa: E402
from model.params import nominal  # noqa: E402

SEEDED_NAMES = {"bw_narrow_seeds_min_mhz", "bw_narrow_seeds_max_mhz", "peaking_seeds_db", "bw_acq_seeds_mhz",
                "pm_acq_seeds_deg", "ip_r1_seeds_error_pct", "bw_narrow_mhz"}
NULL_NAMES = {"cold_start_seeded_us", "offset_before_null_ps", "offset_after_null_ps", "null_end_codes_seeded"}
SEEDED_RAMP_NAMES = {"ramp_lock_losses_seeded", "ramp_band_changes_seeded"}
NOMINAL_NAMES = {"coldstart_us", "bw_narrow_mhz", "peaking_db", "bw_acq_mhz", "pm_acq_deg", "kv_ghz_per_v",
                 "ip_ua", "tau_w_ps", "leak_na"}
RAMP_NAMES = {"ramp_vctrl_min_v", "ramp_vctrl_max_v", "ramp_band_changes", "ramp_lock_losses"}


def at_corner(monkeypatch, tmp_path, corner, temperature):
    monkeypatch.setattr(blocks, "BENCH", "blocks")
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    monkeypatch.setenv("SIGNOFF_TEMP", f"{temperature:g}")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))


def printed(text):
    names = set()
    for line in text.splitlines():
        name, value = line.split(" = ")
        float(value)
        names.add(name)
    return names


# RAMPS AT THE SLOW CORNER'S OWN TEMPERATURE

@pytest.mark.parametrize("corner, temperature, wanted", [
    ("ss", 125.0, True), ("ss", -40.0, False), ("tt", 25.0, False), ("tt", 125.0, False), ("ff", -40.0, False)])
def test_ramps_only_at_the_slow_corner_own_temperature(monkeypatch, corner, temperature, wanted):
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    assert blocks.ramps_wanted(temperature) is wanted


def test_ramps_refuse_an_unknown_corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "sf")
    with pytest.raises(KeyError):
        blocks.ramps_wanted(125.0)


# BLOCKS BENCH: NOMINAL FIGURES ONLY

def fake_nominal(monkeypatch, temperature, ramp_calls):
    params = nominal()
    monkeypatch.setattr(blocks, "measure_blocks",
                        lambda: (params, params.bands, [10], 10, temperature, 3.0))
    monkeypatch.setattr(blocks, "cold_starts", lambda params, phases=blocks.COLDSTART_PHASES:
                        [(1.2e-6, 10, 12), (1.5e-6, 10, 12)][:len(phases)])

    def ends(*args):
        ramp_calls.append(args[-1])
        return params, params

    monkeypatch.setattr(blocks, "ramp_ends", ends)
    monkeypatch.setattr(blocks, "ramp_figures", lambda params, cold, hot: {name: 0.3 for name in RAMP_NAMES})
    return params


@pytest.mark.parametrize("corner, temperature, ramps", [("ss", 125.0, True), ("ss", -40.0, False), ("tt", 25.0, False)])
def test_blocks_prints_the_nominal_figures_and_ramps_at_ss_hot_alone(monkeypatch, tmp_path, capsys,
                                                                      corner, temperature, ramps):
    at_corner(monkeypatch, tmp_path, corner, temperature)
    ramp_calls = []
    fake_nominal(monkeypatch, temperature, ramp_calls)
    monkeypatch.setattr(blocks, "mismatch_runs", lambda *args: pytest.fail("the blocks bench ran a seed"))
    blocks.main()
    names = printed(capsys.readouterr().out)
    assert names == NOMINAL_NAMES | (RAMP_NAMES if ramps else set())
    assert ramp_calls == ([temperature] if ramps else [])


def test_blocks_takes_the_slowest_start(monkeypatch, tmp_path, capsys):
    at_corner(monkeypatch, tmp_path, "tt", 25.0)
    fake_nominal(monkeypatch, 25.0, [])
    blocks.main()
    assert "coldstart_us = 1.5\n" in capsys.readouterr().out


# SEEDS BENCH: SEEDED FIGURES ONLY

def fake_seeded(monkeypatch, temperature):
    """The seeds bench around stand-ins; returns the record of the ends handed to the seeded model."""
    params = fake_nominal(monkeypatch, temperature, [])
    record = {}
    runs = [{"gain": 1e-4}] + [{"gain": 1e-4}] * len(blocks.SEEDS)
    def mismatch(fb_offset, null):
        record["fb_offset"], record["null"] = fb_offset, null
        return runs

    monkeypatch.setattr(blocks, "mismatch_runs", mismatch)
    monkeypatch.setattr(blocks, "mismatch_figures", lambda params, runs, band, ncode: {
        name: 5.0 for name in ("bw_narrow_seeds_min_mhz", "bw_narrow_seeds_max_mhz", "peaking_seeds_db",
                               "bw_acq_seeds_mhz", "pm_acq_seeds_deg", "ip_r1_seeds_error_pct")})
    monkeypatch.setattr(blocks, "tune_for_search", lambda *args, **kwargs: (params.bands, [11], 11))
    monkeypatch.setattr(blocks, "ratio_ends", lambda params, ends, tables, temperature, divide: ends)

    def jobs(parts, gain, by_divide, ends=None):
        record["divides"] = sorted(by_divide)
        record["ends"] = None if ends is None else sorted(ends)
        return []

    def model(jobs, run_length):
        figures = {"cold_start_seeded_us": 1.0, "offset_before_null_ps": 20.0, "offset_after_null_ps": 4.0,
                   "null_end_codes_seeded": 0}
        if record["ends"]:
            figures.update({name: 0 for name in SEEDED_RAMP_NAMES})
        return figures

    monkeypatch.setattr(blocks, "seeded_jobs", jobs)
    monkeypatch.setattr(blocks, "seeded_model_figures", model)
    return record


@pytest.mark.parametrize("corner, temperature, ramps", [("ss", 125.0, True), ("tt", 25.0, False),
                                                        ("ff", -40.0, False)])
def test_seeds_prints_the_seeded_figures_and_ramps_at_ss_hot_alone(monkeypatch, tmp_path, capsys,
                                                                   corner, temperature, ramps):
    at_corner(monkeypatch, tmp_path, corner, temperature)
    record = fake_seeded(monkeypatch, temperature)
    seeds.main()
    names = printed(capsys.readouterr().out)
    assert names == SEEDED_NAMES | NULL_NAMES | (SEEDED_RAMP_NAMES if ramps else set())
    assert record["fb_offset"] == 3.0
    assert record["null"] is True
    assert record["divides"] == [14, 16]
    assert record["ends"] == ([14, 16] if ramps else None)


@pytest.mark.parametrize("corner, temperature", [("ss", -40.0), ("tt", -40.0), ("tt", 125.0), ("ff", 125.0)])
def test_seeds_runs_the_null_at_the_corner_own_temperature_alone(monkeypatch, tmp_path, capsys, corner, temperature):
    at_corner(monkeypatch, tmp_path, corner, temperature)
    record = fake_seeded(monkeypatch, temperature)
    seeds.main()
    assert printed(capsys.readouterr().out) == SEEDED_NAMES
    assert record["null"] is False
    assert "divides" not in record


def test_seeds_runs_in_its_own_folder(monkeypatch, tmp_path):
    at_corner(monkeypatch, tmp_path, "tt", 25.0)
    fake_seeded(monkeypatch, 25.0)
    seeds.main()
    monkeypatch.delenv("SIGNOFF_DIR")
    monkeypatch.setattr(blocks.spicerun, "work_folder", lambda name: tmp_path / name)
    assert blocks.folder("pump") == tmp_path / "seeds" / "pump"
    assert blocks.output_folder() == tmp_path / "seeds"
    assert (tmp_path / "params.json").exists()


def test_seeds_refuses_a_pump_that_drives_the_wrong_way(monkeypatch, tmp_path):
    at_corner(monkeypatch, tmp_path, "tt", 25.0)
    params = fake_nominal(monkeypatch, 25.0, [])
    params.ip_dn = [(0.0, -72e-6), (0.7, -72e-6)]
    monkeypatch.setattr(blocks, "mismatch_runs", lambda *args: pytest.fail("a seed ran on a runaway loop"))
    with pytest.raises(measure.MeasureError):
        seeds.main()


def printed_value(text, wanted):
    for line in text.splitlines():
        name, value = line.split(" = ")
        if name == wanted:
            return float(value)
    raise AssertionError(f"{wanted} was not printed")


@pytest.mark.parametrize("corner, temperature", [("tt", -40.0), ("ff", 125.0)])
def test_seeds_prints_the_same_nominal_bandwidth_as_the_blocks_bench(monkeypatch, tmp_path, capsys,
                                                                     corner, temperature):
    at_corner(monkeypatch, tmp_path, corner, temperature)
    fake_seeded(monkeypatch, temperature)
    blocks.main()
    from_blocks = printed_value(capsys.readouterr().out, "bw_narrow_mhz")
    seeds.main()
    from_seeds = printed_value(capsys.readouterr().out, "bw_narrow_mhz")
    assert 1 < from_blocks < 20
    assert from_seeds == pytest.approx(from_blocks, rel=1e-9)
