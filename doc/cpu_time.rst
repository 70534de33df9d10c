CPU time of the benches
=======================

Every simulation runs on one thread. The times below are the wall times of the
runs of the ``.ci/run`` of commit e1b9586 on a clean clone, taken from each run
folder's first and last files. It ran six simulations at a time on eight cores
(``make signoff`` gives signoff one simulation a core and one for every 3.4 GB of
available memory), beside one whole-macro run of ``make sequences`` outside CI,
so each is close to its CPU time and somewhat above it. The whole ``.ci/run``
took 57.7 minutes, with 293 CPU minutes of user time in all (the shell's
``time`` of the run). The specification rows' runs below add up to 275 minutes,
the planted faults took 355 seconds of wall time, and the drawn line's
configuration (DRC, LVS, extraction, its row at three corners and its fault)
about two minutes. Its verdicts were SIGNOFF OPEN for listra and SIGNOFF PASS for
listra_delay_line.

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
     - 23.7 (ss_hot) to 37.8 (ff_cold), 27.0 at tt
     - 5
     - 141.3
   * - lock
     - 321 ns of the DLL with the macro's loads, from power-up
     - 6.1 (ss_hot) to 9.2 (ff_cold), 7.0 at tt
     - 5
     - 36.0
   * - line_mismatch
     - 120 ns of the DLL with the macro's loads, from near lock
     - 2.2 to 2.9
     - 16
     - 39.4
   * - lock_detect
     - the line at four forced control voltages with the detector
     - 3.0 to 6.0
     - 5
     - 19.4
   * - latch
     - two banks over 24 clocks, and the offset ramp
     - 2.9 to 3.5
     - 5
     - 16.1
   * - flow
     - the stock OpenROAD flow on two threads
     - 12.1
     - 1
     - 12.1
   * - pfd_release
     - 64 releases of the PFD's start state
     - 3.7
     - 1
     - 3.7
   * - cosim, edge, cp_buffer, logic
     - short transients, one AC run, Icarus testbenches
     - under 0.8
     - 16
     - 7.1

The plan's budget is 15 CPU minutes a corner for convert, 5 for lock and 2 for
a mismatch sample, and 200 CPU minutes for the whole CI. All three benches and
the sum are still over it, although the sum fell from 354 to 293 minutes and the
wall time from 73 to 58 minutes.

convert is the largest miss. Its second run now runs with trtol at 7, as every
other deck does, which halves the whole macro's cost a nanosecond (7.9 against
3.4 CPU seconds, doc/notes/convert.md). What remains is set by the length of
that run. The four pairs hold 54 ns of intervals, and each waits 7 periods for
done and ready, so the run is about 225 ns at least, about 16 CPU minutes at tt
on an idle machine, on top of the 5 to 9 minutes of the lock run that starts it.
A latency of 3 periods would bring the second run near 150 ns, and that is a
change to the logic's pipeline and its timing at the slow corner, not to the
bench. Two steps are recorded so far: the split into a lock run and a
whole-macro run (05a2028), and trtol at 7 with d_cosim's delay above the
largest step (e1b9586).

lock and line_mismatch load the phases with the latches' input side, merged
into one instance of eight a phase, and carry the stagger chains, which is
where F2 asked for their vctrl load. The lock detector added about a minute to
each lock run (doc/notes/dll_benches.md).
