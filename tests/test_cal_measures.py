import sys
from pathlib import Path

import numpy as np
import pytest

CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import cal  # noqa: E402
import cal_netlist  # noqa: E402
from measure import MeasureError  # noqa: E402

NS = 1e-9
PS = 1e-12
VDD = 0.7
TIME = np.arange(0, 20001) * PS  # 0 to 20 ns


def logic_run(codes=(12, 15, 7), rcodes=(11, 15, 7), done=(0, 0, 1), fail=(0, 0, 1), out=(1, 0, 1), finished=(0, 0, 0),
              mult=(0, 0, 1)):
    """REF rising at 2, 6, 10 ns and so on; each output changes 20 ps after the rises at 2, 6 and 10 ns."""
    ref = np.zeros(TIME.size)
    for rise in np.arange(2, 20, 4):
        ref = np.where((TIME >= (rise - 0.01) * NS) & (TIME < (rise + 2) * NS),
                       np.clip((TIME - (rise - 0.01) * NS) / (0.02 * NS), 0, 1), ref)
    data = {"time": TIME, "v(ref)": ref * VDD}

    def stepped(values):
        wave = np.full(TIME.size, float(values[0]))
        for change, value in zip((2.02, 6.02, 10.02), values):
            wave[TIME >= change * NS] = value
        return wave * VDD

    for bit in range(5):
        data[f"v(ncode{bit})"] = stepped([(code >> bit) & 1 for code in codes])
        data[f"v(rcode{bit})"] = stepped([(code >> bit) & 1 for code in rcodes])
    data["v(done)"] = stepped(done)
    data["v(fail)"] = stepped(fail)
    data["v(finished)"] = stepped(finished)
    data["v(out)"] = stepped(out)
    data["v(mult)"] = stepped(mult)
    for name in ("calsel", "chop", "cmpen"):
        data[f"v({name})"] = stepped((0, 1, 0))
    return data


# WORST OVER SEEDS

@pytest.mark.parametrize("values, worst", [
    ([1.0, -3.0, 2.0], -3.0), ([-3.0, 1.0], -3.0), ([1.0, -3.0], -3.0),
    ([3.0, -1.0], 3.0), ([-1.0, 3.0], 3.0), ([0.5], 0.5),
])
def test_worst_signed_keeps_the_sign(values, worst):
    assert cal.worst_signed(values) == worst


@pytest.mark.parametrize("values", [[], [1.0, np.nan], [[1.0, 2.0]]])
def test_worst_signed_rejects_bad_input(values):
    with pytest.raises(MeasureError):
        cal.worst_signed(values)


# CODES

@pytest.mark.parametrize("bits, code", [([1, 0, 1, 1, 0], 22), ([0, 0, 0, 0, 1], 1), ([1, 0, 0, 0, 0], 16)])
def test_code_value_reads_the_most_significant_bit_first(bits, code):
    assert cal.code_value(bits) == code


def test_code_value_needs_five_bits():
    with pytest.raises(MeasureError):
        cal.code_value([1, 0, 1])


# LOGIC SAMPLES

def test_logic_samples_read_before_each_rise():
    samples = cal.logic_samples(logic_run(), VDD)
    assert [sample["time"] for sample in samples] == pytest.approx(np.arange(2, 20, 4) * NS, abs=1 * PS)
    assert [sample["ncode"] for sample in samples] == [12, 12, 15, 7, 7]
    assert [sample["rcode"] for sample in samples] == [11, 11, 15, 7, 7]
    assert [sample["out"] for sample in samples] == [True, True, False, True, True]
    assert [sample["done"] for sample in samples] == [False, False, False, True, True]


@pytest.mark.parametrize("name", ["v(ref)", "v(out)", "v(ncode3)", "v(done)", "v(mult)"])
def test_logic_samples_reject_a_garbled_or_missing_signal(name):
    data = logic_run()
    data[name] = np.where(TIME > 9 * NS, np.nan, data[name])
    with pytest.raises(MeasureError):
        cal.logic_samples(data, VDD)
    del data[name]
    with pytest.raises((MeasureError, KeyError)):
        cal.logic_samples(data, VDD)


