# Enntau

Enntau is an eight-phase, 4 GHz receive-clock PLL for ASAP7 at 0.7 V. It is an integer-N
charge-pump loop that makes eight phases 45° apart, from 3.5 to 4.5 GHz, out of a 250 MHz
reference, for the quarter-rate samplers of four 16 Gb/s lanes. Its loop filter is R1 in series
with a capacitance multiplier (C1 = n·Ca) plus C2. A calibration sets n so that R1·C1 tracks the
reference period, and the pump current follows a replica of R1, so damping and bandwidth follow
the reference instead of the passive spread. During acquisition the multiplier is off (C1 = Ca).
A SystemVerilog controller runs the start-up sequence, the band search, the lock detector, the
calibration searches and the background tracker.

The design is pre-layout, on the kit's predictive models. Every analog block is a hand-written
SPICE subcircuit of ASAP7 transistors with ideal, corner-scaled R and C and an estimated wire load
on every local net.

```
 REFIN -[refbuf]- REF -+------------------------------------------+-> calramp, logic
                       v                                          |
                  +---------+ UP/UPB +----+ VCTRL +------+--------+  P0..P7  +-------+
                  |   pfd   |------->| cp |---+-->| bias |  ring  |--------->| phbuf |--> PH0..PH7
                  | lockwin |------->|    |   |   +------+--------+          +-------+
                  +---------+ DN/DNB +----+  R1  C2            | P0 (P1..P7: div2load dummies)
                    ^    |  EARLY/LATE        |                v
                    |    |  EARLY0/LATE0     VX -- vcm    +------+    +----------+
                    |    +--> logic           |  (n·Ca)    | div2 |--->|   divn   |--+
                    |                         +-- leakdac  +------+    +----------+  |
                    |                            (LSIGN, LMAG)                        |
                    +---------------------------------------------- FB (7, 8, 9) ---+
   calramp (Ic·T/(n·Ca_rep) against K'·Ic·R1_rep, code RCODE) -CMPCLK-> sacomp -> CMPOUT -> logic
   logic (rtl/): registers, sequencer, band search, lock detector, calibration, tracker and
          static-offset servo -> BAND, NCODE, RCODE, MULT, CALSEL, PRESET, EN, START, RSTN, NSEL,
          DIV, CMPEN, CHOP, LSIGN, LMAG
```

## Results

Every figure below is from a schematic simulation in ngspice, or from the model fed with
schematic simulations where it says model. The limits are the specification's, "own row" marks a
row of the project's own configuration and "plan" a figure of the design plan. Corner figures are
from the sign-off run of `make test` on a clean clone of commit 0e06cd6 (`bash .ci/run`) unless
another run is named. The seeded rows run the seeds bench's bias, pump, multiplier, leak DAC and
detector at five fixed seeds with 10 mV of threshold offset on every transistor instance, and put
each seed's pump tables, Kv, leak, DAC currents and reset pulse through the model.

