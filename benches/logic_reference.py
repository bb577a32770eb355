import json
import math
import re
import xml.etree.ElementTree as ElementTree
from pathlib import Path

CODES = 32
BANDS = 32
WINDOW = 32                     # reference cycles a band count
DIVIDES = {0b00: 14, 0b01: 16, 0b10: 18}

# Cases of the cocotb bench, each of which must report at least one check.
CASES = ["cold_start_14", "cold_start_16", "cold_start_18", "band_override", "override_set_locked",
         "override_change_locked", "override_clear_locked", "band_fail", "divide_write_locked",
         "divide_write_searching", "tracker_noise", "divide_refused", "track_enable", "tracker_drift", "lock_loss",
         "cal_stuck_high", "cal_stuck_low", "cal_offset", "null_leak", "null_end_code", "null_divide_write",
         "null_lock_loss"]


class BenchError(RuntimeError):
    pass


# CALIBRATION RULE

def search_end(raises):
    """End code of one search and whether it ends outward.

    raises(code) is True when the decision at that code says the code must rise. The search
    ends on the first code that reads low, or on 31. It ends outward at 31 still reading
    raise, or at 0 already reading low.
    """
    for code in range(CODES):
        if not raises(code):
            return code, code == 0
    return CODES - 1, True


def mean_code(first, second):
    return (first + second + 1) // 2


def calibrated(decide, calsel):
    """(code, failed, sum of the end codes) of one bank, from decide(code, calsel, chop), the comparator."""
    direct, direct_out = search_end(lambda code: decide(code, calsel, False))
    swapped, swapped_out = search_end(lambda code: not decide(code, calsel, True))
    return mean_code(direct, swapped), direct_out and swapped_out, direct + swapped


def tracked_code(decide, loop_sum, replica_sum_at_cal):
    """Loop code that the tracker settles on, for a replica that now decides as decide does."""
    direct, _ = search_end(lambda code: decide(code, False, False))
    swapped, _ = search_end(lambda code: not decide(code, False, True))
    total = direct + swapped + loop_sum - replica_sum_at_cal + 1
    return min(max(total // 2, 0), CODES - 1)


# BAND RULE

def band_counts(frequency, vmid, divide, period):
    """Real FB count over the window at VMID for every band, from frequency(band, vctrl) in Hz."""
    return {band: frequency(band, vmid) / divide * WINDOW * period for band in range(BANDS)}


def band_acceptable(chosen, counts, slack=1.0):
    """True when the chosen band's count is within slack counts of the best band's distance."""
    if chosen not in counts:
        raise BenchError(f"band {chosen} has no count")
    best = min(abs(count - WINDOW) for count in counts.values())
    return abs(counts[chosen] - WINDOW) <= best + slack


def band_reaches(frequency, band, target, vctrl_range):
    """(covered, lowest, highest): whether the band spans target Hz between the two VCTRL ends."""
    ends = [frequency(band, vctrl) for vctrl in vctrl_range]
    if len(ends) != 2:
        raise BenchError(f"the VCTRL range has {len(ends)} ends, not two")
    if not all(math.isfinite(value) for value in ends):
        raise BenchError(f"band {band} has no finite frequency at {list(vctrl_range)} V")
    low, high = min(ends), max(ends)
    return low <= target <= high, low, high


# RESULT FILES

def read_checks(path, cases=CASES):
    """Failed checks from the cocotb bench's JSON lines; a case that reported nothing fails."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} was not written")
    failed, seen = [], set()
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            record = json.loads(line)
            case, check, ok = record["case"], record["check"], record["ok"]
        except (json.JSONDecodeError, KeyError, TypeError) as problem:
            raise BenchError(f"{path} line {number} is garbled: {problem}") from problem
        if not isinstance(ok, bool):
            raise BenchError(f"{path} line {number}: ok is not true or false")
        seen.add(case)
        if not ok:
            failed.append(f"{case}.{check}: {record.get('detail', '')}")
    failed += [f"{case}: reported no check" for case in cases if case not in seen]
    return failed


def read_results_xml(path):
    """Names of the cocotb tests that failed or errored, from its JUnit results file."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} was not written")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as problem:
        raise BenchError(f"{path} is garbled: {problem}") from problem
    cases = list(root.iter("testcase"))
    if not cases:
        raise BenchError(f"{path} holds no test")
    return [case.get("name", "?") for case in cases
            if case.find("failure") is not None or case.find("error") is not None]


# RESET TEST

RESET_LINE = re.compile(r"^OUT (\d+) (\w+) ([01xzXZ]+)$")


def reset_outputs(text):
    """{(check point, output): bits} from the reset testbench's OUT lines; none at all fails."""
    values = {}
    for line in text.splitlines():
        match = RESET_LINE.match(line.strip())
        if match:
            point, name, bits = match.groups()
            values[(int(point), name)] = bits.lower()
    if not values:
        raise BenchError("the reset testbench printed no output values")
    return values


def unknown_bits(reference, others):
    """Output bits that are X or Z in any run, or that differ from the reference run."""
    bad = set()
    for key, bits in reference.items():
        for index, bit in enumerate(bits):
            if bit not in "01":
                bad.add((key[1], index))
    for run in others:
        if set(run) != set(reference):
            raise BenchError("the reset runs printed different check points")
        for key, bits in run.items():
            if len(bits) != len(reference[key]):
                raise BenchError(f"{key[1]} changed width between runs")
            for index, bit in enumerate(bits):
                if bit not in "01" or bit != reference[key][index]:
                    bad.add((key[1], index))
    return sorted(bad)


# REGISTERS OF THE RTL

NONBLOCKING = re.compile(r"^\s*([A-Za-z_]\w*)\s*(?:\[[^\]]*\])?\s*<=", re.M)
MODULE = re.compile(r"^\s*module\s+(\w+)", re.M)


def rtl_registers(texts):
    """{module: (registers, [(instance, module)])} from SystemVerilog texts of one module each."""
    found = {}
    for text in texts:
        names = MODULE.findall(text)
        if len(names) != 1:
            raise BenchError(f"an RTL file holds {len(names)} modules, not one")
        found[names[0]] = (sorted(set(NONBLOCKING.findall(text))), text)
    result = {}
    for module, (registers, text) in found.items():
        instances = []
        for other in found:
            for instance in re.findall(rf"^\s*{other}\s+(\w+)\s*\(", text, re.M):
                instances.append((instance, other))
        result[module] = (registers, instances)
    return result


def register_paths(modules, top, prefix="dut"):
    """Hierarchical names of every register under top."""
    if top not in modules:
        raise BenchError(f"no module {top}")
    registers, instances = modules[top]
    paths = [f"{prefix}.{name}" for name in registers]
    for instance, module in instances:
        paths += register_paths(modules, module, f"{prefix}.{instance}")
    return paths


# PORTS OF THE TOP

PORT = re.compile(r"^\s*(input|output)\s+logic\s*(?:\[(\d+):0\])?\s*(\w+)\s*,?\s*(?://.*)?$", re.M)


def top_ports(text):
    """[(direction, width, name)] of a module's ANSI port list, one port a line."""
    ports = [(direction, int(high) + 1 if high else 1, name) for direction, high, name in PORT.findall(text)]
    if not any(direction == "output" for direction, _, _ in ports):
        raise BenchError("the module declares no output")
    return ports
