Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and
who worked only from the requirements and the plan, by hand calculation from the
kit's models and the standard-cell Liberty tables. Nothing in the review was
simulated; the figures in the failing cases are their estimates. A second
reading of the plan added cases S1 to S4. Every finding below was taken into
the plan before the circuits were written, and no limit was eased.

Where the last column names a row, the row is in ``signoff/listra.limits.toml``
or ``signoff/listra.toml``. Where the covering part is not built yet, the row or
part is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 25

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R1
     - high
     - Latches hung directly on the line add 5 to 7.5 fF to a phase node of
       about 58 fF once their tail turns on, so the line slows by 9 to 13% while
       a conversion holds the taps high. With a loop gain of 0.3 a period, ph16
       is still 180 to 400 ps late when a 4.1 ns stop samples.
     - A phase buffer for every phase and polarity sits between the line and
       the banks, so the line's load never changes.
     - ``lock`` fires all eight banks after lock and prints
       ``fired_phase_error_ps``; ``convert`` prints the phase error during each
       conversion.
   * - R2
     - high
     - The dummy element gave ph16 only the next element's load while the
       other phases carried eight latch inputs. E15 runs about 150 ps fast, the
       last slot's DNL is about -140 ps and the trim runs into an end code.
     - ph16 has its own buffers with eight dummy latch inputs, every buffer
       carries a copy of the PFD tap, and the trim search refuses an end code.
     - ``slot_dnl`` and ``phase_error`` at every corner; make trim (pending).
   * - R3
     - high
     - A start at 3.8 ns (F = 15) with reference edges at 0, 4 and 8 ns: the
       falling capture at 6 ns reads 2 while C is 1, so every edge with F of
       12 to 15 is one period off.
     - C is the falling capture less one for F of 12 to 15.
     - The Icarus logic testbench runs every fine code for start and stop with
       edges 50 ps either side of a reference edge and at mid period.
   * - R4
     - high
     - A plain inverter pair takes 58 to 62 ps at tt and about 95 ps at
       ss_cold, and starving only adds delay, so one pair cannot make a
       62.5 ps step that tracks. Steps of 110 to 125 ps give 36 to 51 ps of
       quantisation.
     - Bank k's clock passes k slow and 3 - k fast starved pairs, so the step
       is the difference of two delays and tracks the slot.
     - ``stagger`` bench prints the steps; the ``precision`` row (model,
       pending).
   * - R5
     - high
     - The logic armed the stop after seeing the start. Almost a period to the
       next clock edge plus clock-to-output misses a 4.1 ns stop that started
       50 ps after a reference edge, and d_cosim, which has no clock-to-output,
       would hide it.
     - The stop catch is enabled by the start catch, with no clock between.
     - ``convert``: its 4.1 ns pair starts 50 ps after a reference edge;
       ``edge`` bench.
   * - R6
     - high
     - A reset delay of plain gates is 1.5 to 1.6 times slower at ss_cold, the
       up/dn overlap grows to 220 to 320 ps, and with 8% ratio drift the phase
       error reaches 20 to 26 ps.
     - The reset delay is starved from the replica bias (about 125 ps at every
       corner), the pump's sources are cascoded and the ratio drift is held
       within 5%.
     - ``lock`` prints ``overlap_ps``; ``phase_error`` at every corner.
   * - R7
     - high
     - With latches on the line, a 150 ps shortest element at ss_cold needs
       about 95 fF a node, 4.0 to 4.5 mW in all, and the logic's power is
       invisible in d_cosim.
     - Phase buffers take the latch load off the line, the shortest line is
       budgeted at 0.8 T, and the logic's power comes from its synthesised
       netlist on the kit's cell netlists.
     - ``power`` at typical (``convert``), with the split printed.
   * - R8
     - medium
     - At ss_cold with the capacitor high, dn slews vctrl by 28 mV a period and
       the loop gain near lock is 0.11 to 0.13, so lock takes 330 to 370 ns with
       start-up against 400 ns.
     - The pump current is a copy of the replica current, so the loop gain
       stays at 0.25 to 0.8 a period and the pump is strongest at the start.
     - ``lock_time`` at every corner.
   * - R9
     - medium
     - The four banks sample within 187.5 ps and read the same slots, so INL
       does not average. A 30 ps-peak INL adds about 13 ps to the precision,
       not 7 ps.
     - The precision budget carries 8 ps rms INL for each edge (31 ps in all).
     - The model bench prints the INL share of the precision (pending).
   * - R10
     - medium
     - Above 0.22 to 0.35 V of overdrive the nfet is slower hot. At ss, 1.71 V
       and 100 C the lock vctrl rises to about 1.4 V, the up source keeps
       0.3 V and the phase error grows by about 20 ps. Three corners never ran
       that point.
     - Five corners: ss and ff, each at -40 and 100 C.
     - Every corner row runs at all five.
   * - R11
     - medium
     - Releasing the PFD's start state at an arbitrary instant can put a ph16
       edge in the recovery window in 0.5 to 1% of releases. up then runs
       every period, vctrl stays at vdda and the loop never locks.
     - The release is taken on a ph0 rising edge, at least 0.8 ns from ph16.
     - ``pfd_release`` sweeps the release over one period and counts wrong
       pairings.
   * - R12
     - medium
     - Stagger chains on vccd with vbp from vdda: with vdda at 1.89 V and vccd
       at 1.71 V the step grows to 77 to 92 ps and quantisation alone is 35 to
       41 ps.
     - The whole timing path, catches, stagger chains and latches included, is
       on vdda. Only the logic is on vccd.
     - Supply assignment of the top level; the corners move both supplies
       together.
   * - R13
     - medium
     - Faults rerun their rows at every corner and the whole-macro run may take
       14 to 28 minutes, so CI overruns.
     - Faults are aimed at short benches, and convert is budgeted at 15 CPU
       minutes a corner.
     - CPU time of each bench at typical in ``doc/cpu_time.rst``.
   * - S1
     - high
     - Clock-tree delay in the routed logic can exceed the 1 ns skew that the
       dual-edge capture tolerates. With clk_ref 1.3 ns late and a start 1.1 ns
       after ph0 edge n (F = 4), the rising capture reads n - 1 and the code is
       64 steps off with done asserted. No row bounds clock arrival against the
       tap.
     - The flow script reports clock arrival less tap arrival at the capture
       flip-flops at the slow and fast corners, and a row holds it below
       0.8 ns (1 ns less a 0.2 ns margin). The clock-tree step no longer
       delays the ungated flip-flops to match the gated trees.
     - ``capture_skew`` (flow bench), 0.15 ns at the slow corner.
   * - S2
     - high
     - 64 intervals spaced by T/64 (62.5 ps) land on the output grid, so an
       ideal converter reads 0 ps rms after the mean is removed instead of
       25.5 ps, and an 80 ps stagger step still reads 0 ps while its true
       figure is 37.6 ps.
     - The 64 pairs are a two-dimensional low-discrepancy set over start phase
       and length, and a test holds an ideal converter near 25.5 ps.
     - Model bench (pending); the rule is written into its pending row.
   * - S3
     - high
     - done rose before the catches were re-armed. A user who sends the next
       start a period after done loses it, and reads the old code as new.
     - done and overflow rise only after both catches are re-armed and
       settled, and a ready output marks the first start after reset.
     - The Icarus logic testbench sends a start right after done and right
       after ready.
   * - S4
     - medium
     - The only data output is the interval, so a production tester cannot
       build the slot histogram that the one-pass trim needs.
     - A raw input selects a mode in which code carries the start and stop
       fine codes of bank 0.
     - The Icarus logic testbench checks raw mode; recovering a last-slot error
       through the ports is pending with the trim.