def test_logic_samples_reject_a_level_between_the_rails():
    data = logic_run()
    data["v(fail)"] = np.where(TIME > 13 * NS, VDD / 2, data["v(fail)"])
    with pytest.raises(MeasureError):
        cal.logic_samples(data, VDD)


# OUTCOME

def test_outcome_takes_the_reset_and_final_codes():
    found = cal.outcome(cal.logic_samples(logic_run(done=(0, 1, 1)), VDD))
    assert found == {"reset_code": 12, "code": 7, "replica_code": 7, "fail": True, "mult": True, "cycles": 2}
    found = cal.outcome(cal.logic_samples(logic_run(codes=(12, 9, 20), done=(0, 1, 1), fail=(0, 0, 0)), VDD))
    assert (found["code"], found["fail"]) == (20, False)


@pytest.mark.parametrize("mult", [(0, 0, 0), (0, 1, 1), (1, 0, 1)])
def test_outcome_needs_mult_low_until_done_and_high_at_the_end(mult):
    with pytest.raises(MeasureError):
        cal.outcome(cal.logic_samples(logic_run(done=(0, 1, 1), mult=mult), VDD))


@pytest.mark.parametrize("done", [(0, 0, 0), (1, 1, 1), (0, 1, 0)])
def test_outcome_needs_one_finished_calibration(done):
    with pytest.raises(MeasureError):
        cal.outcome(cal.logic_samples(logic_run(done=done), VDD))


def test_outcome_needs_samples():
    with pytest.raises(MeasureError):
        cal.outcome([])


# CODE MARGIN

@pytest.mark.parametrize("codes, margin", [
    ([12, 20, 5], 5), ([5, 20, 12], 5), ([12, 27], 4), ([27, 12], 4), ([0, 15], 0), ([15, 31], 0), ([15], 15),
])
def test_code_margin_takes_the_nearest_end(codes, margin):
    assert cal.code_margin(codes) == margin


@pytest.mark.parametrize("codes", [[], [12, 32], [-1, 12], [12.5, 3], [[12, 3]]])
def test_code_margin_rejects_bad_codes(codes):
    with pytest.raises(MeasureError):
        cal.code_margin(codes)


# TIME CONSTANT

@pytest.mark.parametrize("r1, c1, error", [(2.5e3, 384e-12, 0.0), (2.5e3, 768e-12, 100.0),
                                          (3.0e3, 422.4e-12, 32.0), (2.0e3, 345.6e-12, -28.0)])
def test_rc_error_against_t_over_2k(r1, c1, error):
    assert cal.rc_error_pct(r1, c1) == pytest.approx(error, abs=1e-9)


@pytest.mark.parametrize("r1, c1", [(0.0, 384e-12), (2.5e3, -1e-12), (np.nan, 384e-12)])
def test_rc_error_rejects_bad_values(r1, c1):
    with pytest.raises(MeasureError):
        cal.rc_error_pct(r1, c1)


# LOGIC BUILD

def test_build_logic_fails_without_the_rtl(tmp_path, monkeypatch):
    monkeypatch.setattr(cal, "RTL", tmp_path / "missing")
    with pytest.raises(cal.BenchError):
        cal.build_logic(tmp_path)


def test_build_logic_fails_on_broken_rtl(tmp_path, monkeypatch):
    (tmp_path / "rtl").mkdir()
    (tmp_path / "rtl" / "broken.sv").write_text("module broken (input logic a;\nendmodule\n")
    monkeypatch.setattr(cal, "RTL", tmp_path / "rtl")
    with pytest.raises(cal.BenchError):
        cal.build_logic(tmp_path)


# FLAT NETLISTS

def test_flat_cell_expands_nested_instances_with_offsets():
    text = (CASES / "cal_netlist_nested.sp").read_text()
    flat, offsets = cal_netlist.flat_cell(text, "cal_top", seed=(3, 0))
    lines = flat.splitlines()
    assert lines[0] == ".subckt cal_top A Z VDD VSS" and lines[-1] == ".ends cal_top"
    devices = [line for line in lines if line.startswith("N")]
    assert len(devices) == offsets.size == 5
    assert "NXB_XI1_MP1 XB_mid A VDD VDD pmos_lvt nfin=2 l=20n" in devices[0]
    assert devices[3].startswith("NXB_XI2_MN1 Z XB_mid VSS VSS")
    assert "NMK Z A 0 VSS" in devices[4]
    assert "CXB_W1 XB_mid VSS {cwire}" in lines and "RLOAD Z VSS {10k*rscale}" in lines
    values = [float(line.split("delvtrand=")[1]) for line in devices]
    assert values == pytest.approx(list(offsets), rel=1e-5)
    assert 0.002 < np.std(values) < 0.03
    again, _ = cal_netlist.flat_cell(text, "cal_top", seed=(3, 0))
    other, _ = cal_netlist.flat_cell(text, "cal_top", seed=(4, 0))
    assert again == flat and other != flat


