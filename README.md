# Enntau

Enntau is an eight-phase, 4 GHz receive-clock PLL for ASAP7 at 0.7 V. It is an integer-N
charge-pump loop that makes eight phases 45° apart, from 3.5 to 4.5 GHz, out of a 250 MHz
reference, for the quarter-rate samplers of four 16 Gb/s lanes. Its loop filter is R1 in series
with a capacitance multiplier (C1 = n·Ca) plus C2. A calibration sets n so that R1·C1 tracks the
reference period, and the pump current follows a replica of R1, so damping and bandwidth follow
the reference instead of the passive spread. During acquisition the multiplier is off (C1 = Ca).

The design is pre-layout, on the kit's predictive models. Every block is a hand-written SPICE
subcircuit of ASAP7 transistors with ideal, corner-scaled R and C and an estimated wire load on
every local net.

```
 REFIN -[refbuf]- REF -+------------------------------------------+-> calramp, logic
                       v                                          |
                  +---------+ UP/UPB +----+ VCTRL +------+--------+  P0..P7  +-------+
                  |   pfd   |------->| cp |---+-->| bias |  ring  |--------->| phbuf |--> PH0..PH7
                  | lockwin |------->|    |   |   +------+--------+          +-------+
                  +---------+ DN/DNB +----+  R1  C2            | P0
                    ^    |  EARLY/LATE        |                v
                    |    +--> logic          VX -- vcm    +------+    +----------+
                    |                        (n·Ca)       | div2 |--->|   divn   |--+
                    +---------------------------------------------- FB (7, 8, 9) ---+
   calramp (Ic·T/(n·Ca_rep) against K'·Ic·R1_rep) -> sacomp -> logic -> NCODE
```

## Results

Figures at the typical corner (tt, 0.7 V, 25 °C) unless stated. All are from schematic
simulations in ngspice. The limits are the specification's.

| Figure | Value | Limit | Run |
|---|---|---|---|
| Lowest output frequency, all bands | 2.235 GHz (2.62 GHz worst, ff at 125 °C) | at most 3.4 GHz | `make ring`, and ring bench in `make test`, schematic |
| Highest output frequency, all bands | 6.154 GHz (5.02 GHz worst, ss at 125 °C) | at least 4.6 GHz | `make ring`, and ring bench in `make test`, schematic |
| Smallest adjacent band overlap | 0.848 of a band (0.704 worst, ff at 125 °C) | at least 0.333 | `make ring`, and ring bench in `make test`, schematic |
| Ring start after START falls | 0.165 ns | 2 ns (plan) | `make ring`, schematic |
| Kv at the lock point (band 10, 4.0 GHz) | 2.77 GHz/V (1.80 to 3.39 over corners and temperature ends) | 3.0 GHz/V ±27 % (plan) | loop bench and ring bench in `make test`, schematic |
| Settled phase error from a 0.25 T start | 0.52 % of T | at most 2.25 % of T | `make loop` at tt, run (a), behavioural ring and dividers, schematic |
| Ring periods per reference period, minus 16 | 0 | 0 | `make loop` at tt, lock runs (b), schematic |
| Cycles with pump charge of the wrong sign | 0 (6 judged in the −10 ps run, 2 in the +10 ps run, see below) | 0 | `make loop` at tt, lock runs (b), schematic |
| Supply power, locked, eight phases loaded | 0.552 mW | at most 20 mW | `make loop` at tt, lock runs (b), schematic |
| Power by block | bias 0.131, ring 0.156, phase buffers 0.055, div2 and divn 0.011, the rest of the top 0.200 mW | plan: about 9 mW in all | `make loop` at tt, free run free1 (one supply a block) and lock runs (b), schematic |
| Pump current up and down at 0.35 V, N = 16 | 70.99 and 70.96 µA | 72 µA (plan) | `make cp`, schematic |
| Pump UP/DN match, VCTRL 0.15 to 0.55 V | 0.74 % | at most 2 % (plan) | `make cp`, schematic |
| Lock window τw | 68.4 ps (65.4 at ff, 78.1 at ss) | 55 to 85 ps (plan) | `make pfd`, schematic |
| Detector dead zone, wrong lock-window decisions | 0 ps, 0 | 0, 0 | `make pfd`, schematic |
| Multiplier ratio n at codes 0, 12, 31 | 14.22, 20.32, 29.97 | 14, 20, 29.5 (plan) | `make vcm`, schematic |
| Multiplier quiescent leak | 76 nA | at most 180 nA (plan) | `make vcm`, schematic |
| Multiplier series resistance at code 12 | 110 Ω | about 7 % of R1 (plan) | `make vcm`, schematic |
| div2 and divn, highest working clock | above 22 GHz and 14.8 GHz | 1.2 times the ring (plan) | `make div`, schematic |
| Calibration decision flip, direct and swapped | code 12 and 12 | code 12 at tt (plan) | `make cal`, schematic |