| Figure | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|
| Lowest output frequency, all bands (-40 / 125 °C) | 2.116 / 2.276 GHz | 2.040 / 2.118 GHz | 2.139 / 2.370 GHz | at most 3.4 GHz | ring bench, schematic |
| Highest output frequency, all bands (-40 / 125 °C) | 6.023 / 5.828 GHz | 5.022 / 4.802 GHz | 7.212 / 7.004 GHz | at least 4.6 GHz | ring bench, schematic |
| Smallest adjacent band overlap (-40 / 125 °C) | 0.883 / 0.816 | 0.898 / 0.833 | 0.856 / 0.781 | at least 0.333 of a band | ring bench, schematic |
| Kv at the lock point, N = 16 (-40 / 125 °C) | 3.31 / 2.04 GHz/V | 3.29 / 1.85 GHz/V | 3.44 / 2.24 GHz/V | 3.0 GHz/V ±27 % (plan) | blocks bench, ring on transistors |
| Narrow-mode bandwidth, N = 16 | 6.19 MHz | 4.49 MHz | 7.14 MHz | 4 to 9 MHz | blocks bench, model |
| Narrow-mode bandwidth, N = 16 (-40 / 125 °C) | 7.47 / 5.02 MHz | 7.22 / 4.49 MHz | 7.14 / 5.47 MHz | 4 to 9 MHz (own row) | blocks bench at the corners' own temperatures and seeds bench at the other ends, model, sign-off run of 3ed0a01 |
| Narrow-mode bandwidth, N = 16, 5 seeds of pump and bias, lowest to highest | 5.55 to 6.58 MHz | 4.12 to 4.70 MHz | 6.28 to 7.67 MHz | 4 to 9 MHz (own row) | seeds bench, model with seeded pump and bias |
| The same at -40 / 125 °C | 6.55 to 8.03 / 4.60 to 5.26 MHz | 6.33 to 7.74 / 4.12 to 4.70 MHz | 6.28 to 7.67 / 5.00 to 5.73 MHz | 4 to 9 MHz (own row) | seeds bench, model with seeded pump and bias |
| Narrow-mode peaking, N = 16 | 0.21 dB | 0.26 dB | 0.18 dB | at most 1.5 dB | blocks bench, model |
| Narrow-mode peaking, N = 16, worst of 5 seeds (-40 / 125 °C) | 0.20 / 0.24 dB | 0.21 / 0.28 dB | 0.20 / 0.22 dB | at most 1.5 dB (own row) | seeds bench, model with seeded pump and bias |
| Acquisition bandwidth, N = 16 | 8.37 MHz | 5.82 MHz | 10.42 MHz | at most 25 MHz | blocks bench, model |
| Acquisition bandwidth, N = 16, worst of 5 seeds (-40 / 125 °C) | 10.28 / 7.07 MHz | 9.93 / 6.00 MHz | 10.94 / 8.47 MHz | at most 25 MHz (own row) | seeds bench, model with seeded pump and bias |
| Acquisition phase margin, N = 16 | 54.4° | 53.2° | 52.0° | at least 40° | blocks bench, model |
| Acquisition phase margin, N = 16, worst of 5 seeds (-40 / 125 °C) | 56.3° / 49.6° | 59.7° / 52.0° | 50.1° / 47.0° | at least 40° (own row) | seeds bench, model with seeded pump and bias |
| Ip·R1 against 72 µA · 2.5 kΩ, worst of 5 seeds (-40 / 125 °C) | -7.2 / +3.8 % | -8.9 / -3.7 % | -5.9 / +5.4 % | within ±12 % (own row) | seeds bench, seeded bias and pump on transistors |
| Cold start to within 2.25 % of T | 1.06 µs | 1.24 µs | 1.10 µs | at most 3 µs | blocks bench, model |
| Control voltage through the temperature ramps, band changes, lock losses | | 0.351 to 0.365 V, 0, 0 | | 0.15 to 0.55 V, 0, 0 | blocks bench at ss, model with the ring at both temperature ends |
| Pump current at the lock point, N = 16 | 70.3 µA | 59.9 µA | 88.0 µA | 72 µA/rscale (plan) | blocks bench, bias and pump on transistors |
| Lock window τw | 68.9 ps | 80.1 ps | 66.3 ps | 55 to 85 ps (plan) | blocks bench, schematic |
| Detector reset pulse, UP and DN both on | 46.6 ps | 63.0 ps | 36.6 ps | | blocks bench, schematic |
| R1·C1 after calibration, nominal part (-40 / 125 °C) | -1.50 / +1.07 % | +0.21 / +2.89 % | -1.99 / +0.42 % | within ±5 % | cal bench, schematic and logic |
| R1·C1 after calibration, worst of nominal and 5 seeds (-40 / 125 °C) | +80.0 / +47.2 % | +77.6 / +55.7 % | +77.7 / +47.5 % | within ±5 % | cal bench, schematic and logic |
| R1·C1 before trim (-40 / 125 °C) | -1.5 / +1.1 % | +30.3 / +33.6 % | -29.2 / -27.2 % | 25 to 35 % at ss, -35 to -25 % at ff | cal bench, schematic |
| Calibration runs ending with CAL_FAIL, of 6 (-40 / 125 °C) | 0 / 0 | 0 / 0 | 0 / 0 | 0 (own row) | cal bench, schematic and logic |
| Codes left between the nominal part's code and the end of the range (-40 / 125 °C) | 10 / 11 | 4 / 5 | 4 / 6 | | cal bench, schematic and logic |
| Comparator decision ahead of the held ramp's release, worst of nominal and 5 seeds (-40 / 125 °C) | 62.6 / 56.5 ps | 68.0 / 82.8 ps | 41.5 / 35.4 ps | at least 20 ps (own row) | cal bench, schematic and logic |
| Capacitance at VX in acquisition against Ca, 20 µA either way | | +4.81 % | +0.15 % | within ±10 % (own row) | vcm bench, schematic |
| Step of VX at the mode switch | | +1.16 mV | -0.30 mV | within ±5 mV (own row) | vcm bench, schematic |
| Narrow-mode static offset after the null, multiplier and leak DAC, worst of 5 seeds over the corner's codes | | +11.9 ps | -375.5 ps | within ±18 ps (own row) | vcm bench, schematic, `signoff sim` of 76b17b1 |
| The same before the null | | -105.8 ps | -438.9 ps | at most 45 ps (plan) | the same |
| Cold start to within 2.25 % of T, worst of 5 seeds at N = 14 and 16 | never in 8 µs | 1.276 µs | never in 8 µs | at most 3 µs (own row) | seeds bench, model with seeded pump, bias, multiplier, leak DAC and detector, with the lock rule for an offset past the window, `signoff sim` of 0d73ad3 |
| Static offset after the null, worst of 5 seeds at N = 14 and 16 | +67.7 ps | -6.0 ps | +159.9 ps | within ±18 ps (own row) | the same |
| Seeded runs whose null ends at an end code, of 10 | 4 | 0 | 8 | 0 (own row) | the same |
| Seeded temperature ramps: lock losses, band changes | | 0, 0 | | 0, 0 (own rows) | the same, ss with the ring at both temperature ends |
| Zero-threshold sign: decision threshold and dead band, nominal and 5 seeds of lockwin | -2.0 to -0.5 ps, at most 3.3 ps | -2.3 to -0.2 ps, at most 3.8 ps | -1.7 to -0.5 ps, at most 2.8 ps | | detector bench by hand, schematic |
| Worst adjacent phase-spacing error, 20 seeds | | 4.38 ps | | at most 2.5 ps | ringmm bench, schematic |
| Settled phase error from a 0.25 T start, run (a), worst of the last ten cycles | 0.49 % | 0.05 % | 0.17 % | at most 2.25 % of T | loop bench, behavioural ring and dividers, schematic |
| Ring periods per reference period, minus 16, lock run (b) | 0 | 0 | 0 | 0 | loop bench, schematic |
| Cycles with pump charge of the wrong sign, lock run (b) | 0 (5 late, 5 early judged) | 0 (5 late, 5 early judged) | 0 (5 late, 5 early judged) | 0 | loop bench, schematic |
| Supply power, locked, eight phases loaded | 1.200 mW | 0.954 mW | 1.598 mW | at most 20 mW (tt) | loop bench, lock run (b), schematic, sign-off run of 3ed0a01 |
| Model against the transistor loop, share of the step | 6.3 % (run (a)), 9.4 % (run (b)) | 5.1 % (run (a)), 19.3 % (run (b)) | 7.1 % (run (a)), 4.3 % (run (b)) | at most 20 % | loop bench, model and schematic, sign-off run of 3ed0a01 |
| Logic bench failures, unknown outputs after reset | 0, 0 | | | 0, 0 | logic bench, RTL in Icarus with the model |
| Pump UP/DN match, VCTRL 0.15 to 0.55 V, IREF from the bias | 1.05 % | 1.75 % | 0.36 % | at most 2 % (plan) | cp bench by hand on commit a84c308, schematic |
| Bias noise at the lock point, L(1 MHz) from the bias alone | -86.4 dBc/Hz | -88.5 dBc/Hz | -86.5 dBc/Hz | at most -85 dBc/Hz (review L1) | `make biasnoise` by hand on commit 8514807, schematic |
| Multiplier ratio n at codes 0, 12, 31 | 10.67, 19.81, 34.29 | 11.08, 20.45, 35.31 | 10.56, 19.61, 33.94 | 10.5 + 0.75·code | blocks bench, schematic |

