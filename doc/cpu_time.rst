CPU time of the benches
=======================

Every simulation runs on one thread. The times below are the wall times of the
runs of the ``.ci/run`` of commit 823612c on a clean clone (the circuits and
benches of this tree), taken from each run folder's first and last files; the
convert bench's split between its two runs is taken at the lock run's state file.
``make signoff`` ran seven simulations at a time on a machine of eight cores
(AMD EPYC, 23 GB), with nothing else running.

The whole ``.ci/run`` took 85.7 minutes, with 581.2 CPU minutes of user time
and 2.9 of system time (``time`` of the run). Its verdicts were SIGNOFF OPEN for
listra, every failing row on the pending list, and SIGNOFF PASS for
listra_delay_line. The ``.ci/run`` of commit 58b2233, with the same circuits
and benches and the same figures, took 101.0 minutes and 677.5 CPU minutes on
the same machine with one development simulation beside it, and the merge
check's CI of that commit reported 2601 seconds (43.4 minutes) on its own
machine, whose per-run times were not read.

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated
     - Minutes a run
     - Runs
     - Minutes in all
   * - convert, first run
     - the DLL from power-up with the macro's loads, 449 ns, under the step control
     - 22.9 (ss_hot) to 26.7 (ss_cold), 24.8 at tt
     - 5
     - 123.8
   * - convert, second run
     - 240.5 ns of the whole macro from the first run's state, under the step
       control, then the logic's power
     - 49.2 (ss_hot) to 53.6 (ff_cold), 51.1 at tt
     - 5
     - 256.8
   * - line_mismatch
     - 120 ns of the DLL with the macro's loads, from near lock, under the step control
     - 6.1 to 8.0
     - 16
     - 109.9
   * - pump_charge
     - the PFD and pump at nine phase offsets, under the step control and at a 2 ps cap
     - 12.3 (ff_hot), 13.1 (ff_cold)
     - 2
     - 25.4
   * - pfd_release
     - 80 releases of the PFD's start state, from the corner's shortest line
     - 2.9 to 4.3
     - 5
     - 17.6
   * - lock_detect
     - the line at four forced control voltages with the detector
     - 1.8 to 3.5
     - 5
     - 12.0
   * - latch
     - two banks over 24 clocks, and the offset ramp
     - 1.7 to 2.0
     - 5
     - 8.8
   * - flow
     - the stock OpenROAD flow on two threads
     - 10.2
     - 1
     - 10.2
   * - cosim, edge, cp_buffer, cp_ratio, logic, the planted faults
     - short transients, one AC run, a DC sweep, Icarus testbenches
     - under 1.0 (the faults 2.7 in all)
     - 24
     - 7.2

Against the plan's budget
-------------------------

The plan allows 15 CPU minutes a corner for convert, 5 of them for its lock run,
2 for a mismatch sample and 200 for the whole CI, and the CI must finish within
60 minutes on eight cores. On this run convert took 72.1 to 79.4 minutes a
corner, its lock run 22.9 to 26.7, a mismatch sample 6.1 to 8.0, the CI 581.2
CPU minutes and 85.7 minutes of wall time: every one of them is over
(signoff/pending, cpu_budget). The five convert runs alone set the wall time,
since each lasts 72 to 79 minutes. On a machine of two cores this CI would take
several hours.

Against the CI of 15f4983 (the 50 ps cap everywhere, a lock bench of its own, 320
CPU minutes in 56.9 minutes at eight at a time) the lock deck now runs once a
corner, which removed the lock bench's 33 minutes, but every loop run costs two
to three times as much:

* The step control holds the step fine around each reference edge with the
  corners of a PWL source. ngspice lands on each corner and restarts from a tenth
  of the gap to the next one, so each corner costs four or five time points. In
  the last eight periods of the tt lock run a period took 457 time points: 310
  in the PFD's window of 700 ps (a mean step of 2.3 ps), 69 in the reference
  window of 280 ps, and 78 in the remaining 3 ns. A plain 10 ps cap takes about
  as many points and is not converged (doc/notes/step_control.md).
* The lock run lasts 449 ns rather than 321 ns, so that a lock time of up to
  400 ns would be seen with its settled periods.
* The runs slow each other. The first run at tt took 24.8 minutes here; the
  same deck with the PFD window alone, about a sixth fewer time points, took
  13.0 CPU minutes run alone on the machine. Five whole-macro runs hold 3.7 GB
  each, and with seven simulations at a time each one runs at roughly 60% of
  its speed alone.

What sets the whole macro's run is unchanged: its 240 ns hold four pairs of 54 ns
in all, each followed by the logic's 7 to 8 periods from stop to done, and every
time point evaluates the 3100 transistors of the 136 latches.

Tried for this budget
---------------------

* The split of convert into a lock run and a whole-macro run (05a2028), trtol 7
  with d_cosim's delay above the largest step (e1b9586), and simulator options on
  a 45 ns slice, of which device bypass saved 13% but moved the locked phase
  error by 4 ps (doc/notes/convert.md).
* The lock deck once a corner, as convert's first run (60c002b).
* A 10 ps cap over the whole period in place of the windows: the pump charge
  bench's gap was 1.4 ps at ff_cold against its row's 1 ps
  (doc/notes/step_control.md).
* Seven simulations at a time rather than eight (``make signoff``).
* Narrower windows on the pump charge bench: -100 to 450 ps around the
  buffered ph0 edge meets its row at ff_cold and ff_hot with 13% fewer time
  points, and -100 to 400 ps with a shorter reference window saves a fifth but
  misses at ff_hot (doc/notes/step_control.md). Neither is adopted.

What is left is the whole macro's length: a shorter time from stop to done in
the logic, which its timing at the slow corner bounds, or fewer than four pairs
in one run, which the rows of the specification fix.