The loop was closed on behavioural blocks first (`make loop-behavioural`), and each block was then
put in on transistors one at a time with the loop kept locked. Run (a) uses a behavioural ring and
dividers fitted to the ring's tuning curve at the corner, because the whole transistor loop would
need hours for the settling run. Runs (b) are the whole analog top on transistors, started in lock
at +10 ps and at −10 ps. In run (a) at tt the loop slips one cycle in its first 20 ns before it
settles (lock transient below), which earlier runs with 32 cycles did not show. The whole top has
no DC solution in ngspice, so runs (b) start from zero with the analog core's operating point as
initial conditions, and the bench holds VCTRL and VX (test ports of the top) at their preset until
just before the first FB edge. The loop's sizes follow the plan (Ip·R1 = 0.18 V, R1 = 2.5 kΩ, Ca =
19.2 pF, C2 = Ca/15). With the measured Kv of 2.77 GHz/V the loop equations give a narrow-mode
bandwidth of 5.6 MHz and an acquisition margin of 53° (model, nominal passives, `make loop-sizing
KV=2.77`).

The lock runs place their first REF edge 10 ps before or after the first FB edge of an idle run
of the same top (REF low, VCTRL and VX held), and judge the ten cycles after it. Until 1.9 ns the
bench holds VCTRL, VX, IREF and the pump's replica and dummy nodes at their operating point:
under uic the devices' inner nodes start at zero, and without that hold the pump's replica loop
left its UP sources nearly off for about 8 ns, so that its pulses carried up to 2.8 fC more or
less than the phase error asked for, decaying over five cycles (Design failures, Loop bench). With the hold a
check run gave pulse charges within 0.1 fC of 72 µA times the error. The pump charge that is
judged is that of the pulse window (0.25 ns before REF to 0.5 ns after), net of the steady
current of the rest of its cycle.

In `make loop` at tt (40 minutes) both runs still moved about −15 ps in their first, unjudged
cycle, which the pump's first pulse alone (about 1 ps) does not explain; the idle run keeps its
hold and the lock runs release it, so the two differ in that cycle. The run started at −10 ps
reached its first judged cycle at −24.1 ps and fell to +0.3 ps, with negative pump charge in the
six cycles beyond 5 ps; the run started at +10 ps reached it at −6.0 ps (charge −0.06 fC) and
rose to +5.0 ps. Within 5 ps cycles are not judged for sign: there the detector's offset of
about 1 ps and the pump's steady imbalance (about +0.3 fC a cycle here) can outweigh the error's
own charge. The start offset is on the pending list.

Power is far below the plan's budget of about 9 mW: the ring draws 0.22 mA and each phase buffer
drives a sampler-sized inverter with a few fF. The loads run from a supply of their own, so the
figure is the IP's. The jitter row, which the ring's current sets, is not measured yet.

The table of every row over corners, as the sign-off tool judged it, is left in
`build/signoff/enntau/spec/table.md` by `make test`. What is not met yet, and why, is listed in
`signoff/pending`.

![Ring tuning curves at tt](doc/ring_tuning_tt.png)

![Lock transient at tt](doc/lock_transient_tt.png)

## Commands

| command | what it does |
|---|---|
| `make` | runs the loop bench at tt and prints its figures |
| `make test` | runs everything CI runs: the pytest cases, then `signoff run signoff/enntau.toml` |

Other targets run one bench at tt (`make ring`, `make cp`, `make pfd`, `make div`, `make vcm`,
`make cal`), rebuild the sizing tables (`make sizing`), print the loop sizes for a measured Kv
(`make loop-sizing KV=3.0`), run the loop on behavioural blocks (`make loop-behavioural`) and
redraw the plots (`make plots`). `SIGNOFF_CORNER=ss` or `ff` runs a bench at another corner.

## Sign-off

The project needs the `signoff` tool, which is installed on the machine and judges the benches
against the specification's rows in `signoff/enntau.limits.toml`. Only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending
list.

The tool also needs ngspice 45 with the BSIM-CMG OSDI model, the ASAP7 kit under `$PDK_ROOT`, and
Python 3 with NumPy, SciPy, Matplotlib and pytest (`.ci/run` installs the Python packages).

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one block a file, and `enntau.sp`, the analog top |
| `benches/` | the benches, the measurement code and the behavioural blocks of the loop bench |
| `model/` | the phase-domain loop equations |
| `sizing/` | the gm/ID and inverter-delay tables with their generators, and the loop sizing |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest cases, their inputs in `tests/cases/`, and the fault patches |
| `doc/` | design review, design failures, bench wall times and plots |
