CPU time of the benches
=======================

Every simulation runs on one thread. The times below are the wall times of the
runs of the ``.ci/run`` of commit 15f4983 on a clean clone, taken from each run
folder's first and last files. ``make signoff`` ran eight simulations at a time
on eight cores, since the five whole-macro runs at 3.7 GB and three others at
1.1 GB fit the machine's memory, so each is its CPU time and somewhat above it.
The whole ``.ci/run`` took 56.9 minutes, with 320 CPU minutes of user time in
all (``time`` of the run). The specification rows' runs below add up to 352
minutes of wall time, the planted faults took 212 seconds, and the drawn line's
configuration (DRC, LVS, extraction, its row at three corners and its fault)
about two minutes. Its verdicts were SIGNOFF OPEN for listra and SIGNOFF PASS for
listra_delay_line.

The last column is the ``.ci/run`` of commit 90526e6, the same circuits and
benches, which ran seven at a time (``JOBS=7``, because a development lock run
was still going beside it). It gave the same figures in 52.0 minutes and 295
CPU minutes, and every run took about a quarter less than at eight. With every
core busy and five whole-macro runs in memory the runs slow each other, so
seven at a time is the better choice on this machine; the job rule has not been
changed to it yet.

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated
     - Minutes a run
     - Runs
     - Minutes in all
     - In all at seven
   * - convert
     - the lock deck (321 ns), then 240.5 ns of the whole macro from its state,
       then the logic's power
     - 31.7 (ss_hot) to 43.0 (ff_cold), 35.2 at tt
     - 5
     - 178.1
     - 135.0
   * - lock
     - 321 ns of the DLL with the macro's loads, from power-up
     - 5.7 (ss_hot) to 8.2 (ff_cold), 6.4 at tt
     - 5
     - 33.2
     - 32.7
   * - line_mismatch
     - 120 ns of the DLL with the macro's loads, from near lock
     - 2.4 to 4.1
     - 16
     - 45.7
     - 39.9
   * - pfd_release
     - 80 releases of the PFD's start state, from the corner's shortest line
     - 6.0 to 7.6
     - 5
     - 35.2
     - 21.2
   * - lock_detect
     - the line at four forced control voltages with the detector
     - 3.1 to 5.8
     - 5
     - 19.8
     - 15.9
   * - latch
     - two banks over 24 clocks, and the offset ramp
     - 2.5 to 3.1
     - 5
     - 13.9
     - 14.0
   * - flow
     - the stock OpenROAD flow on two threads
     - 19.6
     - 1
     - 19.6
     - 12.5
   * - cosim, edge, cp_buffer, cp_ratio, logic
     - short transients, one AC run, a DC sweep, Icarus testbenches
     - under 1.0
     - 17
     - 6.7
     - 9.7

The plan's budget is 15 CPU minutes a corner for convert, 5 for lock and 2 for
a mismatch sample, and 200 CPU minutes for the whole CI. All three benches and
the sum are over it (signoff/pending, cpu_budget). Against the CI of e1b9586
(293 CPU minutes, 57.7 minutes at six at a time) the PFD's release sweep now
runs at every corner, which adds about 17 minutes. On a machine of two cores
this CI would take about 160 minutes.

convert is the largest miss. What remains is set by the length of its second
run and the cost of a time point of the whole macro. The four pairs hold 54 ns
of intervals, and each waits 7 to 8 periods for done and ready, so the run is
about 225 ns at least, on top of the 5 to 8 minutes of the lock run that starts
it. Three steps are recorded: the split into a lock run and a whole-macro run
(05a2028), trtol at 7 with d_cosim's delay above the largest step (e1b9586),
and a trial of simulator options on a 45 ns slice (doc/notes/convert.md), of
which device bypass saved 13% but moved the locked phase error by 4 ps, and
none was kept.

The benches cap ngspice's step at 50 ps. At 10 ps the lock bench settles at
ff_cold but takes 2.3 times as long (doc/notes/ff_cold_wander.md), which the
budget cannot carry today.

lock and line_mismatch load the phases with the latches' input side, merged
into one instance of eight a phase, and carry the stagger chains, which is
where F2 asked for their vctrl load. The lock detector added about a minute to
each lock run (doc/notes/dll_benches.md).
