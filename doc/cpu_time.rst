CPU time of the benches
=======================

Every simulation runs on one thread. The times below are the wall times of the
runs of the ``.ci/run`` of commit 31ac61d on a clean clone (the circuits and
benches of this tree, under the loops' step control of 9a8f962: 25 ps cap, PFD
window from -100 to 450 ps), taken from each run folder's first and last files;
the convert bench's split between its two runs is taken at the lock run's state
file. ``make signoff`` ran seven simulations at a time on a machine of eight
cores (AMD EPYC, 23 GB). For at most its first six minutes the last two runs of
``make convergence`` were still running beside it; nothing else ran.

The whole ``.ci/run`` took 84.0 minutes, with 486.6 CPU minutes of user time
and 2.2 of system time (``time`` of the run). Its verdicts were SIGNOFF OPEN for
listra, every failing row on the pending list, and SIGNOFF PASS for
listra_delay_line. The ``.ci/run`` of commit 823612c, under the control before
(50 ps cap, PFD window from -200 to 500 ps), took 85.7 minutes and 581.2 CPU
minutes on the same machine with nothing beside it.

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated
     - Minutes a run
     - Runs
     - Minutes in all
   * - convert, first run
     - the DLL from power-up with the macro's loads, 449 ns, under the step control
     - 18.6 (ss_hot) to 20.0 (ff_cold), 19.8 at tt
     - 5
     - 97.4
   * - convert, second run
     - 240.5 ns of the whole macro from the first run's state, under the step
       control, then the logic's power
     - 42.0 (ss_hot) to 45.2 (ff_cold), 43.2 at tt
     - 5
     - 216.7
   * - line_mismatch
     - 120 ns of the DLL with the macro's loads, from near lock, under the step control
     - 5.1 to 6.5
     - 16
     - 90.3
   * - pump_charge
     - the PFD and pump at nine phase offsets, under the step control and at a 2 ps cap
     - 10.2 (ff_hot), 10.7 (ff_cold)
     - 2
     - 20.9
   * - pfd_release
     - 80 releases of the PFD's start state, from the corner's shortest line
     - 3.1 to 3.8
     - 5
     - 16.7
   * - lock_detect
     - the line at four forced control voltages with the detector
     - 1.5 to 3.3
     - 5
     - 10.6
   * - latch
     - two banks over 24 clocks, and the offset ramp
     - 1.6 to 1.8
     - 5
     - 8.3
   * - flow
     - the stock OpenROAD flow on two threads
     - 9.2
     - 1
     - 9.2
   * - cosim, edge, cp_buffer, cp_ratio, logic, the planted faults
     - short transients, one AC run, a DC sweep, Icarus testbenches
     - under 1.0 (the faults 3.0 in all)
     - 19
     - 7.2

Against the plan's budget
-------------------------

The plan allows 15 CPU minutes a corner for convert, 5 of them for its lock run,
2 for a mismatch sample and 200 for the whole CI, and the CI must finish within
60 minutes on eight cores. On this run convert took 60.6 to 65.1 minutes a
corner, its lock run 18.6 to 20.0, a mismatch sample 5.1 to 6.5, the CI 486.6
CPU minutes and 84.0 minutes of wall time: every one of them is over
(signoff/pending, cpu_budget). On a machine of two cores this CI would take
several hours.

Against the CI of 823612c the CI took about 95 CPU minutes less: convert 60.6
to 65.1 minutes a corner against 72.1 to 79.4 (its first run 18.6 to 20.0
against 22.9 to 26.7, the whole macro 42.0 to 45.2 against 49.2 to 53.6), and a
mismatch sample 5.1 to 6.5 against 6.1 to 8.0. The wall time hardly moved,
because the five convert runs hold five of the seven slots for about an hour
while the 16 mismatch samples, the pump charge bench and the rest, some 170
minutes of runs, share the other two.

Where a whole-macro run spends its time
---------------------------------------

A 20 ns slice of the whole macro at tt (convert.sp from the CI of 823612c with
its tran line shortened, under the control of that commit: 50 ps cap and the
PFD window from -200 to 500 ps), run alone on this machine with the start-up
file that ``signoff`` writes (``ngbehavior=hsa``, ``ng_nomodcheck``), with
ngspice's ``rusage all``:

.. list-table::
   :header-rows: 1

   * - Part
     - Figure
   * - transistors in the macro
     - 4494, of which 3224 in the 136 latches of the eight banks
   * - netlist parsing and subcircuit expansion
     - 26 s, once a run
   * - time points
     - 2354 in 20 ns, 471 a reference period
   * - Newton iterations
     - 8149, 3.5 a time point
   * - transient analysis
     - 175 s: device evaluation 127 s (72%), factorisation 18 s, solution 5 s
   * - whole run of 240.5 ns, scaled
     - about 35 minutes alone; 51.1 at tt in the CI of 823612c

So the cost is the transistors' model evaluation, about 16 ms an iteration,
times the iterations, and neither the matrix nor the logic's cosimulation
(digital.cm and Icarus took under 0.3% of the samples of ``perf``). The same
slice without the start-up file's ``ngbehavior=hsa`` spent 464 s in
subcircuit expansion alone, because each SKY130 transistor is a subcircuit
holding 48 model bins. The logs of convert's own ngspice runs in CI name the
same compatibility modes (hs a).

The machine's eight cores share one 8 MiB L3 cache, and a run of the whole
macro holds about 3.4 GB. The 20 ns slice ran at 175 s of transient alone,
which scales to about 35 minutes for the 240.5 ns run, against 49 to 54 minutes
in the CI: at seven at a time each run goes at roughly 60 to 70% of its speed
alone, and user time grows with it.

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
* Narrower and coarser windows on the pump charge bench (doc/notes/step_control.md):
  -100 to 400 ps with a shorter reference window saves a fifth of the points
  but misses the row at ff_hot, and corners every 15 or 20 ps in the PFD window
  save at most a quarter of a run's CPU time but miss the row.
* The 25 ps cap with the PFD window from -100 to 450 ps (9a8f962), adopted:
  as many points as the control before, the slot DNL converged, and about 95
  CPU minutes less in CI than the CI of 823612c.

What is left is the whole macro's length, and the packing. The 240 ns hold the
specification's four pairs, each followed by the logic's 7 to 8 periods from
stop to done, which its timing at the slow corner bounds; and the 16 mismatch
samples with the other benches wait on two slots while the convert runs hold
the other five.
