CPU time of the benches
=======================

Every simulation runs on one thread. The times below are for one run at the
typical corner, on the schematic, as measured by the runs named in the last
column, which ran six at a time on eight cores. The whole ``signoff run`` of
this tree on a clean clone took 4742 seconds for its specification rows and
112 seconds for the planted faults. The whole-macro and lock runs each hold
about 3.4 GB, because every kit transistor carries a model built for its own
width, so ``make signoff`` lets signoff run at most six simulations at once.

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated
     - CPU time at tt
     - Run
   * - convert
     - power-up, lock and four pairs, 637.5 ns of the whole macro, then the logic's power
     - 43 minutes (34 at ss_hot to 53 at ff_cold)
     - the convert runs of ``signoff run``
   * - lock
     - 337 ns of the DLL with its eight banks
     - 12 minutes (10 at ss_hot to 15 at ff_cold)
     - the lock runs of ``signoff run``
   * - line_mismatch
     - 120 ns of the DLL from near lock, for each of 16 samples
     - about 4.6 minutes a sample
     - the mismatch samples of ``signoff run``
   * - pfd_release
     - 64 releases of the PFD's start state
     - 98 seconds
     - the pfd_release run of ``signoff run``
   * - latch
     - two banks over 24 clocks
     - 64 seconds
     - the latch run of ``signoff run``
   * - edge, cosim, cp_buffer
     - short transients and one AC run
     - under 20 seconds each
     - ``signoff sim`` at tt
   * - logic
     - Icarus testbenches, 2862 conversions
     - 22 seconds
     - ``python3 -m listra.logic``
   * - flow
     - the stock OpenROAD flow on two threads
     - about 6 minutes of wall time
     - ``signoff sim signoff/listra.toml flow --corner tt``

The plan's budget was 15 CPU minutes for the conversion and 5 for the lock at
each corner. Both are over it. Most of the time goes to the 136 latches, which
are evaluated at every time step while the phases switch every 125 ps.
