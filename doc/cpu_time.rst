CPU time of the benches
=======================

Every simulation runs on one thread. The times below are the wall times of the
runs of the ``.ci/run`` of commit 05a2028 on a clean clone, which ran six at a
time on eight cores (``make signoff`` gives signoff one simulation a core and
one for every 3.4 GB of available memory), so each is close to its CPU time
and somewhat above it. The whole ``.ci/run`` took 73 minutes, with 354 CPU minutes of user time in
all (the shell's ``time`` of the run), of which the specification rows' runs
below add up to 334 minutes and the planted faults took 400 seconds of wall
time. Its verdict was SIGNOFF FAIL, because the static phase error at ss_cold
and the locked phase agreement were missed and not yet on the pending list;
both are listed now.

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
     - 34.4 (ss_hot) to 53.6 (ff_cold), 41.4 at tt
     - 5
     - 212.5
   * - lock
     - 321 ns of the DLL with the macro's loads, from power-up
     - 5.7 (ss_hot) to 9.3 (ff_cold), 6.5 at tt
     - 5
     - 34.6
   * - line_mismatch
     - 120 ns of the DLL with the macro's loads, from near lock
     - 2.1 to 2.8
     - 16
     - 39.5
   * - lock_detect
     - the line at four forced control voltages with the detector
     - 2.7 to 4.4
     - 5
     - 15.8
   * - latch
     - two banks over 24 clocks
     - 2.1 to 2.9
     - 5
     - 12.6
   * - flow
     - the stock OpenROAD flow on two threads
     - 11.7
     - 1
     - 11.7
   * - pfd_release
     - 64 releases of the PFD's start state
     - 3.7
     - 1
     - 3.7
   * - cosim, edge, cp_buffer, logic
     - short transients, one AC run, Icarus testbenches
     - under 0.5
     - 16
     - 3.7

The plan's budget is 15 CPU minutes a corner for convert, 5 for lock and 2 for
a mismatch sample, and 200 CPU minutes for the whole CI. All three benches and
the sum are over it.

convert is the largest miss. The whole macro costs about 7.6 CPU seconds a
nanosecond at tt, because the d_cosim instance makes ngspice cut trtol from 7
to 1 for the whole circuit (4.15 s/ns with trtol 7, which is not safe with the
cosimulation, doc/notes/convert.md), and 3400 of its transistors are the 136
latches. Its second run is already as short as the logic allows: the first
start comes after the eight periods over which the locked phase error is taken,
and each pair waits only for done, 7 periods after the stop.

lock and line_mismatch load the phases with the latches' input side, merged
into one instance of eight a phase, and carry the stagger chains, which is
where F2 asked for their vctrl load. The lock bench took 4.6 CPU minutes at tt
alone before the lock detector (doc/notes/dll_benches.md) and 6.5 minutes in
this run with it. The detector adds about a fifth to a DLL transient
(doc/notes/lock_detect.md), and the rest is the load of six runs at once.

On a machine of two cores the same work would take about three hours, past
CI's 120 minutes, so the whole-macro run must become cheaper before the project
can move to one. convert, the longest run, is now the first bench in
``signoff/listra.toml``, so that it starts first; in the run above it started
after the lock and mismatch runs, and the last convert run set the end.