def test_flat_cell_nominal_has_zero_offsets():
    flat, offsets = cal_netlist.flat_cell((CASES / "cal_netlist_nested.sp").read_text(), "cal_top")
    assert not offsets.any() and flat.count("delvtrand=0 ") + flat.count("delvtrand=0\n") == 5


@pytest.mark.parametrize("cell", ["cal_short", "cal_stranger", "nokit_cell"])
def test_flat_cell_rejects_a_broken_netlist(cell):
    with pytest.raises(cal_netlist.NetlistError):
        cal_netlist.flat_cell((CASES / "cal_netlist_broken.sp").read_text(), cell, seed=1)


@pytest.mark.parametrize("text", [".subckt a x\nNM1 x x 0 0 nmos_lvt nfin=1 l=20n\n",
                                  ".ends a\n", "+ x\n.subckt a x\n.ends\n"])
def test_subcircuits_reject_a_garbled_file(text):
    with pytest.raises(cal_netlist.NetlistError):
        cal_netlist.subcircuits(text)


# COMPARATOR INPUTS

def test_decision_inputs_read_just_before_the_clock():
    data = logic_run()
    clock = np.zeros(TIME.size)
    for rise in (4.0, 8.0):
        clock[(TIME >= rise * NS) & (TIME < (rise + 1) * NS)] = VDD
    data["v(cmpclk)"] = clock
    data["v(vramp)"] = 0.30 + 0.01 * TIME / NS
    data["v(vr)"] = np.full(TIME.size, 0.33)
    rises, difference = cal.decision_inputs(data, VDD)
    assert rises == pytest.approx([4 * NS, 8 * NS], abs=1 * PS)
    # the clock crosses halfway through its 1 ps step, so the inputs are read at 3.9895 and 7.9895 ns
    assert difference == pytest.approx([0.30 + 0.039895 - 0.33, 0.30 + 0.079895 - 0.33], abs=1e-6)


def test_decision_inputs_need_a_clock():
    data = logic_run()
    data["v(cmpclk)"] = np.zeros(TIME.size)
    data["v(vramp)"] = data["v(vr)"] = np.zeros(TIME.size)
    with pytest.raises(MeasureError):
        cal.decision_inputs(data, VDD)


# RUN LOGS

PAUSED = """Initial Transient Solution
1 : condition met: stop  when v(finished) > 0.35
doAnalyses: pause requested
run simulation interrupted
ngspice-45 done
"""


def test_run_problems_accept_the_pause_at_finished():
    assert cal.run_problems(PAUSED) == []
    assert cal.run_problems("Initial Transient Solution\nngspice-45 done\n") == []


@pytest.mark.parametrize("log", [
    PAUSED.replace("v(finished)", "v(done)"),
    PAUSED.replace("1 : condition met: stop  when v(finished) > 0.35\n", ""),
    PAUSED + "doAnalyses: TRAN:  Timestep too small; time = 5.1e-10, timestep = 1e-23: cause unrecorded.\n",
    "Error on line 379 or its substitute:\n  nstep gov 0 calstep\n",
    "run simulation(s) aborted\n",
])
def test_run_problems_report_errors_and_a_pause_on_another_signal(log):
    assert cal.run_problems(log)


# STEP LABELS

def test_step_label_names_fixed_and_bounded_steps():
    assert cal.step_label(2e-12, 2e-12) == "fixed step 2 ps"
    assert cal.step_label(4e-12, 100e-12) == "step 4 ps after each source edge and at most 100 ps between"
    assert cal.step_label(2e-12, 100e-12, 4e-12) == ("step 2 ps after each source edge (4 ps while the comparator "
                                                      "is off) and at most 100 ps between")


# FAILED RUNS

