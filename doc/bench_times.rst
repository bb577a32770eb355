Bench times
===========

The sign-off run of ``make test`` runs every bench at its corners, several benches at once. The
CPU-minutes below are user plus system time of ngspice and the bench's own Python, as the benches
log them, from the sign-off run of ``bash .ci/run`` on a clean clone of commit 975c34c on this
machine (8 cores, nothing else running) unless another run is named. A machine with 2 cores must
fit the whole run into 120 minutes of wall time, which is why the target for ``make test`` is 200
CPU-minutes.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in ``make test``
     - CPU-minutes a run
     - Notes
   * - ring
     - tt, ss and ff at -40 and 125 °C
     - 1.3 to 2.8 (ngspice)
     - two transients for the band ends and one for Kv, two ngspice processes; the deck merges
       identical parallel transistors into one instance with ``m``; ff at -40 °C runs at 1.5 ps
       because 2 ps collapses just after START falls
   * - ringmm
     - ss
     - 5.4 (ngspice)
     - 20 seeds, two ngspice processes; seeded decks have no identical copies to merge
   * - cal
     - tt, ss and ff at -40 and 125 °C
     - 6.4 to 7.0
     - nominal and five seeds, each a co-simulation with the logic that stops two periods after
       DONE; the step is bounded to 2 ps around each reference source edge and may grow to
       100 ps between
   * - vcm
     - ss and ff
     - about 2.7 (hand runs; the sign-off run logs 136 to 141 s of wall time)
     - AC, leak, step and ripple runs, the acquisition hold and mode switch, and five seeded leak
       runs
   * - blocks
     - tt, ss and ff, and each at -40 and 125 °C
     - 0.8 to 1.9 (ngspice and Python)
     - short pump, multiplier, filter and lock-window runs, a ring probe, then the model; ss adds
       the ring at both temperature ends for the ramp
   * - loop
     - tt, ss and ff
     - 14.4 (tt), 14.0 (ss), 21.1 (ff)
     - band search from the ring period, tuning curve, one or two idle runs, the lock run (b) at
       2 ps (1.5 ps at ff), run (a) over 100 cycles at 10 ps (5 ps at ff), and the block runs for
       the model
   * - logic
     - once
     - 0.15
     - cocotb around the model in Icarus, and the reset test
   * - faults
     - blocks at tt, ss and ff twice, logic once
     - about 12 in all (142 s of wall time)
     - the swapped pump and the doubled unit cell on the blocks bench, the tracker on the logic
       bench

Whole run
---------

``bash .ci/run`` ran once, whole, on a clean clone of commit 975c34c with an empty HOME and a
copy of the shared documents beside it. ``make test`` took 1,301 s of wall time and 132.3
CPU-minutes (user 7,915 s, system 25 s), within the target of 200. The spec check took 1,155 s and
the fault check 142 s. It ended in SIGNOFF OPEN: 28 of 35 spec items passed, every failure is on
the pending list, and the three faults failed their rows. Against the run of commit 2414f3d (124.6
CPU-minutes) the blocks bench now also runs at both temperature ends of every corner, and the cal
bench's ramp bank has more units.

``bash .ci/run`` then ran whole once more, on a clean clone of commit b51b0f7, which adds the
bias's reset bypass. Every row's figure matched the run of 975c34c except phase_spacing (4.83 ps
against 6.00 ps, because the bypass's devices shift every seed's draws). ``make test`` took
1,757 s of wall time and 186.0 CPU-minutes (user 11,123 s, system 37 s), still within 200, but
every bench took more CPU by a similar factor: the cal bench, whose circuits did not change, 8.9
to 9.7 CPU-minutes a run against 6.4 to 7.0, the loop bench 20.6, 20.0 and 28.6, and the ring
bench 2.0 to 4.2. Because the cal bench's circuits did not change, the machine itself most likely
ran slower during that run. The cal bench at tt and -40 °C, run alone afterwards on the same
clone, took 7.7 CPU-minutes, so a run's CPU time moves by a fifth or more with the machine's state.
On a slow machine the margin to the target is small.

A last whole run, on a clean clone of commit 7a860f0 (the benches share one bias instance line and
one figure printer, with the same decks' content), gave every row's figure as in the run of
b51b0f7. ``make test`` took 1,252 s of wall time and 132.9 CPU-minutes (user 7,950 s, system
25 s), and it ended in SIGNOFF OPEN with exit 0, 28 of 35 spec items passed and the three faults
failing their rows.

The loop and cal benches make up about two thirds of the CPU. The previous sign-off run, of
commit 3fa938c, took 484 CPU-minutes. These changes brought it down:

- The ring, blocks and loop decks merge identical parallel transistors into one instance with
  ``m``, which the OSDI model takes exactly (the same time points, edges within 0.001 ps). The cells
  repeat unit transistors for mismatch, and each copy cost a model evaluation. This gave 2.4 times
  less CPU in the ring bench.
- The ring bench's control sources have bleed resistors, so ss no longer falls back to 1 ps.
- The cal bench bounds its step only around the source edges and stops after DONE (14 to 19
  CPU-minutes a corner-end before, in hand runs, and about 55 in the previous sign-off run).
- The loop bench's band search places each probe from the ring period (two to four probes for
  five), run (a) runs at 10 ps with KLU, and every run saves only the vectors it reads.

Other runs
----------

- Hand runs of the ring bench with the first change gave every figure within 0.06 % of the
  previous bench at all six corner-ends, and the same code at a 1 ps step at ff and -40 °C agreed
  within 0.02 %.
- Hand runs of the cal bench at tt and 125 °C, ss and 125 °C and ff and -40 °C gave the same final
  codes in all 18 runs as the fixed 4 ps bench. ``make cal-stepcheck`` compares the bench's steps
  with fixed 1 ps and 4 ps runs over ten cycles: within 0.014 mV of 1 ps.
- The loop bench's run (b) at tt with merged decks gave the same first judged error (+24.83 ps),
  judged cycles and power (0.7260 mW) as with unmerged ones, and run (a) at 10 ps agreed with 5 ps
  within 0.9 ps a cycle over its first 30 cycles (hand runs before the acquisition hold).
- ``make crossings`` ran 15 of its 24 runs in 76 CPU-minutes on the benches before these
  changes, before it was stopped.
