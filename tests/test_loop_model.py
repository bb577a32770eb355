import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.loop import Loop, bandwidth_hz, peaking_db, phase_margin_deg, unity_gain_hz  # noqa: E402


# HAND CASE
# With C2 negligible, L = wn^2 (1 + s tau) / s^2, so the crossover solves
# w^4 = wn^4 (1 + w^2 tau^2) and the phase margin is atan(w tau).

def hand_crossover(loop):
    wn2 = loop.ip * loop.kv / (loop.n * loop.c1)
    tau = loop.r1 * loop.c1
    square = (wn2 ** 2 * tau ** 2 + math.sqrt(wn2 ** 4 * tau ** 4 + 4 * wn2 ** 2)) / 2
    return math.sqrt(square), tau


def test_crossover_and_margin_match_hand_case():
    loop = Loop(ip=72e-6, kv=3e9, n=16, r1=2.5e3, c1=384e-12, c2=1e-18)
    omega, tau = hand_crossover(loop)
    assert unity_gain_hz(loop) == pytest.approx(omega / (2 * math.pi), rel=1e-4)
    assert phase_margin_deg(loop) == pytest.approx(math.degrees(math.atan(omega * tau)), abs=0.05)
    assert loop.zeta == pytest.approx(0.5 * math.sqrt(0.18 * 3e9 * 960e-9 / 16), rel=1e-9)


def test_kv_taken_in_hertz_per_volt():
    # The same loop with Kv misread as rad/s would cross over 2 pi higher
    plain = Loop(ip=72e-6, kv=3e9, n=16, r1=2.5e3, c1=384e-12, c2=1.28e-12)
    radians = Loop(ip=72e-6, kv=2 * math.pi * 3e9, n=16, r1=2.5e3, c1=384e-12, c2=1.28e-12)
    assert 5.0e6 < unity_gain_hz(plain) < 6.0e6
    assert unity_gain_hz(radians) / unity_gain_hz(plain) > 5


def test_plan_figures():
    narrow = Loop(ip=72e-6, kv=3e9, n=16, r1=2.5e3, c1=384e-12, c2=1.28e-12)
    acquisition = Loop(ip=72e-6, kv=3e9, n=16, r1=2.5e3, c1=19.2e-12, c2=1.28e-12)
    assert bandwidth_hz(narrow) == pytest.approx(6.2e6, rel=0.03)
    assert peaking_db(narrow) == pytest.approx(0.22, abs=0.03)
    assert bandwidth_hz(acquisition) == pytest.approx(8.7e6, rel=0.03)
    assert phase_margin_deg(acquisition) == pytest.approx(54, abs=1)
    assert peaking_db(acquisition) > peaking_db(narrow)


def test_refuses_a_loop_with_no_bandwidth():
    dead = Loop(ip=0.0, kv=3e9, n=16, r1=2.5e3, c1=384e-12, c2=1.28e-12)
    with pytest.raises(ValueError):
        bandwidth_hz(dead)
