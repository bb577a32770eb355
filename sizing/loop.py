"""Loop component sizes from the measured oscillator gain, and the loop figures they give."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.loop import Loop, bandwidth_hz, peaking_db, phase_margin_deg  # noqa: E402

# PLAN
REFERENCE_PERIOD = 4e-9
DIVIDE = 16
IP_R1 = 0.18          # V, held by the replica
R1 = 2.5e3
N_NOMINAL = 20
RC_TARGET = 960e-9    # T/(2K), K about 2.1e-3
C2_RATIO = 15         # C2 = Ca/15 keeps the acquisition margin
PLAN_KV = 3.0e9       # Hz/V at the lock point


def sizes(kv):
    ip = IP_R1 / R1
    c1 = RC_TARGET / R1
    ca = c1 / N_NOMINAL
    return {"ip": ip, "unit": ip / (DIVIDE / 2), "r1": R1, "c1": c1, "ca": ca, "c2": ca / C2_RATIO, "kv": kv}


def figures(size, kv, c1=None, ip_r1_scale=1.0, rc_scale=1.0):
    narrow = Loop(size["ip"] * ip_r1_scale, kv, DIVIDE, size["r1"], (c1 or size["c1"]) * rc_scale, size["c2"])
    acquisition = Loop(size["ip"] * ip_r1_scale, kv, DIVIDE, size["r1"], size["ca"], size["c2"])
    return {"bw_narrow_mhz": bandwidth_hz(narrow) / 1e6, "peaking_db": peaking_db(narrow), "zeta": narrow.zeta,
            "bw_acq_mhz": bandwidth_hz(acquisition) / 1e6, "pm_acq_deg": phase_margin_deg(acquisition),
            "zeta_acq": acquisition.zeta}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kv_ghz_per_v", type=float, help="Kv at the lock point from the ring bench, GHz/V")
    kv = parser.parse_args().kv_ghz_per_v * 1e9
    size = sizes(kv)
    print(f"kv_ghz_per_v = {kv / 1e9:.3f}")
    print(f"ip_ua = {size['ip'] * 1e6:.2f}")
    print(f"unit_cell_ua = {size['unit'] * 1e6:.3f}")
    print(f"r1_kohm = {size['r1'] / 1e3:.3f}")
    print(f"c1_pf = {size['c1'] * 1e12:.1f}")
    print(f"ca_pf = {size['ca'] * 1e12:.2f}")
    print(f"c2_pf = {size['c2'] * 1e12:.3f}")
    for name, value in figures(size, kv).items():
        print(f"{name} = {value:.3f}")
    # crossover Ip R1 Kv / N held at the plan's value
    print(f"unit_cell_for_plan_ua = {size['unit'] * PLAN_KV / kv * 1e6:.3f}")

    # Spread: Kv +-27 %, Ip R1 +-7 %, R1 C1 +-5 % after calibration, C2 with the passives
    worst = {}
    for kv_scale in (0.73, 1.27):
        for ip_scale in (0.93, 1.07):
            for rc_scale in (0.95, 1.05):
                for name, value in figures(size, kv * kv_scale, ip_r1_scale=ip_scale, rc_scale=rc_scale).items():
                    low, high = worst.get(name, (value, value))
                    worst[name] = (min(low, value), max(high, value))
    for name, (low, high) in worst.items():
        print(f"{name}_min = {low:.3f}")
        print(f"{name}_max = {high:.3f}")


if __name__ == "__main__":
    main()