The loop's small-signal rows are at N = 16. The bandwidths rise with N and the acquisition phase
margin falls toward N = 14, because Kv rises toward the top of the tuning range while the pump's
cell count scales Ip with N alone.

The loop was closed on behavioural blocks first (`make loop-behavioural`), and each block was then
put in on transistors one at a time. Run (a) uses a behavioural ring and dividers fitted to the
ring's tuning curve at the corner, because the whole transistor loop would need hours for the
settling run. It starts from the preset VCTRL with FB low and 0.25 T behind REF, in acquisition
with MULT low, and a small XSPICE stand-in for the logic raises MULT after 16 cycles in a row with
neither EARLY nor LATE from the transistor lockwin, as the logic does. The run lasts 100 cycles,
and MULT rises at the 56th REF edge at tt and the 76th at ss, where Kv is lowest. While MULT and
CALSEL are low, the multiplier holds its sense node with a push-pull pair, so Ca stays in the
filter in large signal (an acquisition current of 20 µA either way is seen as Ca within 5 % at ss).
Before that pair was added the sense node had only 250 nA of bias, Ca dropped out, and the loop
kept a limit cycle of -136 to +92 ps at tt.

Run (b) is the whole analog top on transistors, started in lock: its first judged cycle is placed
25 ps late, and after five cycles REF's edges move 50 ps later, so the run shows five judged
cycles of each sign. REF is placed with refbuf's own delay (20 ps at tt), which the idle run of the
same top measures. The whole top has no DC solution in ngspice, so the run starts from zero
(`uic`) with the operating point of detector, pump, filter, multiplier and bias as initial
conditions, and the bench holds VCTRL, VX, IREF and the pump's replica and dummy nodes at their
operating point until 1.6 ns through 10 Ω, and the bias's reference gates and IBV through 1 kΩ. The pump charge that is judged is that of the pulse window, net of
the steady current of the rest of its cycle, and cycles within 5 ps are not judged for sign.

