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
| ready | output | both catches armed and empty with the DLL locked, so the next start is timed |
| locked | output | the DLL is locked at the fundamental (from the harmonic-lock detector, on vdda) |

## Results

All figures come from the `.ci/run` of commit 15f4983 on a clean clone, which gave the same figures as that of 90526e6 (`signoff run` on each configuration in signoff/), except where a row names another run. The DLL, the front end and the whole macro are simulated from their schematics; the delay line is also drawn, and its own configuration runs on the extracted layout. No figure comes from the model, which is not built yet.

The whole macro converts the four test pairs at every corner, with every analog block as transistors and the logic in Icarus through d_cosim (convert bench, schematic). The DLL first locks from power-up with the macro's loads, and the whole macro then starts from that state (doc/notes/convert.md):

| Corner | 4.1 ns | 9.7 ns | 15.3 ns | 24.9 ns | Largest error | Less the corner's mean | Phase error while converting | Power |
|---|---|---|---|---|---|---|---|---|
| tt | 66 | 155 | 245 | 398 | 25.0 ps | 25.0 ps | +19.1 ps | 3.28 mW |
| ss_cold | 66 | 155 | 245 | 399 | 37.5 ps | 28.1 ps | +16.9 ps | 2.85 mW |
| ss_hot | 66 | 155 | 244 | 398 | 50.0 ps | 40.6 ps | +9.0 ps | 2.93 mW |
| ff_cold | 65 | 156 | 245 | 399 | 50.0 ps | 53.1 ps | -31.1 ps (unmet) | 3.75 mW |
| ff_hot | 66 | 155 | 244 | 399 | 50.0 ps | 50.0 ps | +18.7 ps | 4.02 mW |

Codes are in 62.5 ps steps (65 is 4.0625 ns). The limits are 250 ps for the largest error, 150 ps after the corner's mean is removed, 20 ps for the phase error, and 4 mW at typical. Power is the vdda supply's, locked and converting at one million intervals a second, plus the logic's from its synthesised netlist on the kit's cell netlists (2.96 mW and 0.315 mW at tt). The phase error while converting is also the largest after all eight banks have fired, the fired_phase_error row. At ff_cold the loop cycles, which comes from the benches' 50 ps cap on ngspice's step (doc/notes/ff_cold_wander.md).

The same runs time the stagger chains and the phases while a conversion is open. Both rows are unmet:

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Largest stagger step less a quarter slot, eight edges on live phases | 6.25 ps | 14.1 ps | 13.5 ps | 7.0 ps | 15.8 ps | 10.3 ps |
| Largest move of a phase against the reference while the start's banks have fired | 3 ps | 25.8 ps | 34.1 ps | 40.8 ps | 29.4 ps | 27.4 ps |

The second is set by a transient about 2 ns after each start, when the fired latches return to precharge (doc/notes/listra_latch.md). From the second pair on, the phases move by 3.3 to 17.8 ps.

The locked phase error of the lock run and of the whole macro, each a mean over eight periods (convert bench, schematic), must agree within 5 ps:

| | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| lock run | -2.0 ps | +2.7 ps | -1.0 ps | +0.9 ps | +8.8 ps |
| whole macro | +2.6 ps | +5.9 ps | -0.5 ps | +0.4 ps | +6.1 ps |
| difference | +4.6 ps | +3.2 ps | +0.5 ps | -0.6 ps | -2.6 ps |

The DLL from power-up, with the macro's loads: catches, stagger chains, the banks' input side and the supply through 0.5 ohm (lock bench, schematic):

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Start-up | 50 ns | 6.62 ns | 14.18 ns | 9.00 ns | 4.71 ns | 7.79 ns |
| Lock time | 400 ns | 148.6 ns | 212.6 ns | 244.6 ns | 208.5 ns | 124.5 ns |
| Locked periods | 0.9 to 1.1 | 1.000 | 1.001 | 1.000 | 0.999 | 1.002 |
| Static phase error | +-20 ps | -2.0 ps | +2.7 ps | -1.2 ps | +0.9 ps | +8.8 ps |
| Slot DNL | 30 ps | 3.1 ps | 4.1 ps | 2.8 ps | 5.8 ps | 8.0 ps |
| Slot INL | 30 ps | 5.2 ps | 2.6 ps | 4.2 ps | 10.2 ps | 8.0 ps |
| up/dn overlap at the PFD's flip-flops | 150 ps | 101.7 ps | 126.4 ps | 129.5 ps | 77.6 ps | 79.5 ps |
| locked after the lock time | 0 to 50 periods | 16.1 | 13.2 | 5.2 | -7.9 (unmet) | 18.1 |
| locked falling once risen | 0 | 0 | 0 | 0 | 0 | 0 |

Slot INL's stretch goal of 15 ps is met at every corner. At ff_cold locked rises 7.9 periods before the phase error settles into the post script's 10 ps band, for the same cycle as above. The benches cap ngspice's step at 50 ps. With a 10 ps cap the lock bench meets every row at all five corners, locks at ff_cold in 104.5 ns with locked 18.1 periods later, and gives a static phase error of +4.3, +7.1, +5.4, +2.9 and +3.4 ps at tt, ss_cold, ss_hot, ff_cold and ff_hot, at 2.3 times the CPU time (doc/notes/ff_cold_wander.md, outside CI).

| Row | Limit | Figure | Corner | Run |
|---|---|---|---|---|
| Slot INL over 16 mismatch samples | 40 ps | 14.8 to 57.0 ps, two samples above 40 ps (unmet); the line's own INL is 15.9 to 35.6 ps, and each sample's static phase error -18.2 to +51.3 ps | tt | line_mismatch |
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

The DLL's rows above still run on the schematic line. On the extracted line, before the pump rework, the DLL locked at tt with a phase error of +16.4 ps, and at ss_cold it had not settled by the end of the lock run (signoff/pending, extracted_line).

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
