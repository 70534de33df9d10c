CPU time of the benches
=======================

Every simulation runs on one thread. The times below are the wall times of the
runs of the ``.ci/run`` of commit 90526e6 on a clean clone, taken from each run
folder's first and last files. It ran seven simulations at a time on eight
cores (``JOBS=7``, because a development lock run was still going beside it;
``make signoff`` alone would have taken eight, since the five whole-macro runs
at 3.7 GB and three others at 1.1 GB fit the machine's memory), so each is close
to its CPU time and somewhat above it. The whole ``.ci/run`` took 52.0 minutes,
with 295 CPU minutes of user time in all (``time`` of the run). The
specification rows' runs below add up to 281 minutes, the planted faults took
366 seconds of wall time, and the drawn line's configuration (DRC, LVS,
extraction, its row at three corners and its fault) about two minutes. Its
verdicts were SIGNOFF OPEN for listra and SIGNOFF PASS for listra_delay_line.

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated
     - Minutes a run
     - Runs
     - Minutes in all
   * - convert
     - the lock deck (321 ns), then 240.5 ns of the whole macro from its state,
       then the logic's power
     - 23.6 (ss_hot) to 34.1 (ff_cold), 26.2 at tt
     - 5
     - 135.0
   * - lock
     - 321 ns of the DLL with the macro's loads, from power-up
     - 5.5 (ss_hot) to 8.3 (ff_cold), 6.4 at tt
     - 5
     - 32.7
   * - line_mismatch
     - 120 ns of the DLL with the macro's loads, from near lock
     - 2.1 to 2.8
     - 16
     - 39.9
   * - pfd_release
     - 80 releases of the PFD's start state, from the corner's shortest line
     - 4.0 to 4.5
     - 5
     - 21.2
   * - lock_detect
     - the line at four forced control voltages with the detector
     - 2.4 to 4.2
     - 5
     - 15.9
   * - latch
     - two banks over 24 clocks, and the offset ramp
     - 2.2 to 3.4
     - 5
     - 14.0
   * - flow
     - the stock OpenROAD flow on two threads
     - 12.5
     - 1
     - 12.5
   * - cosim, edge, cp_buffer, cp_ratio, logic
     - short transients, one AC run, a DC sweep, Icarus testbenches
     - under 1.2
     - 17
     - 9.7

The plan's budget is 15 CPU minutes a corner for convert, 5 for lock and 2 for
a mismatch sample, and 200 CPU minutes for the whole CI. All three benches and
the sum are still over it (signoff/pending, cpu_budget). Against the CI of
e1b9586 the sum is about the same (295 against 293 minutes) although the PFD's
release sweep now runs at every corner (21 minutes against 4), and the wall
time fell from 58 to 52 minutes at seven simulations at a time.

The ``.ci/run`` of commit 15f4983, the same circuits and benches with docs and
the job rule's memory constant changed, ran eight at a time as ``make signoff``
chose and gave the same figures. It took 56.9 minutes and 320 CPU minutes, and
every run took about a quarter longer than at seven (convert 31.7 to 43.0
minutes, the runs' sum 352 minutes). With every core busy and five whole-macro
runs in memory, the runs slow each other, so seven at a time is the better
choice on this machine; the job rule has not been changed to it yet.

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
