Bench times
===========

The sign-off run of ``make test`` runs every bench at its corners, several benches at once. The
CPU-minutes below are user plus system time of ngspice and the bench's own Python, as the benches
log them, from the sign-off run of ``bash .ci/run`` on a clean clone of commit 3ed0a01 on this
machine (8 cores) unless another run is named. A machine with 2 cores must fit the whole run into
120 minutes of wall time, which is why the target for ``make test`` is 200 CPU-minutes.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in ``make test``
     - CPU-minutes a run
     - Notes
   * - ring
     - tt, ss and ff at -40 and 125 °C
     - 1.4 to 2.8 (ngspice)
     - two transients for the band ends and one for Kv, two ngspice processes; the deck merges
       identical parallel transistors into one instance with ``m``; ff at -40 °C runs at 1.5 ps
       because 2 ps collapses just after START falls
   * - ringmm
     - ss
     - 11.0 (ngspice)
     - 20 seeds, two ngspice processes; seeded decks have no identical copies to merge
   * - cal
     - tt, ss and ff at -40 and 125 °C
     - 7.8 to 8.4
     - nominal and five seeds, each a co-simulation with the whole logic (band override written
       once, FB, EARLY and LATE low) that stops one period after MULT rises; 2 ps around each
       source edge while CMPEN is high, 4 ps while it is low, up to 100 ps between
   * - vcm
     - ss and ff
     - 5.5 (ss), 7.7 (ff)
     - AC, leak, step and ripple runs, the acquisition hold and mode switch, five seeded leak
       runs, and five null decks of multiplier and leak DAC at every LCODE (3.0 and 4.4 of the
       total, at about 1.6 s an operating point at ff)
   * - blocks
     - tt, ss and ff at their own temperatures
     - 1.1 (tt), 2.0 (ss), 1.7 (ff)
     - the nominal pump, multiplier, filter and lock-window runs, a ring probe, then the model;
       ss adds the ring at both temperature ends for the ramp. The narrow bandwidth at the
       temperature ends is read from the seeds bench, which runs the same nominal blocks there.
   * - seeds
     - tt, ss and ff, tt and ss at -40 °C, tt and ff at 125 °C
     - 5.6 (tt), 10.6 (ss), 7.6 (ff) at the corners' own temperatures, 2.3 to 4.7 at the other
       ends
     - the nominal part again, bias and pump at five seeds, and at the corners' own
       temperatures each seed's multiplier leak by code, leak DAC and detector, a band search at
       N = 14 and the seeded model at N = 14 and 16; ss at 125 °C adds the seeded ramps
   * - loop
     - tt, ss and ff
     - 19.0 (tt), 18.8 (ss), 27.2 (ff)
     - band search from the ring period, tuning curve, one or two idle runs, the lock run (b) at
       2 ps (1.5 ps at ff), run (a) over 100 cycles at 10 ps (5 ps at ff), and the block runs for
       the model
   * - logic
     - once
     - 0.7
     - cocotb around the model in Icarus, the reset test and the lock rule's RTL against the model
   * - faults
     - blocks at tt, ss and ff twice, logic twice
     - 194 s of wall time in all
     - the swapped pump and the doubled unit cell on the blocks bench, the tracker and the
       null's servo on the logic bench

Other targets, not part of ``make test``: ``make loop-behavioural`` takes 1.9 to 2.1 CPU-minutes
a corner, and ``make crossings`` took 87.2 CPU-minutes for its 24 runs.

Whole run
---------

``bash .ci/run`` ran whole on a clean clone of commit d83cb6f, which changed only the README
against 3ed0a01, in a folder whose path holds capital letters, with an empty HOME and the shared
documents beside it. ``make test`` took 1,813 s of wall time and 206.8 CPU-minutes (user
12,371 s, system 36 s), over the target of 200. It ended in SIGNOFF OPEN with exit 0: 50 of 60
spec items passed, every failure is on the pending list, and the four faults failed their rows in
154 s. With the same benches, the cal bench took 8.5 to 9.2 CPU-minutes a corner-end (53.7 in
all, against 49.0), the seeds bench 5.7 (tt), 11.1 (ss) and 7.6 (ff) at the corners' own
temperatures, and the loop bench 18.7, 18.2 and 26.6; the table above keeps the run of 3ed0a01.

