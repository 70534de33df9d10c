# Whole-macro conversion bench

The convert bench (`python3 -m listra.convert`, with listra/macro.py beneath it) runs two simulations at each corner. The first is the lock deck, benches/lock.sp: the DLL from a 10 ns supply ramp, every phase loaded by the input side of its eight latches, with the catches and stagger chains on vctrl and vdda and the supply through 0.5 ohm. It ends at 449 ns, where a reference edge begins, which leaves room for a 400 ns lock and the eight settled periods after it, and ngspice's `wrnodev` writes every node voltage. The DLL's rows (start-up, lock time, locked periods, phase error, slot DNL and INL, overlap and the locked timing) are read from this run, and the bench prints them before the whole macro starts. `make lock` runs it alone. Both runs take the loops' step control (doc/notes/step_control.md). The second run is the whole macro, circuits/listra.spice, with every analog block as transistors and the logic in Icarus through d_cosim. It starts from that state (`uic` with one `.ic` a node) and sends the four test pairs (4.1, 9.7, 15.3 and 24.9 ns, starting 0.05, 1.3, 2.45 and 3.6 ns after a reference edge) through 50 ohm with 50 ps edges. Each pair waits for done before the next start. The bench reads each code on the rising edge of done and compares it with the interval between the start and stop crossings at the macro's pins.

## Handing the lock run's state to the whole macro

The lock deck names its nets and instances as circuits/listra.spice does (Xdll, Xstart_catch, Xstart_stagger, start_tap0 and so on), so each node of the lock run is the same node of the macro under its instance, xtop. The lock deck loads each phase with one instance of listra_latch_input with m = 8, and its nodes are given to latch i of all eight banks. The latches' regenerative and output stages, which the lock run does not have, start at their idle values with clk low: outm, outp and the NOR latch's series nodes at the lock run's vdda, setn and rstn at 0 V, and q and qb from the latch's own `.ic`. Each bank's clock-pulse generator starts as it stands with its tap low: the delay chain's nodes alternate from vdda, the NAND is high and the latches' clock is low. Left at 0 V, the driver would see a low NAND and pulse every latch at the start of the run. The logic's output stage on vccd starts at 0 V and settles within the first nanosecond. The reference in the second run begins its first edge at 0, where the first run ended.

The logic in Icarus starts with every flip-flop unknown, so the second run pulses rst_n low for 0.1 ns through 1 kohm. The pulse is too short to discharge the bias's release timer, so the loop stays locked (the phase error of the two runs is compared below).

## Figures

| Figure | Meaning |
|---|---|
| startup_ns, lock_ns, locked_periods, phase_error_ps, slot_dnl_ps, slot_inl_ps | the DLL's rows, from the first run (listra/lock.py) |
| overlap_ps, locked_delay_periods, locked_drops | up/dn overlap at lock, when locked rises against the lock time, and how often it falls, from the first run |
| pairN_code | code read for pair N |
| raw_error_ps | largest error of the four pairs |
| interval_error_ps | largest error less the mean of the four |
| mean_error_ps | mean error of the four |
| lock_phase_error_ps | mean phase error of the lock run's last eight periods |
| locked_phase_error_ps | mean phase error of the whole macro over the eight periods before the first start |
| locked_phase_difference_ps | the second less the first, held within 5 ps by a project row |
| conversion_phase_error_ps | largest phase error from each start to its done |
| fired_phase_error_ps | largest phase error from each stop, when all eight banks have fired, to its done |
| power_vdda_mw, power_logic_mw, power_mw | power locked and converting one million intervals a second |
| stagger_step_error_ps | largest step from one stagger tap to the next less 62.5 ps, over the eight edges |
| latch_load_shift_ps | largest move of a buffered phase's rising edge against the reference while the start's banks hold their decision |

The phase error is the buffered ph16 rising edge less the nearest buffered ph0 rising edge. The stagger steps are taken at the taps' half-supply crossings after each start and stop, so they are the chains' own steps with their banks firing on live phases, not the banks' sampling instants. For the load shift, each buffered phase ph1 to ph15 is timed after the last rising edge of ref_clk, as a mean over the four periods before each start and over the time from 0.5 ns after the start to the stop, while the start's 68 latches hold their decision and the stop's are idle. The difference is how far the start's banks move the instant at which the stop's banks see that phase. A pair shorter than a period holds an edge of only some phases, and only those are taken. Power is the vdda supply's idle current over the eight periods before the first start plus the charge of the four conversions at 1 MHz, and the logic's from its synthesised netlist on the kit's cell netlists (doc/notes/logic_power.md).

## CPU time

