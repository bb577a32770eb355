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

RESULTS_TABLE

The table of every row over corners, as the sign-off tool judged it, is left in `spec/table.md`
by `make test`. What is not met yet, and why, is listed in `signoff/pending`.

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
