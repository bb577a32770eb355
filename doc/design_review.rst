Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked cases by
hand and reported only faults they could show. The findings below carry the review's ids, and
each row names what covers it in this project today. A second reading of the plan added the cases
R1 to R4 at the end. "Not built yet" means the part that would cover the case does not exist, and
the case stands on the pending list.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 34 12 26 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - O1
     - Kv was taken as 2π·3 GHz/V. With the pump giving Ip/2π per radian, Ip·R1 = 32 mV gives
       ζ = 1.2, a narrow bandwidth of 1.1 MHz and 26° of acquisition margin.
     - Breaks bw_narrow and pm_acquisition
     - Kv in Hz/V, Ip·R1 = 0.18 V from N/2 cells of 9 µA and R1 = 2.5 kΩ, C2 = Ca/15.
     - ``tests/test_loop_model.py`` checks L(s) against a hand case and the 2π slip.
       ``make loop-sizing`` prints the sizes and figures from the ring's Kv. The blocks bench rows
       are not built yet.
   * - M1
     - Same case as O1 (limits view).
     - As O1
     - As O1
     - As O1
   * - B1
     - Same case as O1 (budget view).
     - As O1
     - As O1
     - As O1
   * - O2
     - Calibration trims the replica's n while the loop uses the vcm's. With 10 mV σ per
       instance in weak-inversion mirrors, n_vcm/n_rep is off by 20 to 40 % at 1σ.
     - Breaks cal_trimmed
     - The start-up search runs on the loop's own vcm through CALSEL, then on the replica, and
       the difference is kept.
     - The cal bench (``benches/cal.py``) runs calramp, sacomp and the loop's vcm with the logic's
       calibration in d_cosim, nominal and five seeds, and reads R1·C1 at VX. It fails under
       mismatch, because the vcm's sense share has no route into the ramp yet (pending).
   * - M3
     - Same case as O2.
     - As O2
     - As O2
     - As O2
   * - B2
     - Same cases as O2 and O3 (budget view).
     - Breaks cal_trimmed
     - As O2 and O3
     - As O2 and O3
   * - O3
     - Chopping a single decision only makes ties inside ±Vos, so the search ends up to ±7.5 %
       off.
     - Breaks cal_trimmed
     - Two searches, direct and swapped, and NCODE is the mean of their end codes. VR carries a
       half-code offset.
     - The logic bench's case ``cal_offset`` puts +30 and -21 mV of offset on the model's
       comparator, each worth two codes or more on one search, and the direct and swapped
       searches cancel it. The cal bench runs the two
       searches of the logic on transistors, nominal and five seeds.
   * - M2
     - Same case as O3.
     - As O3
     - As O3
     - As O3
   * - O4
     - lockwin sampled 50 ps after REF alone, could not see FB leading, and the reset pulse and
       the leak offset filled the window.
     - Breaks LOCK, risks cold_start and model_match
     - UP xor DN sampled τw after the first of UP and DN, τw 70 ps typical and 55 to 85 ps over
       corners, vcm leak at most 0.25 % of Ip, LOCK held 256 cycles after MULT rises.
     - ``make pfd`` measures τw with FB leading and lagging and counts wrong decisions. The logic
       bench checks the lock detector's rule around the model, and run (a) raises MULT by the same
       rule from the transistor lockwin.
   * - M4
     - Same case as O4.
     - As O4
     - As O4
     - As O4
   * - B3
     - Same case as O4 (budget view).
     - As O4
     - As O4
     - As O4
   * - O5
     - One instance a device gives 1 to 1.5 ps σ a spacing and a worst of 2.7 to 4.4 ps.
     - Risks phase_spacing
     - Ring, latch, starving and phbuf devices of four or more repeated instances.
     - Built into ``spice/ring.sp`` and ``spice/phbuf.sp``. The ringmm bench gives 4.83 ps worst
       over 20 seeds at ss, so the row stands on the pending list.
   * - B5
     - Same case as O5.
     - As O5
     - As O5
     - As O5
   * - M5
     - The pseudo-differential ring has a stable stuck state, and a symmetric start stays stuck.
     - Risks every ring and lock row
     - START forces a differential state during reset.
     - The ring bench starts from all-zero and from the stuck pattern and prints start_ns
       (0.15 to 0.18 ns at tt, ss and ff).
   * - B4
     - The first CI plan needed about 13 CPU-hours.
     - Breaks CI
     - PWL-stepped ring runs, two alternating ramp capacitors, benches fanned out over the cores,
       a step above 1 ps only where a 1 ps run agrees.
     - Wall times and CPU-minutes are recorded in ``doc/bench_times.rst`` (see L6).

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 34 12 26 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The sense device of the vcm adds 1/(n·gm) in series with R1, and the leak budget of
       0.18 µA cannot hold under mismatch. A static offset near 300 ps would drop LOCK and
       repeat forever.
     - Risks LOCK and bw_narrow
     - Lower the sense impedance by feedback, null the residual at start-up, and add a seeded
       run of the narrow-mode static offset.
     - Still open. The vcm bench's seeded run prints vcm_offset_ps at ss and ff, held to 18 ps by
       a row of the project's own (657 and 997 ps today).
   * - R2
     - The sequencer holds MULT at 0 while it calibrates the multiplier, so the sense leg carries
       all of Ic and the search ends at code 31.
     - Breaks cal_trimmed on silicon
     - CALSEL enables the vcm's mirror whatever MULT is, and the cal bench takes MULT, CALSEL and
       NCODE from the whole sequencer.
     - CALSEL now runs the mirror whatever MULT is (n 19.81 at code 12 with MULT low, ``make vcm``),
       and the cal bench co-simulates the whole logic, so NCODE, RCODE, CALSEL, CHOP and MULT come
       from it. A run whose MULT rises before DONE fails, and the AC run takes MULT as the lock
       detector leaves it.
   * - R3
     - Only P0 carries the divider's clock input, and the phase-spacing bench leaves it out, so P0
       shifts by more than the 0.6 ps left in the budget.
     - Risks phase_spacing
     - Load the other seven phases with copies of div2's clock input, and include div2 and the
       dummies in the ring benches.
     - P1 to P7 carry copies of div2's clock input, and the ring and ringmm benches carry div2,
       the dummies and the phase wire. The loads slow the ring 2 to 5 % at tt.
   * - R4
     - Comparator offset makes one search end at code 31 on a good part at the fast corner, so
       CAL_FAIL is set although the mean code is right.
     - Wrong status
     - Set CAL_FAIL only when both searches end outward at the same end, or the mean is out of
       range, and check the flag in the seeded cal runs.
     - The logic sets CAL_FAIL when both searches of a bank end outward, at the same end or at
       opposite ends (a stuck comparator gives opposite ends). The logic bench's case
       ``cal_cannot_succeed`` checks it, and the cal bench prints cal_fail for every seed.