Checked and kept: element mismatch with a 5 ps sigma gives a slot INL above
40 ps in about 7e-4 of samples.

Review of the first circuit
---------------------------

The first circuit that landed was read as netlists, benches and notes, and
some of its benches were run again outside CI. Its findings change what some
blocks must do; the plan's last section carries them. No limit was eased. The
last column says what covers each finding in this tree, and where the covering
part is not built yet, ``signoff/pending`` lists it.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 25

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - F1
     - high
     - The conversion bench simulated the whole macro from power-up (637.5 ns,
       34 to 57 CPU minutes a corner), the lock bench carried 136 whole
       latches (12 minutes) and a mismatch sample took 4.6 minutes, so CI took
       83 to 91 minutes.
     - convert runs the lock deck first and then the whole macro from the
       state that it leaves; lock and line_mismatch load the phases with the
       latches' input side (``listra_latch_input``, merged with m); the logic
       reaches done 7 periods after the stop instead of 16 to 17. The whole
       macro runs with trtol at 7 again, which is safe once d_cosim's output
       delay (100 ps) exceeds the deck's largest step (50 ps).
     - ``doc/cpu_time.rst`` from the CI run. convert, lock, a mismatch
       sample and the sum are still over the budget (pending, cpu_budget).
   * - F2
     - high
     - The lock bench's phase error (+19.1 ps at tt) disagreed with the one
       in convert (-2.8 ps), because the lock left the stagger chains' gate
       load off vctrl and the supply resistance out.
     - The lock deck carries the catches, both stagger chains, the banks'
       input side and the supply through 0.5 ohm.
     - ``locked_phase_agreement``: convert's two locked phase errors, each a
       mean over eight periods, within 5 ps at every corner. With the latches'
       decision and output stages starting idle after the handover, the
       difference is -0.12 to +0.63 ps at the five corners with the reworked
       pump, under the loops' step control (CI of 58b2233, schematic).
   * - F3
     - high
     - Slot INL over 16 mismatch samples reached 70.2 ps against 40 ps; the
       slots scatter by about 20 ps rms against the 5 ps budget.
     - A contribution table, then larger devices where they dominate, with
       the pump reworked for the added gate load (not done yet).
     - ``line_mismatch`` prints each sample's phase error and the INL of the
       line's own slots apart from the slot INL; ``slot_inl_mismatch``
       (pending). Under the loops' step control (CI of 58b2233, schematic)
       the slot INL is 14.27 to 43.55 ps, the line's own INL 14.74 to
       39.84 ps and the static phase errors -13.35 to +31.67 ps; of the two
       samples above 40 ps one passes through its phase error and one through
       its line, so the mismatch to fix is in both.
   * - F4
     - high
     - With a supply that rises over 2 us the release timer let the loop go
       while the line was longer than two periods, and the DLL locked at two
       periods.
     - The start state ends only when the line reads short, and a
       harmonic-lock detector (``listra_lock_detect``) puts the loop back into
       it when ph1 to ph7 read high.
     - ``lock_detect`` at every corner. The supply steps, the two-period
       start and the slow ramp are pending.
   * - F5
     - high
     - ready rose after a fixed 16-period wait while the DLL locked in 112 to
       209 ns, so a start after ready could be timed by an unlocked line.
     - The detector gives locked; the logic synchronises it and gates arm and
       ready with it, and a loss during a conversion ends it in overflow.
     - The lock bench prints when locked rises against the lock time and
       whether it drops (``locked_after_lock``, ``locked_held``); the logic
       testbench drops locked before, during and after conversions.
       ``make sequences`` runs the whole macro from power-up and after rst_n
       with starts right after ready; its first run did not finish (pending).
   * - F6
     - high
     - A fired latch loads its phase with 10.3 fF against 3.84 fF idle, so the
       stop banks sample later than the start's did and the mean error moved
       by 62.5 ps across corners.
     - Each bank clocks its latches with a pulse of about 0.9 ns from the
       tap's rise (1.1 ns at ss_cold, 0.8 ns at ff_hot), after which the
       latches are back in precharge and their output latches hold the
       decision.
     - ``latch_load_shift`` in convert (CI of 58b2233, schematic): the
       phases move by 2.3 to 16.7 ps
       from the second pair on, but the precharge kicks them by up to 33.3 ps
       for about 1.5 ns, starting 1.8 ns after the start (pending). The mean
       error of the four pairs is -31.3 to +15.6 ps at the five corners, where
       it was -62.5 to -15.6 ps before the pulse.
   * - F7
     - medium
     - pfd_release counted wrong pairings at ss because it judged up at the
       switch driver, whose weak pull-up did not complete its swing.
     - The release bench judges the pairing at the flip-flop outputs, starts
       each corner's sweep from that corner's shortest line and runs at every
       corner. Drivers that swing rail to rail were built and made the loop
       wander, so the original drivers stay and their swing is not met
       (``doc/notes/pfd_release_corners.md``, four attempts).
     - ``pfd_wrong_pairings`` at every corner: 0 (CI of 58b2233,
       schematic). The driver swing is pending (``pfd_release_corners``).
   * - F8
     - medium
     - The static phase error had 1 ps of margin at tt, and wandered by about
       10 ps at ff_cold.
     - The pump runs at twice the current on a 4.8 pF loop capacitor with a
       four-times reference, and the PFD's reset loop lost its starving
       devices. The wander at ff_cold comes from the bench: with ngspice's
       step capped at 50 ps the PFD's 75 ps pulses fall on two or three time
       points, and the charge per pulse jumps with where they fall
       (``doc/notes/ff_cold_wander.md``). The loops' step control of C1
       settles it.
     - ``phase_error`` at every corner: +2.92 to +6.68 ps under the step
       control (CI of 58b2233, schematic), so at least 13 ps of margin;
       ``locked_after_lock`` is met at ff_cold (18.1 periods).
   * - F9
     - medium
     - The stagger chain had no row.
     - Its steps are taken in convert from both chains' taps at every start
       and stop, with the banks firing on live phases.
     - ``stagger_step``: 7.16 to 16.63 ps against 6.25 ps (CI of 58b2233,
       schematic; pending); the chain is not resized yet.
   * - F10
     - medium
     - The trim legs were single devices in different model bins, and
       monotonicity was checked nowhere.
     - The legs are 1, 2, 4 and 8 units of the up source's own 1/1 device,
       each with as many switch units, so every code adds 2.5% of dn.
     - ``trim_monotonic`` at tt from ``cp_ratio``: the smallest rise of up/dn
       from one code to the next is 2.45% (at least 1%; CI of 58b2233,
       schematic).
   * - F11
     - medium
     - Odd input sequences were run by no bench.
     - (design as specified)
     - The logic testbench counts wrong outcomes for a lone stop, two
       starts, a start right after ready, a reset during a conversion, no
       stop and a loss of locked. The edge bench counts wrong outcomes for
       two starts before a stop, a lone stop and a start right after ready
       at every corner (``edge_odd_sequences``). The whole-macro run is
       pending.
   * - F12
     - low
     - convert ran the logic's power twice, the delay cell gave no reasons for
       its sizes, characterisation decks ran in no configuration.
     - The logic's power runs once. The rest is not done yet.
     - pending

