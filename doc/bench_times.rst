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