Review of the first closed loop
-------------------------------

A review of the first loop on transistors, made before the logic and the corners were built,
found the faults below. The ids are the review's, and each row says what covers the case now.

.. list-table::
   :header-rows: 1
   :widths: 8 34 12 26 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - The ring's fixed 36 µA share is unfiltered, which gives L(1 MHz) of about -66 dBc/Hz from
       the bias alone and about 15 ps rms through the narrow loop.
     - Breaks jitter
     - The fixed share is mirrored through a 1 MΩ and 40 pF filter (4 kHz), and the ring
       reference diode and both shares run at twelve times the ring's unit current, so their
       noise falls 11 dB against the ring's current. The tuning path's pole is at 27 to 29 GHz.
       The inverters stay at minimum length, because twice the length gave fmax 3.48 GHz at ss
       and 125 °C against 4.6 GHz.  A transmission gate shorts the filter resistor while RSTN is low, so the
       share settles within 1 % 0.82 µs after the supply rises, against 228 µs without it (bias
       alone at tt, hand runs).
     - ``make biasnoise`` (.noise of the bias and V-to-I at the lock point, schematic):
       L(1 MHz) from the bias alone is -86.4 dBc/Hz at tt, -88.6 at ss and -86.5 at ff, against
       -66.7 on the earlier bias (hand runs). The noise bench (rj_ps) is not built.
   * - L2
     - Kv follows RV's spread and a hot Vt (1.80 to 3.39 GHz/V), and VREF follows VDD, so the narrow
       bandwidth falls near 4 MHz at hot ss.
     - Breaks bw_narrow
     - VREF is a threshold step (an sram diode and an slvt follower at equal density) across
       RREP, so IREF held within -4.1 to +4.5 % over the corners, the supply and the temperature
       ends (it was -10 to +17 %). After the reference and the pump were rebuilt for mismatch
       (S3), the cp bench gives IREF within -1.0 to +0.9 % of 9 µA/rscale at tt, ss and ff and
       -4.0 to +2.0 % at the corner crossings (hand runs, schematic). The supply sweep was not
       repeated. The V-to-I runs at twelve times the current with RV 750 Ω,
       which centres the bandwidth and keeps the slvt threshold's hot compensation. The resistor
       spread no longer reaches Kv (3.15 to 3.65 GHz/V at -40 °C), but Kv still falls about 35 %
       from -40 to 125 °C. The cp bench takes IREF from the bias block.
     - The blocks bench prints bw_narrow at every corner and, by a row of the project's own, at
       both temperature ends: 4.48 to 7.71 MHz in the sign-off run of commit b51b0f7 (model with
       Ip and Kv from the transistors). A pump scale set from a Kv measured during band search is not built, so
       kv_spread stays pending.
   * - L3
     - The vcm's leak under 10 mV mismatch gives a static offset near 97 ps, so LOCK and MULT drop
       after the hold and return in a limit cycle.
     - Breaks lock holding
     - Not fixed after three attempts, none kept. Halving the bias gave 0.76 µA rms of leak but
       doubled the series resistance. A sense leg and Y bias of 32 instances gave 118 ps at ss
       and 113 ps at ff but moved n and the nominal leak. Of 16 instances at 15.6 nA a fin they
       gave 74 to 179 ps by variant, and the best variant's operating point at ss and code 31
       stalled. The sense leg and Y bias carry 96 % of the leak's variance, and gm/ID of 15 at
       that current would need about 10 µm of length. A start-up trim of the PMOS bank's gate
       (7 bits signed, 0.5 mV a step, read across R1 with VCTRL preset) is designed but not built.
     - The vcm bench prints vcm_offset_ps over five seeds at ss and ff, held to 18 ps by a row of
       the project's own: 657 and 997 ps with the wider code range (sign-off run of commit b51b0f7,
       schematic).
   * - L4
     - VR's current comes from one instance against eight for the ramp, and the zero's series
       impedance has no copy in the replica.
     - Breaks cal_trimmed
     - VR and the ramp output have matched units (sixteen output units), a copy of the filter's
       CALSEL switch sits in series with the VR replica's resistor, and the code range is
       n = 10.5 + 0.75·code (10.5 to 33.75) in the vcm and the replica alike. The sense path's
       share of the zero (99 to 1038 Ω under mismatch) has no copy.
     - The cal bench, nominal and five seeds at every corner and temperature end: nominal runs
       within -2.0 to +2.9 %, no CAL_FAIL in 36 runs and at least four codes of margin (sign-off
       run of commit b51b0f7, schematic and logic). Under mismatch R1·C1 still misses (cal_trimmed, review O2).
   * - L5
     - Starving devices of four instances, div2 on P0 alone and a ring bench without the top's
       loads.
     - Breaks phase_spacing
     - Dummies of div2's input on P1 to P7, and div2, the dummies and the phase wire in the ring
       benches. 40-instance starving devices were part of the first bias rework and are not in the design.
     - The ringmm bench, 20 seeds at ss: 4.83 ps on the present ring (rms 1.75 ps), 3.63 ps over 19
       seeds with 40-instance starving devices in the first bias rework.
   * - L6
     - CI took 101 of its 120 minutes for 7 rows.
     - Breaks CI
     - Faults aimed at the blocks and logic benches, one lock run in place of two, no free runs, a
       ring bench of short windows. Nominal decks merge identical parallel transistors into one
       instance with ``m``, the cal bench bounds its step only around the reference edges and
       stops after DONE, and the loop bench's band search takes two to four probes. A 5 ps step
       still fails, because of the kit's gate-to-channel current (pending).
     - ``doc/bench_times.rst``: the sign-off run of commit 975c34c took 132.3 CPU-minutes and
       1,301 s of wall time for ``make test``, against 484 before. The run of b51b0f7 took 186.0
       CPU-minutes, with every bench slower by about the same factor (see there).
   * - L7
     - Both lock runs moved -15 ps in their first cycle, and run (a) held MULT high, so it recovered
       from a multiplier collapse instead of settling.
     - Weakens the lock rows
     - REF is placed with refbuf's measured delay, and one run starts at +25 ps and moves REF 50 ps
       later after five cycles. Run (a) starts from FB low in acquisition and raises MULT by the
       lock rule. A source device on S driven from Y and a sink beside the sense leg, parked while
       MULT or CALSEL is high, keep C1 = Ca in acquisition.
     - The loop bench logs the first judged error (+24.8 ps at tt) and five judged cycles of each
       sign. With MULT low the multiplier now holds its sense node with a push-pull pair, and run
       (a) settles from its 0.25 T start with MULT rising by the lock rule (0.49 % of T at tt and
       0.05 % at ss, sign-off run of commit b51b0f7, behavioural ring and dividers, schematic). The
       vcm bench holds the capacitance seen in acquisition and the step at the mode switch by two
       rows of the project's own.


