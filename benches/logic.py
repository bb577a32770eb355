#!/usr/bin/env python3
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import logic_reference as reference  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
TOP = "enntau_logic"
SEED = 20261
RESET_SEEDS = 8
RESET_CHECKS = 16           # REF cycles checked after the release


def log(text):
    print(text, file=sys.stderr, flush=True)


def fail(text):
    log(f"logic bench: {text}")
    sys.exit(1)


def folder():
    base = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "runs" / "logic"
    base.mkdir(parents=True, exist_ok=True)
    return base


def sources():
    found = sorted(RTL.glob("*.sv"))
    if not any(path.stem == TOP for path in found):
        fail(f"no {TOP}.sv in {RTL}")
    return found


def require_tools():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not on PATH")
    try:
        import cocotb  # noqa: F401
        import cocotb_tools.runner  # noqa: F401
    except ImportError as problem:
        fail(f"cocotb is missing: {problem}")


# COCOTB CASES

def cocotb_failures(work):
    from cocotb_tools.runner import get_runner

    work.mkdir(parents=True, exist_ok=True)
    checks = work / "checks.jsonl"
    results = work / "results.xml"
    for stale in (checks, results):
        stale.unlink(missing_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=sources(), hdl_toplevel=TOP, build_dir=work / "build", always=True,
                 log_file=work / "build.log")
    path = os.pathsep.join([str(ROOT / "benches"), str(ROOT), os.environ.get("PYTHONPATH", "")])
    runner.test(test_module="logic_cases", hdl_toplevel=TOP, build_dir=work / "build", test_dir=work,
                seed=SEED, results_xml=str(results), log_file=work / "cases.log",
                extra_env={"LOGIC_CHECKS": str(checks), "PYTHONPATH": path})
    for line in (work / "cases.log").read_text().splitlines():
        if line.startswith(("PASS ", "FAIL ", "NOTE ")):
            log(line)
    failed = reference.read_checks(checks)
    failed += [f"{name}: the cocotb test failed or stopped" for name in reference.read_results_xml(results)]
    return failed


# RESET TEST

def reset_testbench(ports, registers):
    inputs = {"REF": "1'b0", "rst_n": "1'b1"}
    lines = ["`timescale 1ps/1ps", "module reset_test;"]
    for direction, width, name in ports:
        vector = f"[{width - 1}:0] " if width > 1 else ""
        if direction == "input":
            lines.append(f"    reg {vector}{name} = {inputs.get(name, '0')};")
        else:
            lines.append(f"    wire {vector}{name};")
    connections = ", ".join(f".{name}({name})" for _, _, name in ports)
    outputs = [name for direction, _, name in ports if direction == "output"]
    randomised = "\n".join(f"            {path} = $random(seed);" for path in registers)
    shown = "\n".join(f'            $display("OUT %0d {name} %b", point, {name});' for name in outputs)
    lines.append(f"""    {TOP} dut ({connections});

    integer seed, point, cycle;
    always #2000 REF = ~REF;

    task show;
        begin
{shown}
            point = point + 1;
        end
    endtask

    initial begin
        point = 0;
        if (!$value$plusargs("seed=%d", seed))
            seed = 0;
        if (seed != 0) begin
{randomised}
        end
        for (cycle = 0; cycle < 20; cycle = cycle + 1) begin
            @(negedge REF);
            FB = $random(seed);
            EARLY = $random(seed);
            LATE = $random(seed);
            EARLY0 = $random(seed);
            LATE0 = $random(seed);
            CMPOUT = $random(seed);
            REG_WE = $random(seed);
            REG_ADDR = $random(seed);
            REG_WDATA = $random(seed);
        end
        @(posedge REF);
        #700 rst_n = 1'b0;
        REG_WE = 1'b0;
        REG_ADDR = 2'd0;
        FB = 1'b0;
        EARLY = 1'b0;
        LATE = 1'b0;
        EARLY0 = 1'b0;
        LATE0 = 1'b0;
        CMPOUT = 1'b0;
        #10 show;
        repeat (3) @(posedge REF);
        @(negedge REF) rst_n = 1'b1;
        for (cycle = 0; cycle < {RESET_CHECKS}; cycle = cycle + 1) begin
            @(posedge REF);
            #100 show;
            FB = ~FB;
            CMPOUT = cycle[1];
        end
        $finish;
    end
endmodule
""")
    return "\n".join(lines)


def reset_unknowns(work):
    texts = {path: path.read_text() for path in sources()}
    modules = reference.rtl_registers(texts.values())
    registers = reference.register_paths(modules, TOP)
    ports = reference.top_ports(texts[RTL / f"{TOP}.sv"])
    bench = work / "reset_test.v"
    bench.write_text(reset_testbench(ports, registers))
    binary = work / "reset_test.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", "reset_test", str(bench),
                               *map(str, sources())], capture_output=True, text=True)
    if compiled.returncode != 0:
        fail(f"iverilog failed on the reset test:\n{compiled.stderr}")
    runs = []
    for seed in range(RESET_SEEDS + 1):
        done = subprocess.run(["vvp", "-n", str(binary), f"+seed={seed}"], capture_output=True, text=True)
        (work / f"reset_{seed}.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0 or "error" in done.stderr.lower():
            fail(f"vvp failed on the reset test, seed {seed}:\n{done.stderr}")
        runs.append(reference.reset_outputs(done.stdout))
    expected_points = RESET_CHECKS + 1
    for seed, run in enumerate(runs):
        points = {point for point, _ in run}
        if len(points) != expected_points:
            fail(f"reset test seed {seed} reached {len(points)} check points of {expected_points}")
    log(f"reset test: {len(registers)} registers, {len(runs) - 1} random starts and one unknown start")
    return reference.unknown_bits(runs[0], runs[1:])


def main():
    require_tools()
    work = folder()
    begin = time.process_time()
    try:
        failed = cocotb_failures(work / "cases")
        (work / "reset").mkdir(exist_ok=True)
        unknown = reset_unknowns(work / "reset")
    except (reference.BenchError, RuntimeError, OSError) as problem:
        fail(str(problem))
    for name in failed:
        log(f"failed check: {name}")
    for name, bit in unknown:
        log(f"unknown output after reset: {name}[{bit}]")
    children = os.times()
    log(f"logic bench: {time.process_time() - begin:.1f} s of CPU here, "
        f"{children.children_user + children.children_system:.1f} s in the simulators")
    print(f"failures = {len(failed)}")
    print(f"unknown_outputs = {len(unknown)}")


if __name__ == "__main__":
    main()