def test_build_step_model_fails_without_its_source(tmp_path, monkeypatch):
    monkeypatch.setattr(cal, "STEP_MODEL", tmp_path / "missing.va")
    with pytest.raises(cal.BenchError):
        cal.build_step_model(tmp_path)


def test_build_step_model_fails_without_openvaf(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(cal.BenchError):
        cal.build_step_model(tmp_path)


def fake_ngspice(folder, text, code=0, table=None):
    """An ngspice stand-in that prints text, may write a table, and exits with code."""
    tool = folder / "bin" / "ngspice"
    tool.parent.mkdir()
    script = f"#!/bin/sh\ncat <<'LOG'\n{text}LOG\n"
    if table is not None:
        script += f"cat > cosim.dat <<'DAT'\n{table}DAT\n"
    tool.write_text(script + f"exit {code}\n")
    tool.chmod(0o755)
    return f"{tool.parent}:/usr/bin:/bin"


TABLE = " time v(finished)\n 0 0\n 1e-9 0.7\n"


@pytest.mark.parametrize("text, code, table", [
    ("doAnalyses: TRAN:  Timestep too small; time = 5e-10\n", 0, TABLE),
    ("ngspice-45 done\n", 1, TABLE),
    (PAUSED, 0, None),
    (PAUSED, 0, " time v(finished)\n garbled\n"),
    ("Instance: alogic   Message: Warning: mismatched XSPICE/co-simulator input counts: 4/0.\n" + PAUSED, 0, TABLE),
])
def test_run_cosim_fails_on_a_run_that_did_not_run(tmp_path, monkeypatch, text, code, table):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, text, code, table))
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    run = tmp_path / "run"
    run.mkdir()
    (run / "cosim.dat").write_text(TABLE)
    image = tmp_path / "image.vvp"
    image.write_text("#! vvp\n")
    with pytest.raises(Exception) as caught:
        cal.run_cosim("V1 a 0 0\n", run, image)
    assert isinstance(caught.value, (cal.spicerun.SimulationError, cal.BenchError, ValueError))


def test_run_cosim_reads_a_run_that_paused_at_finished(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, PAUSED, 0, TABLE))
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    run = tmp_path / "run"
    run.mkdir()
    image = tmp_path / "image.vvp"
    image.write_text("#! vvp\n")
    data, cpu = cal.run_cosim("V1 a 0 0\n", run, image)
    assert data["v(finished)"] == pytest.approx([0.0, 0.7]) and cpu >= 0
    assert "stop when v(finished) > 0.35" in (run / "cosim.sp").read_text()
    assert (run / "logic.vvp").read_text() == "#! vvp\n"


# TIME-STEP BOUND

def test_step_bound_is_fine_at_each_source_edge_while_enabled_and_coarse_between(tmp_path, monkeypatch):
    library = cal.build_step_model(tmp_path)
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi {library}\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    idle = 5e-12
    deck = (f"VSRC a 0 PULSE(0 0.7 {cal.FIRST_EDGE} 20p 20p 1.98n {cal.PERIOD})\nR1 a b 1k\nC1 b 0 10f\n"
            "VEN en 0 PWL(0 0.7 4n 0.7 4.01n 0)\n"
            f".model calstep cal_step first_edge={cal.FIRST_EDGE} spacing={cal.PERIOD / 2} span={cal.EDGE_SPAN} "
            f"lead={cal.EDGE_LEAD} settle={cal.SETTLE_SPAN} fine={cal.STEP} idle={idle} threshold=0.35 "
            f"coarse={cal.COARSE_STEP}\n"
            f"NSTEP en 0 calstep\n.tran {cal.STEP} 8.5n 0 {cal.COARSE_STEP}\n")
    _, data = cal.spicerun.run_deck(deck, tmp_path, "bound", signals=["v(b)"])
    time_axis = data["time"][:-1]
    steps = np.diff(data["time"])
    phase = (time_axis - cal.FIRST_EDGE) % (cal.PERIOD / 2)
    near = (phase < cal.EDGE_SPAN - 1 * PS) | (phase > cal.PERIOD / 2 - cal.EDGE_LEAD + 1 * PS)
    enabled, disabled = near & (time_axis < 3.9 * NS), near & (time_axis > 4.1 * NS)
    assert enabled.sum() > 150 and np.all(steps[enabled] <= cal.STEP * 1.001)
    assert disabled.sum() > 60 and np.all(steps[disabled] <= idle * 1.001)
    assert np.max(steps[disabled]) > 2 * cal.STEP
    assert np.max(steps[~near]) > 5 * idle
    assert np.all(steps <= cal.COARSE_STEP * 1.001)
    # four edges after the start, each with its own short stretch
    assert np.sum(np.diff(near.astype(int)) == 1) >= 4