`make ring` at tt and 25 °C gives 2.164 to 5.892 GHz over all bands, an overlap of at least 0.864
and Kv 2.93 GHz/V in band 9, the lock band (schematic, run on commit b51b0f7). The ring bench
includes div2 on P0, its dummies on P1 to P7 and the wire on every phase, as in the top. These
loads slow the ring by 2 to 5 % at tt against the first ring bench. The ring's bias takes its
current from a threshold-step reference, and its fixed share is filtered at 4 kHz, so the bias
alone gives L(1 MHz) of -86.4 dBc/Hz at tt (`make biasnoise`, schematic). The filter is bypassed while
RSTN is low, so RSTN must be held low for at least 1 µs after the supply rises. Power is far below the
plan's budget of about 9 mW, because the whole loop draws about 1.6 mA at tt and each phase
buffer drives one sampler-sized inverter with a few fF. The jitter row is not measured yet.

The table of every row over corners, as the sign-off tool judged it, is left in
`build/signoff/enntau/spec/table.md` by `make test`. What is not met yet, and why, is listed in
`signoff/pending`, and the crossings of the corners are in the crossings note (doc/).

![Ring tuning curves at tt](doc/ring_tuning_tt.png)

![Lock transient at tt](doc/lock_transient_tt.png)

## Control logic

The logic in `rtl/` runs on REF with an asynchronous reset that is released synchronously. RSTN
follows rst_n and is released a few REF cycles after it, so rst_n must be held low for at least
1 µs after the supply rises. The logic's registers are written through REG_WE, REG_ADDR[1:0] and
REG_WDATA[7:0] and read on REG_RDATA[7:0].

