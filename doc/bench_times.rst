Bench wall times
================

Wall times of single bench runs on this machine (8 cores, shared with other runs at the time),
each at tt unless stated. They replace the estimates of the plan's CPU table.

.. list-table::
   :header-rows: 1

   * - Bench
     - Command
     - Wall time
     - Notes
   * - ring
     - ``make ring``
     - 16.2 min (ss 18.9 min, ff 35.6 min)
     - one ngspice run at a time; at ff every run needed the 1 ps retry
   * - cal
     - ``make cal``
     - 11.2 min (ss 14.8 min, ff 14.4 min)
     - four to six codes and two offset runs, two at a time
   * - cp
     - ``make cp``
     - 93 s (ss 82 s, ff 136 s)
     - DC sweeps, one deck a case, and a pulse transient
   * - pfd and lockwin
     - ``make pfd``
     - 173 s (ss 159 s, ff 219 s)
     - two ngspice runs at once
   * - div2 and divn
     - ``make div``
     - 389 s (ss 393 s, ff 525 s)
     - two ngspice runs at once; a 1 ps run (``--fine``) took 619 s
   * - vcm and lpf
     - ``make vcm``
     - 65 s (ss 71 s, ff 81 s)
     - AC, DC and the pump-pulse transient
   * - sizing tables
     - ``make sizing``
     - 10 s
     - DC sweeps

Whole sign-off run
------------------

One ``make test`` was started on a clean clone on this machine and stopped after 48 minutes,
before its loop benches had ended, so no whole wall time is recorded yet. What it showed:

- The six ring runs (tt, ss and ff at -40 °C and 125 °C) ran side by side with four ngspice
  processes each and ended after 16 to 40 minutes. At ff every group needed the 1 ps retry.
- The loop bench at tt spent 14 minutes in its band search and tuning runs while the ring runs
  held the cores, then ran (a) for 56 cycles in about 30 minutes.
- Its lock runs (b) stalled at a 2 ps step on a REF edge and restarted at 1 ps, which made the
  run too long for the CI limit. The control inputs of the top are now driven through 1 kΩ. A pair
  of lock runs at tt with that change ran at 2 ps throughout, and the free runs and lock runs
  together took 35 minutes of wall time beside a second loop bench.
- At ss and ff the core's operating point failed, so those loop benches end after run (a).

A run of the loop bench with the transistor ring costs about 35 CPU-seconds a simulated
nanosecond at a 2 ps step (1,300 devices at about 17 µs an evaluation), so each lock run of 44 ns
takes about 25 minutes on one core.