The whole macro costs 7.9 CPU seconds a nanosecond at tt with trtol at 1 (schematic, 10 ns of the second run's deck from the locked state, after 38 CPU seconds of set-up). With the logic replaced by a resistor on arm, the same slice takes 7.5 s/ns at trtol 1 and 3.4 s/ns at trtol 7, so the cosimulation itself costs little and trtol most. Even so the second run is kept short: the logic reaches done 7 periods after the stop (doc/notes/logic.md), arms 4 periods after the reset with locked high, and the first pair starts after the eight periods over which the locked phase error is taken. The four pairs then end at 240.5 ns. Most of the cost is the 136 latches, 3100 of the macro's transistors, which ngspice evaluates at every time point: without the banks the same 10 ns take a third of the time.

Simulator options do not give the missing factor. On the first 45 ns of the second run's deck at tt (schematic, CI state of e1b9586, four runs side by side), the deck as committed took 6087 Newton iterations on 1182 time points and 202 s of analysis, about 33 ms an iteration. `.options bypass=1` cut that to 174 s with the same iterations but moved the locked phase error from +7.8 to +3.8 ps. Gear integration took 1451 time points and 247 s and moved it to -11.2 ps. reltol at 2e-3 saved 8% of the iterations and moved it to +2.4 ps. A largest step of 100 ps (with d_cosim's delay at 250 ps) took more time points, not fewer. A shift of 4 ps in a row held to 20 ps is too much for a speed-up of 13%, so none of these is used. The cost is one model evaluation of each of the macro's transistors per iteration, and the time points are set by the phase edges, so only a shorter run or fewer transistors would bring the bench to its 15 CPU minutes.

Any XSPICE instance makes ngspice cut trtol from 7 to 1 for the whole circuit. The deck sets it back (`set xtrtol=7`), which is safe because of how d_cosim runs the logic (see below). The whole bench then took 26 CPU minutes at tt (schematic, `signoff sim signoff/listra.toml convert --corner tt` with seven other runs on the machine), of which about 5 were the lock run.

## Problems met and fixed

**trtol and the cosimulation.** A run with `set xtrtol=7` converted the four pairs right (codes 65, 155, 244 and 398 at tt), but Icarus reported two time reversals, at 172.2 and 256.2 ns. d_cosim runs the logic only on accepted time points, but when the logic changes an output later than the model's delay (then 10 ps) after the step began, it cuts ngspice's step back to that output, and if the cut fails the logic has already run past the new time point. The delay is now 100 ps, above the deck's largest step (tmax 50 ps), so every output is sent at once and no step is ever cut. With trtol back at 7 the four pairs read the same codes at tt, the locked phase error moved by 1.1 ps, and the log holds no warning from d_cosim. The bench fails on d_cosim's warnings as well as on error lines. The 100 ps adds to the logic's outputs, which Icarus changes with no delay of their own, and is far below a flip-flop's clock to output at any corner.

**Operating point of the whole macro.** A deck that starts from an operating point with the supplies up sends ngspice into dynamic gmin stepping, which took about 280 CPU seconds before a 20 ns transient of 270 (schematic/tt). Both runs skip the operating point (`uic`).

**Print step.** A 10 ps print step limits ngspice's own step to 10 ps, and 20 ns of the whole macro took 3 CPU minutes (schematic/tt). With a 50 ps print step the phase edges still set the internal step, and the waveforms are written at the simulator's own time points, which keeps the crossings exact.

**First start lost after power-up.** In the first complete run (schematic/tt, 41 CPU minutes) ready was low at the first start and the first pair read no code. Both stagger chains put a 2.3 ns pulse on their bank 0 taps at 8.7 ns while their replica bias starts with the supply, although neither catch had fired. The logic had already raised ready at 13.2 ns, and the synchronised pulse reached its state machine at 17.2 ns and started a conversion that never had a start. The logic now waits after reset before it arms the catches and raises ready only after both taps have been low through the whole synchroniser (doc/notes/logic.md).

**Runs killed for memory.** Each kit transistor is a subcircuit whose model is built for its own width, so ngspice holds about 0.8 MB a transistor: 3.4 GB for the whole macro. With eight such runs side by side on a 24 GB machine the kernel killed a convert run. `make signoff` now gives signoff one simulation a core, as many as the available memory holds when the five whole-macro runs (3.7 GB each in the CI of 90526e6) run together with the rest at 1.1 GB each.

**Start phases.** The bench's reference crosses half supply 25 ps after each period begins, and the first schedule counted start phases from the period's start. The 4.1 ns pair then started 0.95 ns before a reference edge instead of 50 ps after it. The schedule now counts from the reference's own edges, and a test holds it there.

**The whole macro from power-up.** Until this bench was split, it simulated 637.5 ns of the whole macro from power-up, 34 to 57 CPU minutes a corner, with 136 whole latches in the lock as well. The lock now runs on the latches' input devices, and only the conversions run on the whole macro.

**Locked phase error after the handover.** With the latches' regenerative and output stages starting at 0 V, the whole macro's locked phase error over its first eight periods was 8.7 to 9.2 ps below the lock run's at tt, ff_cold and ff_hot (CI of 05a2028), against the 5 ps of the project's row. Those nodes charged from vdda through its 0.5 ohm while the phase error was taken. They now start at their idle values, and the difference is -1.1 ps at tt (the run above).