# FINISHED OUTPUT

FINISHED_BENCH = """`timescale 1ps/1ps
module finished_bench;
    parameter WRITE = 1;
    logic [3:0] in;
    wire [16:0] out;
    integer rise, done_rise, mult_rise, finished_rise;
    cal_cosim dut (.in(in), .out(out));
    initial begin
        in = 4'b0000;
        done_rise = -1;
        mult_rise = -1;
        finished_rise = -1;
        #1000 in[1] = 1'b1;
        for (rise = 0; rise < 90; rise = rise + 1) begin
            in[2] = rise[0] ^ rise[2];
            #2000 in[3] = 1'b1;
            #1;
            if (out[1] && done_rise < 0) done_rise = rise;
            if (out[2] && mult_rise < 0) mult_rise = rise;
            if (out[16] && finished_rise < 0) finished_rise = rise;
            #999 in[0] = WRITE && rise == 1;
            #1000 in[3] = 1'b0;
        end
        $display("DONE %0d MULT %0d FINISHED %0d", done_rise, mult_rise, finished_rise);
        $finish;
    end
endmodule
"""


@pytest.mark.parametrize("write", [1, 0])
def test_finished_rises_on_the_ref_rise_after_the_logic_raises_mult(tmp_path, write):
    bench = tmp_path / "finished_bench.sv"
    bench.write_text(FINISHED_BENCH)
    image = tmp_path / "finished_bench"
    sources = sorted(cal.RTL.glob("*.sv"))
    compiled = cal.subprocess.run(["iverilog", "-g2012", "-s", "finished_bench", "-P", f"finished_bench.WRITE={write}",
                                   "-o", str(image), str(bench), str(cal.WRAPPER), *map(str, sources)],
                                  capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    ran = cal.subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    words = ran.stdout.split()
    assert "DONE" in words, ran.stdout
    done, mult, finished = (int(words[words.index(name) + 1]) for name in ("DONE", "MULT", "FINISHED"))
    assert 40 < done < 70
    if write:
        # the band override lets the sequence go on to acquisition, where the lock detector counts 16 cycles
        assert mult == done + 16 and finished == mult + 1
    else:
        assert mult == finished == -1


# CO-SIMULATION FROM A PATH WITH CAPITALS

def logic_deck(image_name=None):
    """REF, the logic and its bridges, with no transistors, for 14 reference periods."""
    deck = (f"VDD vdd 0 {VDD}\nVREFS ref 0 PULSE(0 {VDD} 0.5n 20p 20p 1.98n {cal.PERIOD})\nVOUT out 0 0\n"
            + cal.logic_lines(VDD) + f".tran 10p {14 * cal.PERIOD}\n")
    if image_name is not None:
        deck = deck.replace(f'sim_args=["{cal.LOGIC_FILE}"]', f'sim_args=["{image_name}"]')
    return deck


@pytest.fixture(scope="module")
def logic_image(tmp_path_factory):
    return cal.build_logic(tmp_path_factory.mktemp("Logic"))


SIGNALS = ["v(ref)", "v(calsel)", "v(cmpen)"] + [f"v(ncode{bit})" for bit in range(5)]


def test_cosim_from_a_folder_with_capitals_loads_the_logic(tmp_path, logic_image):
    run = tmp_path / "Enntau Caps" / "CalRun"
    run.mkdir(parents=True)
    data, _ = cal.run_cosim(logic_deck(), run, logic_image, SIGNALS)
    samples = cal.logic_samples(data, VDD, SIGNALS)
    codes = [sample["ncode"] for sample in samples]
    # NCODE leaves its reset value 12 for the first probe, 15, when the searches start, and CALSEL rises
    assert codes[0] == 12 and 15 in codes
    first = codes.index(15)
    assert not samples[first - 1]["calsel"] and samples[first]["calsel"] and samples[first]["cmpen"]


def test_cosim_without_its_image_fails_at_once(tmp_path, logic_image):
    run = tmp_path / "CalRun"
    run.mkdir()
    with pytest.raises(cal.BenchError, match="logic image .* is missing"):
        cal.run_cosim(logic_deck(), run, tmp_path / "Missing.vvp", SIGNALS)
    assert not (run / "cosim.log").exists()


def test_cosim_stops_when_the_logic_does_not_load(tmp_path, logic_image):
    run = tmp_path / "CalRun"
    run.mkdir()
    with pytest.raises(cal.BenchError, match="did not load.*Unable to open"):
        cal.run_cosim(logic_deck("Gone.vvp"), run, logic_image, SIGNALS)


def test_place_logic_names_the_path_ngspice_will_read(tmp_path, logic_image):
    run = tmp_path / "CalRun"
    run.mkdir()
    placed = cal.place_logic(logic_image, run)
    assert placed == run / "logic.vvp" and placed.read_bytes() == logic_image.read_bytes()
    assert cal.LOGIC_FILE == cal.LOGIC_FILE.lower()


# HOLD WINDOW

def window_run(decisions, releases, held=("a", "b")):
    """Comparator clock rises at 4 and 8 ns; the outputs split and the held gate falls at the given delays."""
    data = {"time": TIME}
    clock = np.zeros(TIME.size)
    oa, ob = np.zeros(TIME.size), np.zeros(TIME.size)
    gates = {"a": np.zeros(TIME.size), "b": np.zeros(TIME.size)}
    for rise, decision, release, side in zip((4.0, 8.0), decisions, releases, held):
        clock = np.where((TIME >= rise * NS) & (TIME < (rise + 2) * NS), VDD, clock)
        oa = np.where((TIME >= rise * NS + decision) & (TIME < (rise + 2) * NS), VDD, oa)
        gates[side] = np.where((TIME >= (rise - 2) * NS) & (TIME < rise * NS + release), VDD, gates[side])
    data.update({"v(cmpclk)": clock, "v(xcomp.oa)": oa, "v(xcomp.ob)": ob,
                 "v(xramp.sela)": gates["a"], "v(xramp.selb)": gates["b"]})
    return data


@pytest.mark.parametrize("decisions, releases, margins", [
    ((30 * PS, 25 * PS), (100 * PS, 110 * PS), (70 * PS, 85 * PS)),
    ((25 * PS, 30 * PS), (110 * PS, 100 * PS), (85 * PS, 70 * PS)),
    ((120 * PS, 30 * PS), (100 * PS, 100 * PS), (-20 * PS, 70 * PS)),
])
def test_hold_margins_from_decision_to_release(decisions, releases, margins):
    found = cal.hold_margins(window_run(decisions, releases), VDD)
    # each edge is one 1 ps step of the grid
    assert found == pytest.approx(margins, abs=2 * PS)


def test_hold_margins_need_exactly_one_held_gate_and_a_decision():
    data = window_run((30 * PS, 30 * PS), (100 * PS, 100 * PS), held=("a", "a"))
    data["v(xramp.selb)"] = data["v(xramp.sela)"].copy()
    with pytest.raises(MeasureError):
        cal.hold_margins(data, VDD)
    data = window_run((30 * PS, 30 * PS), (100 * PS, 100 * PS))
    data["v(xcomp.oa)"] = np.zeros(TIME.size)
    with pytest.raises(MeasureError):
        cal.hold_margins(data, VDD)
    data = window_run((30 * PS, 30 * PS), (100 * PS, 100 * PS))
    data["v(cmpclk)"] = np.zeros(TIME.size)
    with pytest.raises(MeasureError):
        cal.hold_margins(data, VDD)


@pytest.mark.parametrize("name", cal.WINDOW_SIGNALS)
def test_hold_margins_reject_a_garbled_or_missing_signal(name):
    data = window_run((30 * PS, 30 * PS), (100 * PS, 100 * PS))
    data[name] = np.where(TIME > 5 * NS, np.nan, data[name])
    with pytest.raises(MeasureError):
        cal.hold_margins(data, VDD)
    del data[name]
    with pytest.raises(MeasureError):
        cal.hold_margins(data, VDD)