Review of the revision
----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 25

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - V1
     - high
     - A detector that counts transitions among ph0, ph4, ph8 and ph12 misses
       a three-period lock and releases the line at 2.25 periods.
     - The detector tests where the transition lies: ph1 to ph7 low and ph9
       to ph15 high.
     - ``lock_detect`` runs the fundamental, two and three periods and a
       short line at every corner.
   * - V2
     - high
     - Isolating a decided latch drops its load below the clock-low value.
     - The latch is not isolated. It returns to precharge at the end of the
       bank's clock pulse, so its load returns to the clock-low value.
     - ``latch_load_shift`` (pending, see F6).
   * - V3
     - medium
     - Within one edge the latch decides after the next bank has sampled.
     - The pulse acts only after the decision, as the finding expected, so
       within an edge each bank samples with the earlier banks fired. The
       stagger steps are measured with that loading present.
     - ``stagger_step`` in convert (pending, see F9).
   * - V4
     - high
     - A loss of lock after arming did not stop an open conversion.
     - locked gates arm and ready, and a loss during a conversion gives
       overflow.
     - The logic testbench.
   * - V5
     - high
     - A 2 us ramp at five corners costs about 280 CPU minutes, and a
       two-period start with the timer discharged is rescued by the start-up.
     - Supply steps in CI, the full ramp as a make target, the two-period
       start with the timer charged.
     - pending