``bash .ci/run`` ran whole on a clean clone of commit 3ed0a01 in a folder whose path holds capital
letters, with an empty HOME and a copy of the shared documents beside it. ``make test`` took
2,321 s of wall time and 203.8 CPU-minutes (user 12,165 s, system 64 s), still over the target of
200. It ended in SIGNOFF OPEN with exit 0: 50 of 60 spec items passed, every failure is on the
pending list, and the four faults failed their rows in 194 s. Against the run of 36dfba0 the loop
bench fell from 81.7 to 65.0 CPU-minutes (the held gates) and the blocks bench from 10.5 to 4.9
(three corner-ends instead of seven), while the vcm bench rose from about 6 to 13.2 with its null
decks, and the seeds bench at ff, which failed part-way in that run, took 7.6.

``bash .ci/run`` ran whole on a clean clone of commit 9c72cc4, the first with the static-offset
null, in a folder whose path holds capital letters, with an empty HOME and a copy of the shared
documents beside it. ``make test`` took 2,365 s of wall time and 205.8 CPU-minutes (user
12,285 s, system 64 s), over the target of 200. The run ended in SIGNOFF FAIL, because run (a) of
the loop bench at tt found no operating point: the leak DAC, disabled there, left nodes with no
DC path (fixed by keepers in the DAC). Every other failure was on the pending list, and the four
faults failed their rows. Its loop bench at tt stopped before run (a).

The run of commit 36dfba0, with the DAC's keepers, took 2,394 s of wall time and 214.2
CPU-minutes (user 12,789 s, system 62 s). Its loop bench took 33.5 CPU-minutes at tt, 20.3 at ss
and 27.9 at ff, and run (a) settled at every corner. It ended in SIGNOFF FAIL because one seed's
DAC deck at ff and -40 °C found no operating point in either of its two forms, so the seeds bench
at ff gave no figures; a third form, shunted at 1e9 ohm, was added after it (see the seeds bench
row). With it, and with the fallback's messages no longer quoting ngspice's errors, which
voided the bench's run, ``signoff sim signoff/enntau.toml seeds --corner ff`` on commit 426c5e0
gave every seeded row at ff (4 min 7 s of wall time); no whole run has been made since. Every other failure was on the pending list, and the
four faults failed their rows in 136 s.

``bash .ci/run`` ran whole on a clean clone of commit 0e06cd6 in a folder whose path holds capital
letters, with an empty HOME and a copy of the shared documents beside it. ``make test`` took
2,427 s of wall time and 195.1 CPU-minutes (user 11,646 s, system 57 s), within the target of
200 by a small margin. The spec check took 2,136 s and the fault check 283 s. It ended in SIGNOFF
OPEN with exit 0: 48 of 55 spec items passed, every failure is on the pending list, and the three
faults failed their rows.

The run before it, of commit 8514807, took 225.9 CPU-minutes with the same rows, over the target.
Two changes brought it down, and every figure stayed within 0.2 % of that run:

- A seeded part's three pump sweeps run in one deck, three copies of the seeded pump on one
  seeded bias, so the large bias is solved once a seed instead of three times. The blocks bench
  at tt took 166 CPU-seconds against 227.
- The temperature-end rows of the blocks bench ask ss only for -40 °C and ff only for 125 °C,
  because ss runs at 125 °C and ff at -40 °C as their own temperature. That saves two of nine
  blocks runs, which repeated the corner's own run to the digit.

The loop bench at tt took 31.3 CPU-minutes in this run and 33.7 in the one before, against 14.6
in a run of commit 1003b12. We read that as the machine's state at the time. The cause was found
later in the holds of the bench's own start (see the held gates in the failures note): with them
mended, ``signoff sim signoff/enntau.toml loop`` on commit cd697c9 took 17.4 CPU-minutes at tt,
17.1 at ss and 27.2 at ff, against 33.5, 20.3 and 27.9 in the sign-off run of 36dfba0, and every
loop row was met at the three corners (run (b)'s model_match 9.38, 19.3 and 7.06 % of the step). The bias and
pump rebuilt for mismatch added about 12 CPU-minutes to the blocks bench and 5 to ringmm, and the
cal bench's co-simulation with the whole logic about 8.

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
