#!/usr/bin/env python3
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import blocks  # noqa: E402
import measure  # noqa: E402
import spicerun  # noqa: E402
from model import params as model_params  # noqa: E402
from model.loop import figures_from_params  # noqa: E402


def nominal_part():
    """The nominal parameters, the first cold start's lock band and NCODE, and the pieces the seeded runs build on."""
    params, tables, visited, chosen, temperature, fb_offset = blocks.measure_blocks()
    model_params.save(params, blocks.output_folder() / "params.json")
    (_, band, ncode), = blocks.cold_starts(params, blocks.COLDSTART_PHASES[:1])
    if not blocks.pump_forward(params):
        raise measure.MeasureError("the nominal pump drives VCTRL the wrong way, so the seeded parts have no loop to judge")
    return params, tables, visited, chosen, temperature, fb_offset, band, ncode


def main():
    started = time.time()
    cpu = os.times()
    blocks.BENCH = "seeds"
    params, tables, visited, chosen, temperature, fb_offset, band, ncode = nominal_part()

    # The null's seeded runs are made at the corner's own temperature. At the temperature ends
    # some seeds' DAC and multiplier operating points do not converge at -40 C, and their CPU
    # would not fit the test run, so those ends take the pump and bias alone.
    null = blocks.own_temperature(temperature)
    runs = blocks.timed("pump, bias, vcm and detector under mismatch", blocks.mismatch_runs, fb_offset, null)
    figures = blocks.mismatch_figures(params, runs, band, ncode)

    # The nominal part's narrow bandwidth at the temperature ends is read here, where the nominal
    # blocks already run, so the blocks bench keeps to the corners' own temperatures.
    figures["bw_narrow_mhz"] = figures_from_params(params, band, blocks.DIVIDE, ncode)["bw_narrow_mhz"]
    blocks.log(f"nominal part: bw_narrow {figures['bw_narrow_mhz']:.3f} MHz in band {band} at NCODE {ncode}")
    if not null:
        blocks.log("the null's seeded runs are made at the corner's own temperature alone")
        measure.print_figures(figures)
        blocks.log_cpu(started, cpu)
        return

    # the smallest ratio too, whose lock band the search at N = 16 does not visit
    smallest = min(blocks.SEEDED_DIVIDES)
    tables_small, _, chosen_small = blocks.tune_for_search(params, temperature, f"corner{smallest}", tables,
                                                           divide=smallest)
    params_small = blocks.with_bands(params, tables_small).check()
    blocks.log(f"band search at N = {smallest} ends on {chosen_small}")

    # Only the slow corner's rows at its own 125 C read the seeded ramps, so every other
    # corner-end runs neither the ring at the far temperature nor the ramps.
    ends = None
    if blocks.ramps_wanted(temperature):
        ramp_ends = blocks.ramp_ends(params, tables, visited, chosen, temperature)
        ends = {blocks.DIVIDE: ramp_ends,
                smallest: blocks.ratio_ends(params, ramp_ends, tables_small, temperature, smallest)}

    by_divide = {blocks.DIVIDE: (params, band), smallest: (params_small, chosen_small)}
    jobs = blocks.seeded_jobs(runs[1:], runs[0]["gain"], by_divide, ends)
    out = blocks.output_folder()
    for seed, divide, seeded, _ in jobs:
        model_params.save(seeded, out / f"params_seed{seed}_n{divide}.json")
    figures.update(blocks.seeded_model_figures(jobs, blocks.COLDSTART_CYCLES * blocks.PERIOD))

    measure.print_figures(figures)
    blocks.log_cpu(started, cpu)


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, measure.MeasureError, model_params.ParamsError, ValueError) as problem:
        blocks.log(f"seeds bench failed: {problem}")
        sys.exit(1)