| Address | Bits | Field | Reset | Use |
|---|---|---|---|---|
| 0 | 1:0 | DIV | 01 | 00 gives N = 14, 01 gives 16, 10 gives 18. 11 is refused: REG_ERR is set and the old value kept. An accepted write, even of the value held, clears MULT and LOCK at once and restarts the sequence. |
| 1 | 5, 4:0 | BAND_OVR_EN, BAND_OVR | 0 | A fixed band in place of the band search. Every write, even of the value held, restarts the sequence as an accepted DIV write does, and the override or the search then sets the band. |
| 2 | 0 | TRACK_EN | 1 | background tracker |
| 3 | 4:0 | REG_ERR, BAND_FAIL, CAL_FAIL, CAL_DONE, LOCK | | status, read only |

After reset, a DIV write or a band override write the pump is off, VCTRL is preset to VMID, MULT is low and START is
pulsed. The calibration then searches NCODE on the loop's own multiplier (CALSEL high) and RCODE on
the replica bank (CALSEL low), each twice, on the direct and on the swapped (CHOP) comparator
decisions, and takes the mean of the two end codes, which cancels the comparator's offset to half a
code. calramp clocks the comparator on REF falling from its own buffered REF, and the logic gives
only the enable CMPEN, which changes on REF rising. In parallel the band search takes five binary steps on the FB count over 32 reference
cycles. Acquisition follows with MULT low. After 16 cycles in a row with neither EARLY nor LATE,
LOCK and MULT rise; LOCK is held for 256 cycles, and afterwards four out-of-window cycles in a row
drop LOCK and MULT together. While locked and with TRACK_EN set, the tracker compares the replica
in frames of 512 cycles and moves NCODE by at most one code a frame, keeping the difference between
the two banks' codes. CAL_FAIL is set when both searches of a bank end at an end code still
pointing outward, and the loop still locks on the end codes. FB is counted in a Gray counter in
its own domain and read through a two-flop synchroniser.

The static-offset null removes what is left of the multiplier's leak, the pump's mismatch over
the detector's reset pulse and the detector's skew once the loop is narrow. Two matched
flip-flops in lockwin sample UP on DN's rise (LATE0) and DN on UP's rise (EARLY0), so the sign's
threshold sits at zero skew, and a cycle counts only when exactly one of them is set. While LOCK
is high the logic counts late against early cycles over frames of 1,024 reference cycles, and the
count pauses while LOCK is low. A frame lopsided by more than 128 cycles moves the signed code
LCODE one step (late raises it). leakdac then sources LCODE·ILSB into VX (15 steps each way,
LSIGN high sinks). Its steps are 0.05 to 0.24 µA over five seeds at the corners' own
temperatures (seeds bench, sign-off run of 9c72cc4, schematic), so each seed's DAC currents go
into the model. It is on only with the multiplier's banks (MULT or CALSEL),
so it adds nothing in acquisition. LCODE is cleared by reset alone and kept through relocks, DIV
and override writes and tracker steps. A step asked past either end keeps the end code and sets
CAL_FAIL.

On a part whose leak puts the static offset past the lock window, the normal drop rule would end
every lock before the servo finishes a frame. A lock lost on the side that the servo is correcting
(its running count leans that way, LCODE can still step that way and the servo has not set
CAL_FAIL) therefore arms the next lock. After that lock's hold, out-of-window cycles on that side
are excused while the servo still corrects that side. They neither count toward the drop nor break
a run of the other side, so four cycles in a row on the other side still drop LOCK. The pursuit
ends at a frame end with no step that way, after 16 in-window cycles in a row once a cycle has been
excused, or 8,192 cycles after the hold, whichever comes first, and the normal rule then applies.
A register write or a restart disarms it. A phase or frequency step on the armed side is thus
held for at most eight frames. The model's Controller follows the same rule, and a test runs the
lock detector and servo RTL against it cycle for cycle on random stimulus.

The logic bench (`make logic`) runs the RTL in Icarus under cocotb around the time-domain model,
one reference period a step: FB edges, EARLY, LATE, EARLY0 and LATE0 and the comparator's decisions come from the
model. Its cases cover a cold start at each divide ratio, the band override from the start
and set, changed and cleared while locked, a DIV write while locked, the refused DIV value, the tracker on and off and following a slow drift of n, a loss of
lock, a comparator offset, a calibration that can't succeed, and for the null a leak step while
locked, a leak beyond the DAC's range, a DIV write and a lock loss after the servo has settled, an
offset past the window pursued in both directions, a frequency error during and after a pursuit,
and a pursuit that ends at an end code. A reset test starts every flop of
the RTL from unknown and from eight random states and counts unknown outputs after reset. Every
case also fails if BAND moves while LOCK is held, or if START is high or RSTN low while the pump is on.