Review of the corners work
--------------------------

The tree after the corners work was read again as netlists, benches and notes,
and some benches were rerun outside CI with other stimuli (a 2 us supply ramp
at every corner, a 5% supply step while locked, longer release sweeps, other
intervals, another mismatch seed). Figures in the failing cases are from those
runs.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 25

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - C1
     - high
     - With ngspice's step capped at 50 ps a 75 to 100 ps PFD pulse falls on
       two or three time points. The pump's charge a period then scatters by
       the charge of some 30 ps of phase error, and the loop can settle
       anywhere in a band about 35 ps wide. The lock bench's phase error moved
       by 4 to 7 ps under a 10 ps cap.
     - Every loop run takes a 25 ps cap with PWL corners around each
       reference edge: every 20 ps over the reference buffer's squaring stages
       and every 10 ps from 100 ps before to 450 ps after the buffered ph0
       edge (doc/notes/step_control.md). Until 9a8f962 the cap was 50 ps and
       the PFD window ran from -200 to 500 ps; under that cap the slot DNL at
       ff_cold moved by 2.09 ps when the fine step halved.
     - ``pump_step_convergence`` at ff_cold and ff_hot (``pump_charge``);
       ``make convergence`` and doc/convergence.rst at tt and ff_cold, where
       every figure moves by at most 0.11 ps when the fine step halves (commit
       9a8f962, schematic); ``make ramp`` at tt (doc/notes/slow_ramp.md).
   * - C2
     - high
     - locked is the detector's phase pattern, which passes lines from about
       0.84 to 1.07 periods. On a 2 us ramp it rose while the phase error
       was hundreds of picoseconds, and stayed high through a 5% supply step.
     - Not done yet: locked must also need the phase error within a quarter
       slot for a count of periods.
     - pending (``locked_quarter_slot``)
   * - C3
     - medium
     - The locked port is the lock latch's own storage node, which a routed
       load or a coupled dip can upset.
     - Not done yet: a buffer drives the port and the logic has its own copy.
     - pending (``locked_quarter_slot``)
   * - C4
     - high
     - The trim moves the static phase error by overlap x (1/ratio - 1),
       about +24 to -15 ps, while the mismatch run's phase errors spread from
       -18.2 to +51.3 ps; the span is -20% to +17%, not 15% either way.
     - Not done yet: a contribution table, resizing what dominates, and the
       span as specified.
     - pending (``trim_reach``, ``slot_inl_mismatch``)
   * - C5
     - medium
     - Tap 0 of each stagger chain also drives the logic, and no tap net has a
       wire estimate, so bank 0 samples late.
     - Not done yet: equal buffers on all four taps.
     - pending (``stagger_taps``, ``stagger_step``)
   * - C6
     - low
     - The start state releases lines up to 1.143 periods, but the release
       sweep stops at 4.06 ns and its judge counts a late fb as wrong.
     - Not done yet: the sweep to 4.57 ns with a judge that pairs a late fb
       with the ref edge before it.
     - pending (``release_sweep``)
   * - C7
     - medium
     - The lock deck ran twice at every corner, once in the lock bench and
       once as convert's first run.
     - The lock now reads the DLL's rows from convert's first run, which lasts
       449 ns, long enough for a 400 ns lock with its settled periods. The
       lock bench has left the configuration; ``make lock`` keeps the lock run
       alone for design work.
     - doc/cpu_time.rst from CI.
   * - C8
     - low
     - The dummy PFD taps on ph1 to ph15 are 2.94 um PMOS, against the
       reworked PFD's 3.36 um on ph0 and ph16.
     - Not done yet.
     - pending (``dummy_taps``)
   * - C9
     - high
     - On the extracted line the static phase error is +16.3 ps at tt and
       +22.5 ps at ss_cold, about 12 to 15 ps of systematic offset from the
       layout.
     - Not done yet: equal wire and load on ph0 and ph16 as the PFD sees
       them, and a comparison that favours neither polarity.
     - pending (``extracted_line``)
   * - C10
     - high
     - With the extracted line the loop locks at a higher vctrl, and the
       schematic stagger chains no longer track the slot (24.2 and 30.1 ps of
       step error at tt and ss_cold).
     - Not done yet: stagger pairs carrying the drawn line's load per node.
     - pending (``stagger_taps``, ``extracted_line``)

