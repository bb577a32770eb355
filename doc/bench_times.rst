Bench times
===========

The sign-off run of ``make test`` runs every bench at its corners, several benches at once. The
CPU-minutes below are user plus system time of ngspice and the bench's own Python, as the benches
log them, from the sign-off run of ``bash .ci/run`` on a clean clone on this machine (8 cores,
shared with two hand runs of the ring and blocks benches for part of the time) unless another run
is named. A machine with 2 cores must fit the whole run into 120 minutes of wall time, which is
why the target for ``make test`` is 200 CPU-minutes.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in ``make test``
     - CPU-minutes a run
     - Notes
   * - ring
     - tt, ss and ff at -40 and 125 °C
     - 6.3 to 7.2 (tt, ff at 125 °C), 13.2 to 16.1 (ss, ff at -40 °C)
     - one run in two transients for the band ends and one for Kv, two ngspice processes; the slow
       ones fall back to a 1 ps step, and ff at -40 °C also reruns its stuck-start run in reverse
       order (ss at -40 °C from the hand run, because the sign-off run stopped at the bias's
       operating point)
   * - ringmm
     - ss
     - 10.5
     - 20 seeds, two ngspice processes
   * - cal
     - tt, ss and ff at -40 and 125 °C
     - about 55 (about 570 s a seed run, six runs)
     - nominal and five seeds, each a 4 ps co-simulation with the logic, two ngspice processes;
       the largest share of the whole run
   * - vcm
     - ss and ff
     - about 3 (85 s of wall time at ss; the ff run stopped at its AC operating point)
     - seeded leak runs and the nominal figures
   * - blocks
     - tt, ss and ff
     - 2.8 (tt), 5.9 (ss, hand run), 4.3 (ff)
     - short pump, multiplier, filter and lock-window runs, a ring probe, then the model; ss adds
       the ring at both temperature ends for the ramp
   * - loop
     - tt, ss and ff
     - 66.9 (tt), 58.3 (ss), 91.0 (ff)
     - band search and tuning, one idle run, the lock run (b) and run (a) side by side
   * - logic
     - once
     - 0.2
     - cocotb around the model in Icarus, and the reset test
   * - faults
     - blocks at tt, ss and ff twice, logic once
     - about 30 in all
     - the swapped pump and the doubled unit cell on the blocks bench, the tracker on the logic
       bench

Whole run
---------

``bash .ci/run`` ran once, whole, on a clean clone of commit 3fa938c with an empty HOME and a
copy of the shared documents beside it. ``make test`` took 5,649 s of wall time and 484
CPU-minutes (user 28,862 s, system 163 s), against the target of 200 CPU-minutes: the spec check
took 5,357 s and the fault check 284 s. About 110 CPU-minutes of crossings and hand runs shared
the machine during it.

That run ended in SIGNOFF FAIL. The ring bench at ss and -40 °C and the blocks bench at ss stopped
at the bias's operating point under KLU, and the cal bench at ff and -40 °C printed ngspice's own
words from a repeated run, which voids the run; with those rows unmet, the faults on the blocks
bench had nothing to catch. The ring bench now solves the bias again without KLU, and the cal
bench repeats a run without echoing the error. The ring bench at ss and -40 °C and the blocks bench
at ss were rerun by hand afterwards and met every row, but the whole run was not repeated.

The loop benches started only after the ring and cal runs in that run, because the sign-off tool
starts bench runs in the configuration's order, as many at a time as there are cores. The loop and
cal benches now come first.

Other runs
----------

- ``make ring`` at tt and 25 °C took 7.4 CPU-minutes with the short windows, against 16.5 with the
  first bench's windows (``make ring-long``), and the figures agreed within 0.08 %.
- ``make crossings`` ran 15 of its 24 runs in 76 CPU-minutes before it was stopped; the ring and
  cal benches take 12 to 30 minutes each a crossing, so a whole run needs 3 to 4 hours.
- The loop bench's idle run at tt took 96 CPU-seconds at a 2 ps step and 175 at 1 ps; the two gave
  the first FB edge within 1.1 ps and the ring frequency within 406 ppm.
