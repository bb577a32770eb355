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
   * - loop
     - ``make loop``
     - 39.6 min
     - alone on the machine: band search and tuning about 3 min (their logged run times), then
       run (a) beside the free runs, the idle run and the two lock runs (b)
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

``.ci/run`` ran whole on a clean clone of the commit that placed the lock runs on an idle run of
the whole top, on this machine with nothing else running. It ended in SIGNOFF OPEN with exit 0:

- spec check 3,503 s: the six ring runs (tt, ss and ff at -40 °C and 125 °C, four ngspice
  processes each) and the loop benches at tt, ss and ff, side by side. The loop bench at tt took
  58 minutes there (band search and tuning about 12 minutes while the ring runs held the cores, lock
  runs from 26 minutes in), so its time-out is now 90 minutes;
- fault check 2,551 s: the loop bench at tt again on the copy with the pump's UP and DN swapped;
- ``make test`` 6,059 s (101 minutes), against the 120-minute limit.

The CI run before it, on the commit before the idle run and the power split, took 2,989 s for
the spec check, 1,733 s for the fault check and 4,732 s in all. At ss and ff the core's operating
point fails, so those loop benches end after run (a).

A run of the loop bench with the transistor ring costs about 35 CPU-seconds a simulated
nanosecond at a 2 ps step (1,300 devices at about 17 µs an evaluation), so each lock run of about 50 ns
takes about 30 minutes on one core.
