# LISTRA

LISTRA is a time-to-digital converter hard macro on SKY130 at 1.8 V, for the timestamp unit of switch and optical-PHY chips. It measures the interval from a start edge to a stop edge, up to about 1 us, against a 250 MHz reference and reports it in 62.5 ps steps. The target is 35 ps rms single-shot precision, linearity with no per-part lookup table, and a pump trim that a production tester sets in one pass.

The converter is a Nutt-method interpolator. A counter of reference periods between the two edges gives the coarse time, and a delay-locked line of sixteen current-starved elements, locked to one 4 ns period, gives sixteen 250 ps slots within the period. Each edge is caught and sent through a stagger chain to four banks of sixteen StrongARM latches, each bank a quarter slot after the one before, and the four start and four stop positions are summed. The sum counts 62.5 ps steps and averages the quantisation of the four banks. This is the systematic internal averaging of Enhancing Nutt-Based Time-to-Digital Converter (section III), cut down to four channel pairs.

```
ref_clk ─► ref buffer ─► ph0 ─► E0 ─► E1 ─► ... ─► E15 ─► ph16 ─► dummy E16
                │          every phase, both polarities ─► its own phase buffer ─► eight banks
                │      PFD (buffered ph0 against buffered ph16, plain-gate reset loop)
                │          │ up, dn
                │      charge pump (replica current, trim[3:0]) ─► vctrl on a 4.8 pF MIM capacitor
                │      replica bias with its own start-up ─► vbp
                │      harmonic-lock detector (buffered ph1..ph15 at each ph0 edge) ─► hold, locked
                └─► clk_ref to the logic
start ─► start catch ─► stagger chain ─► taps 0..3 ─► start banks 0..3, each latch clocked by a 0.9 ns pulse
stop  ─► stop catch (enabled by the start catch) ─► stagger chain ─► stop banks 0..3
128 latch outputs, clk_ref, bank 0 taps, locked ─► logic: period timer, dual-edge capture, decode, sum ─► code, done
```

The interval is code x 62.5 ps, with

    code = sum over k = 0..3 of [ 16 (C_stop - C_start) + (F_stop,k - F_start,k) ]