Review of the loop over corners (seeded parts)
----------------------------------------------

With logic, model and corners in place, the design was reviewed again against the
specification's 10 mV per-instance mismatch. Every row judged on the nominal part held, but seeded
parts broke several of them. The rows below give the fix of each case and the run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 8 34 12 26 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - The multiplier's (n - 1) banks multiply the mismatch of a two-instance sense leg and Y
       bias in weak inversion, so a seeded part leaks several µA into VX in narrow mode. In the
       model, 0.5 µA in acquisition and 2 to 8 µA in narrow mode raise and drop LOCK about 20
       times in 6,000 cycles.
     - Breaks lock on seeded parts
     - In part. The static-offset null is built: two matched flip-flops in lockwin give a
       zero-threshold sign (EARLY0, LATE0), the logic's servo counts it over frames of 1,024
       locked cycles, and leakdac sources or sinks up to 15 steps of 0.05 to 0.24 µA at VX
       (five seeds). The
       multiplier's sizing for mismatch is not in the design. A stacked-mirror multiplier cut the
       seeded leak to 20.5 ps of offset at ss, but its operating points did not converge at ff and
       its sense loop lost half its gain (pending row vcm_offset). On the present multiplier the
       seeded leak reaches several µA, past the DAC's range, at tt and ff. A fifth attempt, with
       a self-cascoded common gate for the lost gain, met the budget at ss (-11.5 ps, an 83.5 nA
       step) but slowed VX's response to a pump pulse to 13.8 ns, so it is not in the design
       either (vcm bench by hand at ss, schematic). Because sizing has not
       reached the budget, the lock detector keeps LOCK and MULT while the servo still steps
       toward an offset past the window, after a loss on that side, for at most eight frames.
     - The seeds bench puts five seeds of pump, bias, multiplier, leak DAC and detector through
       the model at N = 14 and 16 at every corner-end: cold start, offset before and after the
       null, end codes and, at ss, the temperature ramps (rows seeds_*). The vcm bench prints
       each seed's leak at every code and offset_before_null_ps at ss and ff. With the lock rule
       the seeds within the DAC's range settle (tt seeds 3 and 5 in 2.2 to 5.9 µs, every ss
       seed within 1.28 µs), and the four tt and eight ff runs past it end at an end code with
       CAL_FAIL (seeds bench on commit 0d73ad3, model). Logic bench cases pursue an offset past
       the window both ways, and a test runs the RTL against the model's rule cycle for cycle.
   * - S2
     - The calibration trims the replica bank while the loop uses its own multiplier, so R1·C1
       after calibration reads +47 to +80 % on seeded parts.
     - Breaks cal_trimmed
     - Open. The search on the loop's own ratio waits for S1's sizing. A matched copy of the
       sense leg charging Ca_rep is the plan's route. The review of the Mismatch section (Q3)
       asks for the copy and the leg to agree within 1.2 % σ, about 140 instances a side at
       gm/ID 10, which the present two-instance sense leg cannot give. Reading VX itself needs
       no copy, but C1 is about 384 pF: a decision then takes about 256 reference periods of the
       72 µA calibration current, and the sense leg runs at 14 times its quiescent current, so it
       reads the large-signal ratio with the leak added (analysis, no run).
     - The cal bench reads R1·C1 at VX of the loop's own multiplier, nominal and five seeds at
       every corner-end (pending rows cal_trimmed and vcm_cal_route).
   * - S3
     - The pump's current came from one 2-fin reference device, single-instance unit mirrors and a
       single replica cell, so seven seeds gave Ip from 52 to 91 µA and UP and DN apart by up to
       34 %. The model's detector had no reset pulse, so the offset of that mismatch was unseen.
     - Breaks bw_narrow on seeded parts
     - Every device that sets Ip or the UP/DN match is many long slvt instances: the IREF unit
       is sixteen instances at gm/ID about 14, the up mirror sixteen, the replica two cells, the
       threshold-step reference 32 instances a side. The blocks bench measures the detector's
       reset pulse, and the model runs both pumps for it at every reset.
     - The blocks bench runs bias and cp at five seeds at every corner-end and puts each seed's Ip
       up, Ip down and Kv scale through the model. Rows of the project's own hold the worst seed's
       narrow bandwidth, peaking, acquisition bandwidth and margin, and Ip·R1 within ±12 %. In the
       sign-off run of commit 0e06cd6 the seeds give 4.12 to 8.03 MHz, at most 0.28 dB, at least
       47.0° and Ip·R1 within -8.9 to +5.4 % over the corner-ends (model with seeded pump and
       bias on transistors).
   * - S4
     - A write to the band override register acted at once and never restarted the sequence, and
       clearing it moved the ring to the reset band 16, which cannot reach 4 GHz at tt and ss.
     - Breaks lock on a register write
     - Every write to address 1 restarts the sequence as a DIV write does.
     - Logic bench cases that set, change and clear the override while locked, each ending locked
       on a band that reaches the target, and a check in every case that BAND never moves while
       LOCK is held. The bench gives 0 failures (sign-off run of commit 0e06cd6).
   * - S5
     - The comparator's clock came from the logic's clock tree, while calramp releases the held
       ramp about 100 ps after REF falls.
     - Risks cal_trimmed
     - calramp gates its own buffered REF with CMPEN, and the logic gives only that enable,
       which changes on REF rising.
     - The cal bench prints hold_margin_ps, the least time from a decision to the release over
       the nominal part and five seeds, held to 20 ps by a row of the project's own: 35.4 ps at
       least in the sign-off run of commit 0e06cd6, and 25 ps with slow transistors and fast
       passives (crossings note).
   * - S6
     - ngspice lowercases d_cosim's sim_args, so in a checkout whose path holds capital letters
       every cal run failed to open the logic, and one run hung.
     - Breaks CI on an ordinary path
     - The logic's image sits in the run folder under a lowercase name, the path is checked before
       the run, and ngspice is stopped at the first complaint of the logic's simulator.
     - pytest cases start a co-simulation from a folder whose path holds capital letters and
       fail unless the logic loads and answers, and a missing image must fail at once.

