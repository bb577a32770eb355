Bench times
===========

The sign-off run of ``make test`` runs every bench at its corners, several benches at once. The
CPU-minutes below are user plus system time of ngspice and the bench's own Python, as the benches
log them, from the sign-off run of ``bash .ci/run`` on a clean clone of commit 8514807 on this
machine (8 cores) unless another run is named. A machine with 2 cores must fit the whole run into
120 minutes of wall time, which is why the target for ``make test`` is 200 CPU-minutes. That run
is over the target (see Whole run).

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in ``make test``
     - CPU-minutes a run
     - Notes
   * - ring
     - tt, ss and ff at -40 and 125 °C
     - 2.0 to 4.0 (ngspice)
     - two transients for the band ends and one for Kv, two ngspice processes; the deck merges
       identical parallel transistors into one instance with ``m``; ff at -40 °C runs at 1.5 ps
       because 2 ps collapses just after START falls
   * - ringmm
     - ss
     - 12.3 (ngspice)
     - 20 seeds, two ngspice processes; seeded decks have no identical copies to merge, and the
       bias rebuilt for mismatch has several hundred instances in every seed's deck (5.4 before)
   * - cal
     - tt, ss and ff at -40 and 125 °C
     - 9.5 to 10.5
     - nominal and five seeds, each a co-simulation with the whole logic (band override written
       once, FB, EARLY and LATE low) that stops one period after MULT rises; 2 ps around each
       source edge while CMPEN is high, 4 ps while it is low, up to 100 ps between
   * - vcm
     - ss and ff
     - about 3 (hand runs)
     - AC, leak, step and ripple runs, the acquisition hold and mode switch, and five seeded leak
       runs
   * - blocks
     - tt, ss and ff, and each at -40 and 125 °C (ss at 125 °C and ff at -40 °C repeat the
       corner's own run)
     - 2.8 to 5.8 (ngspice and Python)
     - short pump, multiplier, filter and lock-window runs, a ring probe, bias and pump at five
       seeds (about half of the bench), then the model; ss adds the ring at both temperature ends
       for the ramp
   * - loop
     - tt, ss and ff
     - 33.7 (tt), 19.6 (ss), 27.2 (ff)
     - band search from the ring period, tuning curve, one or two idle runs, the lock run (b) at
       2 ps (1.5 ps at ff), run (a) over 100 cycles at 10 ps (5 ps at ff), and the block runs for
       the model
   * - logic
     - once
     - 0.2
     - cocotb around the model in Icarus, and the reset test
   * - faults
     - blocks at tt, ss and ff twice, logic once
     - about 25 in all (264 s of wall time)
     - the swapped pump and the doubled unit cell on the blocks bench, the tracker on the logic
       bench

Other targets, not part of ``make test``: ``make loop-behavioural`` takes 1.9 to 2.1 CPU-minutes
a corner, and ``make crossings`` took 87.2 CPU-minutes for its 24 runs.

Whole run
---------

``bash .ci/run`` ran once, whole, on a clean clone of commit 8514807 in a folder whose path holds
capital letters, with an empty HOME. ``make test`` took 2,662 s of wall time and 225.9
CPU-minutes (user 13,491 s, system 65 s), over the target of 200. The spec check took 2,387 s
and the fault check 264 s. It ended in SIGNOFF OPEN with exit 0: 41 of 48 spec items passed,
every failure is on the pending list, and the three faults failed their rows.

An earlier whole run, of commit 1003b12 (before the pump's headroom rework and the loop bench's
extra held nodes), took 167.4 CPU-minutes while another design job ran on the machine, and ended
in SIGNOFF FAIL on model_match at ss and on a cal run at ss and -40 °C that collapsed with RDLY
at 30 kΩ. Against it the blocks bench took 12 CPU-minutes more (the seeded decks of the larger
bias and pump), ringmm 4 more, the cal bench about 8 more, and the loop bench 30 more, 19 of them
at tt, where the run had the same number of time points as before. Every bench took about 30 %
more CPU a time point in the later run, so the machine's state moved the total by much of the
overrun. Ways back under 200 that are not built yet:

- Run the three seeded pump sweeps of a seed in one deck (three copies of the seeded pump on one
  seeded bias), which saves two of every four operating points of the seeded runs.
- Drop the two blocks runs that repeat a corner's own temperature (ss at 125 °C, ff at -40 °C) by
  giving the temperature-end rows only the other end at ss and ff.

The loop and cal benches make up about two thirds of the CPU. The previous sign-off run, of
commit 3fa938c, took 484 CPU-minutes. These changes brought it down:

- The ring, blocks and loop decks merge identical parallel transistors into one instance with
  ``m``, which the OSDI model takes exactly (the same time points, edges within 0.001 ps). The cells
  repeat unit transistors for mismatch, and each copy cost a model evaluation. This gave 2.4 times
  less CPU in the ring bench.
- The ring bench's control sources have bleed resistors, so ss no longer falls back to 1 ps.
- The cal bench bounds its step only around the source edges and stopped after DONE (it now runs
  on until MULT rises; 14 to 19 CPU-minutes a corner-end before, in hand runs, and about 55 in the previous sign-off run).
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
- ``make cal-stepcheck`` at tt with the comparator clock made in calramp: within 0.062 mV of a
  fixed 1 ps run and 0.079 mV of a fixed 4 ps run, with no decision of the other sign (hand run on
  commit b0f20f0, 2.8 CPU-minutes).