Review of the second revision
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 25

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - D1
     - high
     - A global step cap fine enough to converge costs more than running the
       lock deck once saves, and a 10 ps cap still scatters by about 5 ps of
       phase on an open-loop PFD deck.
     - A fine step only in windows around each reference edge, held by PWL
       corners. On the pump bench the windows stay within 0.3 and 0.5 ps of
       a 2 ps step at ff_cold and ff_hot, where a 10 ps cap missed by 1.4 ps.
     - ``pump_step_convergence``; ``make convergence``. The windows' corners
       make a locked period cost about 457 time points, and CI is over the
       plan's CPU budget and wall time (doc/cpu_time.rst; pending,
       ``cpu_budget``).
   * - D2
     - high
     - The trim's reach is asymmetric and smaller than planned, and the mid
       code's own offset eats into one side.
     - Not done yet.
     - pending (``trim_reach``)
   * - D3
     - low
     - Devices of n equal units drawn as one instance get one unit's
       mismatch draw.
     - Not done yet: mult = n beside m = n.
     - pending (``trim_reach``)
   * - D4
     - medium
     - A width test of each PFD pulse flags every period, since each lasts at
       least the overlap.
     - Not done yet: the exclusive OR of upq and dnq against a quarter-slot
       delay.
     - pending (``locked_quarter_slot``)
   * - D5
     - medium
     - With the DLL's rows in convert, a failed whole-macro run loses the lock
       figures too, and a fault on a DLL row would rerun convert at every
       corner.
     - convert prints the lock figures before the whole macro starts, so a
       later failure keeps them in its log; the planted faults stay on short
       benches (latch, logic, layout).
     - The planted faults in ``signoff/listra.toml``.
   * - D6
     - medium
     - Documents said stagger met at tt and ready meant a timed start; on the
       extracted line stagger and ss_cold's phase error fail, and locked rises
       before the loop settles.
     - README and pending corrected.
     - pending (``stagger_step``, ``extracted_line``, ``start_after_ready``)