Review of the plan's Mismatch section
-------------------------------------

The plan's Mismatch section was read once more against the loop's modes and dynamics. Each case
below changed the plan, and the last column names what covers it in this project today.

.. list-table::
   :header-rows: 1
   :widths: 6 36 30 28

   * - Id
     - Failing case
     - Fix
     - Test or run
   * - Q1
     - The leak budget was worked at N = 16 alone. At N = 14 with Ip·R1 at -12 % a 1 µA leak
       gives 72 ps, past τw, so LOCK drops and a frame counted only while LOCK is high never
       ends.
     - Offset before the null within 45 ps at the smallest Ip, every source included. The
       frame's count pauses while LOCK is low instead of restarting.
     - The seeds bench runs each seed at N = 14 and 16 and prints offset_before_null_ps. The
       pause is built in the logic and the model, with logic bench and pytest cases. The 45 ps
       is not met on the present multiplier (pending).
   * - Q2
     - A DAC left on when MULT falls sets 56 to 72 ps of offset in acquisition, where the banks
       and their leak are off, so the loop never relocks after a DIV write or a lock loss.
     - leakdac is enabled only with the banks (MULT or CALSEL).
     - Logic bench cases null_divide_write and null_lock_loss relock with LCODE kept; the model
       turns the DAC off with MULT and CALSEL low.
   * - Q3
     - A copy of the sense leg as large as the leg differs from it by about 3.5 % σ, and the
       ratio read at the calibration current differs from the small-signal ratio.
     - Copy against leg within 1.2 % σ, and the cal bench shows the two ratios agree.
     - Not built (pending rows cal_trimmed and vcm_cal_route).
   * - Q4
     - With one flip-flop and a noiseless run every frame is lopsided, so the code toggles and
       the offset swings a whole step, while the flip-flop's setup time biases the zero.
     - Two matched flip-flops, a cycle counted only when exactly one is set, ILSB about 0.1 µA,
       and the worse of the settled codes reported.
     - The detector bench's zero_threshold: within -2.4 to +0.2 ps of zero skew over the
       nominal part and five seeds of lockwin at tt, ss and ff and at ss -40 °C and ff 125 °C,
       with a dead band of at most 4.6 ps (hand runs, schematic). The seeds bench reports the
       worse of the codes the model's servo settles among.
   * - Q5
     - A tracker step switches about 31 bank units a side and moves the leak by about 0.3 µA,
       faster than the servo recovers.
     - Leak step across any one NCODE step within 0.25 µA.
     - The vcm bench prints leak_step_na over five seeds at ss and ff. The present multiplier
       steps up to 1.9 µA (pending with the sizing); the stacked-mirror attempts gave 158 and 83.5 nA at
       ss.
