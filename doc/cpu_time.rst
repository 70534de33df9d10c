CPU time of the benches
=======================

Every simulation runs on one thread. The times below are the wall times of the
runs of the ``.ci/run`` of commit 6eb5c70 on a clean clone (empty HOME,
``CI=true``), taken from each run folder's first and last files (by their own
dates, not those of linked files); the convert bench's split between its two
runs is taken at the lock run's state file. ``make signoff`` ran seven
simulations at a time on a machine of eight cores (AMD EPYC, 23 GB, one 32 MiB
L3 cache) with nothing beside it. Its circuits and benches are those of 31ac61d
(the loops' step control of 9a8f962: 25 ps cap, PFD window from -100 to 450 ps).

The whole ``.ci/run`` took 44.8 minutes, with 302.8 CPU minutes of user time
and 1.9 of system time (``time -v`` of the run). Its verdicts were SIGNOFF OPEN
for listra, every failing row on the pending list, and SIGNOFF PASS for
listra_delay_line. The same benches in the ``.ci/run`` of 31ac61d took 84.0
minutes and 486.6 CPU minutes (its bench times in the last column) on the
machine of that run, which
this document then described as eight cores sharing one 8 MiB L3 cache; for
at most its first six minutes two other runs shared that machine. Every row
of this run's ``values.csv`` equals the README's figure from 31ac61d, so the
difference in time is the machine's.

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated
     - Minutes a run
     - Runs
     - Minutes in all
     - 31ac61d, in all
   * - convert, first run
     - the DLL from power-up with the macro's loads, 449 ns, under the step control
     - 11.1 (ss_hot) to 11.4 (ff_cold), 11.4 at tt
     - 5
     - 56.4
     - 97.4
   * - convert, second run
     - 240.5 ns of the whole macro from the first run's state, under the step
       control, then the logic's power
     - 29.2 (ss_hot) to 31.3 (ff_cold), 30.5 at tt
     - 5
     - 151.6
     - 216.7
   * - line_mismatch
     - 120 ns of the DLL with the macro's loads, from near lock, under the step control
     - 2.8 to 3.6
     - 16
     - 50.2
     - 90.3
   * - pump_charge
     - the PFD and pump at nine phase offsets, under the step control and at a 2 ps cap
     - 5.7 (ff_hot), 6.0 (ff_cold)
     - 2
     - 11.7
     - 20.9
   * - pfd_release
     - 80 releases of the PFD's start state, from the corner's shortest line
     - 1.8 to 2.1
     - 5
     - 9.8
     - 16.7
   * - lock_detect
     - the line at four forced control voltages with the detector
     - 0.9 to 1.8
     - 5
     - 6.4
     - 10.6
   * - latch
     - two banks over 24 clocks, and the offset ramp
     - 0.8 to 1.0
     - 5
     - 4.5
     - 8.3
   * - flow
     - the stock OpenROAD flow on two threads
     - 4.5
     - 1
     - 4.5
     - 9.2
   * - cosim, edge, cp_buffer, cp_ratio, logic, the planted faults
     - short transients, one AC run, a DC sweep, Icarus testbenches
     - under 0.3 (the faults 1.8 in all)
     - 19
     - 3.9
     - 7.2

Against the budget
------------------

The budget (the plan's third revision) holds the CI within 60 minutes on eight
cores and 400 CPU minutes, each with every row of the specification in it, with
aims of 30 minutes and 200 CPU minutes; convert's first run within 15 CPU
minutes a corner and its whole-macro run within 35; the model bench, not built,
within 10. The first plan gave a mismatch sample 2 CPU minutes, and the third
revision gives it no line of its own.

On this run convert's first run took 11.1 to 11.4 minutes a corner and its
whole-macro run 29.2 to 31.3, both within their lines, and the CI 302.8 CPU
minutes in 44.8 minutes, within 400 and 60 but over the aims of 200 and 30. A
mismatch sample took 2.8 to 3.6 minutes, over the first plan's 2. The CI does
not yet hold every row: the model bench, make trim's records, the DLL's rows on
the extracted line and the harmonic cases are still to come and each adds runs.
On the machine of the CI of 31ac61d the same benches were over every line:
first run 18.6 to 20.0, whole macro 42.0 to 45.2, 486.6 CPU minutes and 84.0
minutes of wall time. On a machine of two cores this CI would take hours
(signoff/pending, cpu_budget).

Against the CI of 823612c, on the machine of 31ac61d, the step control of
9a8f962 took about 95 CPU minutes off: convert 60.6 to 65.1 minutes a corner
against 72.1 to 79.4, and a mismatch sample 5.1 to 6.5 against 6.1 to 8.0. The
wall time hardly moved, because the five convert runs hold five of the seven
slots while the 16 mismatch samples, the pump charge bench and the rest share
the other two; on this run the convert runs again set the wall time (40.3 to
42.7 minutes of the 44.8).

Where a whole-macro run spends its time
---------------------------------------

A 20 ns slice of the whole macro at tt (convert.sp from the CI of 823612c with
its tran line shortened, under the control of that commit: 50 ps cap and the
PFD window from -200 to 500 ps), run alone on the machine of the CIs of
823612c and 31ac61d with the start-up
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

That machine's eight cores shared one 8 MiB L3 cache, and a run of the whole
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