where F_k is bank k's slot (unwrapped against bank 0) and C_stop - C_start the number of ph0 periods between the two bank 0 instants: a period timer between the clk_ref edges that first sample each tap, corrected by one period where bank 0's fine code and the falling-edge sample show that the tap fell next to a clk_ref edge. The logic is described in doc/notes/logic.md.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdda | supply | 1.8 V for the timing path: line, buffers, bias, PFD, pump, catches, stagger chains and latches |
| vccd | supply | 1.8 V for the logic |
| vss | ground | common ground |
| ref_clk | input | 250 MHz reference |
| start, stop | input | rising edges to be timed |
| rst_n | input | asynchronous reset, active low; restarts the DLL from its shortest delay |
| raw | input | selects the raw fine-code mode for the production histogram |
| trim[3:0] | input | up-current trim of the pump (held code in benches/trim_held.spice) |
| code[13:0] | output | interval in 62.5 ps steps; in raw mode the bank 0 fine codes of start (3:0) and stop (7:4) |
| done | output | code valid, until the next start |
| overflow | output | no stop within 255 periods, the code does not fit, or lock was lost during the conversion |
| ready | output | both catches armed and empty while locked is high. A start is timed to the specification only after the lock time, up to 400 ns (the lock time row's limit) from power-up or from the release of rst_n |
| locked | output | the line is between about 0.84 and 1.07 periods (harmonic-lock detector, on vdda; the span is design review C2's, from review runs outside CI). It can rise while the phase error is still hundreds of picoseconds |

## Results

All figures come from the `.ci/run` of commit 31ac61d on a clean clone (`signoff run` on each configuration in signoff/), whose circuits and benches are this tree's, except where a row names another run. The DLL, the front end and the whole macro are simulated from their schematics; the delay line is also drawn, and its own configuration runs on the extracted layout. No figure comes from the model, which is not built yet.

Every run that closes the loop (convert's two runs, line_mismatch, make sequences) caps ngspice's step at 25 ps and holds it finer around each reference edge, where the reference buffer switches and the PFD and pump act (doc/notes/step_control.md). On the pump charge bench (PFD and pump, phase errors of -20 to +20 ps, schematic) that control's charge a period lies within 0.31 ps of phase at ff_cold and 0.61 ps at ff_hot of a 2 ps step's, against the row's 1 ps. make convergence (doc/convergence.rst, commit 9a8f962, schematic) runs convert at tt and ff_cold under the control and with its fine step halved: every DLL and whole-macro figure moves by at most 0.11 ps, against limits of 1 ps, 2 ps for DNL and INL, and a period for lock times. At ss_cold, ss_hot and ff_hot the halved step has not been run, so their loop figures are not shown converged.

The whole macro converts the four test pairs at every corner, with every analog block as transistors and the logic in Icarus through d_cosim (convert bench, schematic). Its first run locks the DLL from power-up with the macro's loads; the whole macro then starts from that state (doc/notes/convert.md):

| Corner | 4.1 ns | 9.7 ns | 15.3 ns | 24.9 ns | Largest error | Less the corner's mean | Phase error while converting | Power |
|---|---|---|---|---|---|---|---|---|
| tt | 66 | 155 | 245 | 398 | 25.0 ps | 25.0 ps | +7.7 ps | 3.27 mW |
| ss_cold | 66 | 155 | 244 | 398 | 50.0 ps | 40.6 ps | +9.8 ps | 2.84 mW |
| ss_hot | 65 | 155 | 245 | 398 | 37.5 ps | 28.1 ps | +6.8 ps | 2.92 mW |
| ff_cold | 66 | 156 | 245 | 399 | 50.0 ps | 18.8 ps | +9.6 ps | 3.74 mW |
| ff_hot | 66 | 155 | 244 | 398 | 50.0 ps | 40.6 ps | +8.4 ps | 4.00 mW |

Codes are in 62.5 ps steps (65 is 4.0625 ns). The limits are 250 ps for the largest error, 150 ps after the corner's mean is removed, 20 ps for the phase error, and 4 mW at typical. Power is the vdda supply's, locked and converting at one million intervals a second, plus the logic's from its synthesised netlist on the kit's cell netlists (2.95 mW and 0.315 mW at tt). The phase error while converting is also the largest after all eight banks have fired, the fired_phase_error row.

The same runs time the stagger chains and the phases while a conversion is open. On the schematic line the first row is met at tt alone and the second nowhere. On the extracted line the stagger steps fail at every corner, tt included, because the chains were sized at the schematic line's lock point. Design review C10 gives the step error at tt and ss_cold; the other corners come from runs outside CI, with vctrl held at each corner's lock point of the extracted line, whose figures the tree does not record.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Largest stagger step less a quarter slot, eight edges on live phases | 6.25 ps | 6.23 ps | 7.34 ps | 6.91 ps | 12.80 ps | 6.50 ps |
| Largest move of a phase against the reference while the start's banks have fired | 3 ps | 26.00 ps | 30.91 ps | 34.47 ps | 17.90 ps | 22.76 ps |

The second is set by a transient about 2 ns after each start, when the fired latches return to precharge (doc/notes/listra_latch.md); the figures are the first pair's.

The locked phase error at the end of the first run and of the whole macro before its first start, each a mean over eight periods (convert bench, schematic), must agree within 5 ps:

| | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| first run | +4.39 ps | +6.85 ps | +5.08 ps | +2.95 ps | +3.02 ps |
| whole macro | +4.40 ps | +6.97 ps | +5.43 ps | +2.99 ps | +3.26 ps |
| difference | +0.02 ps | +0.12 ps | +0.35 ps | +0.03 ps | +0.24 ps |

The DLL from power-up, with the macro's loads: catches, stagger chains, the banks' input side and the supply through 0.5 ohm (convert bench, first run of 449 ns, schematic):

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Start-up | 50 ns | 6.62 ns | 14.23 ns | 9.00 ns | 4.71 ns | 7.79 ns |
| Lock time | 400 ns | 152.6 ns | 208.6 ns | 248.6 ns | 104.5 ns | 124.5 ns |
| Locked periods | 0.9 to 1.1 | 1.001 | 1.002 | 1.001 | 1.001 | 1.001 |
| Static phase error | +-20 ps | +4.38 ps | +6.75 ps | +5.09 ps | +2.97 ps | +3.03 ps |
| Slot DNL | 30 ps | 4.41 ps | 5.94 ps | 4.66 ps | 4.25 ps | 3.44 ps |
| Slot INL | 30 ps | 4.41 ps | 5.94 ps | 4.66 ps | 5.18 ps | 3.63 ps |
| up/dn overlap at the PFD's flip-flops | 150 ps | 99.7 ps | 122.0 ps | 135.3 ps | 73.7 ps | 87.0 ps |
| locked after the lock time | 0 to 50 periods | 15.1 | 13.2 | 4.2 | 18.1 | 18.1 |
| locked falling once risen | 0 | 0 | 0 | 0 | 0 | 0 |

Slot INL's stretch goal of 15 ps is met at every corner. With the supply rising over 2 us instead of 10 ns (make ramp at tt, commit 9a8f962, schematic, doc/notes/slow_ramp.md) the loop settles at +4.39 ps against +4.38 ps, with slot DNL and INL of 4.41 ps, and locked rises at a vdda of 1.61 V.

| Row | Limit | Figure | Corner | Run |
|---|---|---|---|---|
| Slot INL over 16 mismatch samples | 40 ps | 13.86 to 41.54 ps, one sample above 40 ps (unmet); the line's own INL is 16.75 to 37.68 ps, and each sample's static phase error -13.09 to +31.75 ps | tt | line_mismatch |
| Pump charge under the step control against a 2 ps step | 1 ps | 0.31 ps (ff_cold), 0.61 ps (ff_hot) | ff | pump_charge |
| Harmonic-lock detector at one, two and three periods and a short line | right | right | all | lock_detect |
| Pump buffer phase margin | 60 deg | 78.8 deg (ff_hot) to 93.7 deg (ss_cold) | all | cp_buffer |
| Smallest rise of up/dn from one trim code to the next | 1% | 2.45% | tt | cp_ratio |
| PFD wrong pairings over the release sweep | 0 | 0 | all | pfd_release |
| Latch decisions, 2 mV to 900 mV | all right | all right | all | latch |
| Edge catches, and their wrong outcomes over two starts, a lone stop and a start right after ready | all right, 0 | all right, 0 | all | edge |
| A 9.7 ns pair read by the logic inside ngspice | right | code 155 | all | cosim |
| Logic testbench failures, unknown outputs after reset | 0 | 0, 0 | RTL | logic |
| Setup and hold slack, routed logic | 0 ns | 0.435 ns, 0.122 ns | slow, fast | flow (routed layout) |
| Route and antenna violations | 0 | 0, 0 | routed | flow |
| Clock less tap arrival at the capture flip-flops | 0.8 ns | 0.11 ns | slow | flow |
| Rms precision, model agreement | 35 ps, 70 ps | not measured, the model is not built | | |

The drawn delay line (signoff/listra_delay_line.toml, extracted layout, doc/notes/layout.md):

| Check | Limit | Figure |
|---|---|---|
| DRC, KLayout deck and Magic's full rules | 0 | 0 |
| LVS | match | 204 devices and 38 ports match |
| Line delay at vctrl = vdda | 3.2 ns | 2.26 ns at tt, 3.01 ns at ss_cold, 1.88 ns at ff_hot |
| Wiring capacitance | | 515.5 fF, 7.2 fF on each of ph1p to ph16p |

The DLL's rows above still run on the schematic line. On the extracted line the loop settles at every corner, but its static phase error fails the 20 ps row at ss_cold (signoff/pending, extracted_line). This comes from design review C9 and from lock runs outside CI under a 20 ps step cap, not the loops' step control, whose figures the tree does not record.

The CI's CPU and wall time, bench by bench, is in doc/cpu_time.rst: 302.8 CPU minutes in 44.8 minutes on eight cores for the `.ci/run` of commit 6eb5c70, on a machine with a 32 MiB L3 cache. That is within the budget's 400 CPU minutes and 60 minutes but over its aims of 200 and 30, and the CI does not yet hold every row of the specification. The same benches took 486.6 CPU minutes in 84.0 minutes in the CI of 31ac61d on a slower machine, over both (signoff/pending, cpu_budget).

The rows of the specification that are not met yet, and the parts not built yet, are listed with their best figure and reason in signoff/pending, which CI prints. Figures at the crossings of supply, temperature, process and passives outside the five corners are in doc/crossings.rst.

## Using it

The project needs the `signoff` command (the project's sign-off tool), ngspice 45 with its d_cosim library, Icarus Verilog 13, Yosys with read_slang, OpenROAD-flow-scripts (FLOW_HOME) and the SKY130 PDK (PDK_ROOT, sky130A), as installed on the design machines. The last line of `signoff run` is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

    make typical    # lock the DLL from power-up, then convert the four test pairs at tt
    make test       # the project's tests, then signoff run on each configuration in signoff/

`make corners` runs the conversion at every corner and the line's mismatch run. `make lock` runs convert's first run alone, the DLL from power-up (CORNER=tt by default). `make convergence` runs convert at tt and ff_cold at the loops' fine step and at half of it and writes doc/convergence.rst. `make ramp` runs the lock run at tt with the supply rising over 2 us. `make sequences` runs the whole macro at tt through starts right after ready, from power-up and after rst_n, a reset during a conversion, a lone stop and two starts before a stop (doc/notes/sequences.md). `make layout` draws the delay line in Magic and runs signoff/listra_delay_line.toml on it: DRC, LVS, the capacitance extraction and the line's delay at vctrl = vdda (doc/notes/layout.md). `make trim`, `make model` and `make datasheet` are not built yet and say so.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a file; listra.spice is the top level |
| rtl/ | the logic in SystemVerilog, and its d_cosim wrapper |
| benches/ | ngspice decks, and the held trim code |
| listra/ | the benches' runs and measurement code (Python): step.py holds the loops' step control, macro.py the whole-macro runs that convert and sequences share |
| tests/ | pytest tests of the measurement code, the logic's Icarus testbenches, test inputs in tests/cases/ |
| synth/, flow/ | Yosys script and the stock OpenROAD flow set-up for the logic |
| layout/ | the Magic script that draws the delay line |
| signoff/ | the configurations, the locked limits and the pending list |
| doc/ | the design review table, CPU times, and notes on each design failure in doc/notes/ |
