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
     - Not built yet. The vcm has no route of its sense share into the ramp, and the cal bench
       with the logic does not exist.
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
     - ``make cal`` prints the flip code of the direct and the swapped decisions at tt. The
       seeded cal bench and the logic case are not built yet.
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
     - ``make pfd`` measures τw with FB leading and lagging and counts wrong decisions. LOCK in
       run (a) needs the logic, which is not built yet.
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
     - Built into ``spice/ring.sp`` and ``spice/phbuf.sp``. The ringmm bench is not built yet.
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
     - Wall times are recorded in ``doc/bench_times.rst``.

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
     - Still open. ``make vcm`` shows the nominal leak and series resistance. The seeded run is
       not built yet.
   * - R2
     - The sequencer holds MULT at 0 while it calibrates the multiplier, so the sense leg carries
       all of Ic and the search ends at code 31.
     - Breaks cal_trimmed on silicon
     - CALSEL enables the vcm's mirror whatever MULT is, and the cal bench takes MULT, CALSEL and
       NCODE from the whole sequencer.
     - Not built yet. The rule is kept in the vcm's description and on the pending list.
   * - R3
     - Only P0 carries the divider's clock input, and the phase-spacing bench leaves it out, so P0
       shifts by more than the 0.6 ps left in the budget.
     - Risks phase_spacing
     - Load the other seven phases with copies of div2's clock input, and include div2 and the
       dummies in the ring benches.
     - Still open and listed. The loop bench's oscillator path (ring, phase buffers and
       dividers) runs 2.2 % slower at tt than the ring bench's ring without div2, and P0's load is
       the main difference between the two.
   * - R4
     - Comparator offset makes one search end at code 31 on a good part at the fast corner, so
       CAL_FAIL is set although the mean code is right.
     - Wrong status
     - Set CAL_FAIL only when both searches end outward at the same end, or the mean is out of
       range, and check the flag in the seeded cal runs.
     - Not built yet. The rule is kept for the logic and the case is on the pending list.