## Model

The model in `model/` is a phase-domain loop. `params.py` holds what the blocks bench measured at
a corner (band tuning tables, Ip up and down against VCTRL, the multiplier's n and leak, R1, Ca, C2,
τw and the detector's reset pulse). `timedomain.py` steps the loop at reference edges with the pump charge, the filter, the
multiplier's switch, the ring's bands and the divider, and runs the logic's rules in Python for
cold starts and temperature ramps. `loop.py` gives the small-signal figures. The blocks bench
(`make blocks`) measures the parameters on transistors at its corner and then runs the model. The
loop bench builds its model from the same short block runs and its own ring table, and compares it
with runs (a) and (b) at the reference edges.

At every detector reset both pumps run for the reset pulse, so a mismatch between the UP and DN
currents moves the locked phase by the pulse times (Iup − Idn)/Ip, with FB leading when UP is the
stronger. The pulse is the UP and DN overlap of a lock-window cycle at zero error: 46.6 ps at tt,
63.0 ps at ss and 36.6 ps at ff (blocks bench by hand on commit e577a44, schematic).

## Commands

| Command | What it does |
|---|---|
| `make` | runs the loop bench at tt and prints its figures |
| `make test` | runs everything CI runs: the pytest cases, then `signoff run signoff/enntau.toml` |

Other targets run one bench at tt: `make ring`, `make ringmm` (at ss), `make cp`, `make pfd`,
`make div`, `make vcm`, `make cal`, `make blocks` and `make logic`. `SIGNOFF_CORNER=ss` or `ff`
runs a bench at another corner, and `SIGNOFF_TEMP` sets its temperature. `make crossings` runs
each block's shortest bench at the crossings of the corners, `make ring-long` repeats the ring
bench with its first, longer windows, and `make cal-stepcheck` compares the cal bench's bounded
step with fixed 1 ps and 4 ps steps. `make biasnoise` runs a .noise of the bias and the ring's V-to-I at
the lock point and prints L(1 MHz) from the bias alone. `make sizing` rebuilds the sizing tables,
`make loop-sizing KV=3.0` prints the loop sizes for a measured Kv, `make loop-behavioural` runs
the loop on behavioural blocks and `make plots` redraws the plots.

## Sign-off

The project needs the `signoff` tool, which is installed on the machine and judges the benches
against the specification's rows in `signoff/enntau.limits.toml` and the project's own rows in
`signoff/enntau.toml`. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed is on the pending list.

Four faults in `tests/faults/`, each a patch that the tool applies to a copy, must fail their
row: the pump with UP and DN swapped (cold_start, whose model run takes the pump's sign from the
transistors), the pump's unit cell with its mirror device doubled (bw_narrow in the model) and the
tracker stepping two codes and the null's servo stepping the wrong way (both logic_bench). The layout fault has nothing to act on, because no
analog block is drawn on ASAP7.

The tool also needs ngspice 45 with the BSIM-CMG OSDI model and d_cosim, Icarus Verilog,
OpenVAF (the cal bench compiles its step bound with it), the ASAP7 kit under `$PDK_ROOT`, and
Python 3 with NumPy, SciPy, Matplotlib, pytest and cocotb (`.ci/run` installs the Python
packages).

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one block a file, and `enntau.sp`, the analog top |
| `rtl/` | the control logic in SystemVerilog, one module a file |
| `benches/` | the benches, the measurement code and the behavioural blocks of the loop bench |
| `model/` | the loop model: parameters, time-domain plant and controller, small-signal figures |
| `sizing/` | the gm/ID and inverter-delay tables with their generators, and the loop sizing |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest cases, their inputs in `tests/cases/`, and the fault patches |
| `doc/` | design review, design failures, crossings, bench times and plots |
