# LISTRA

LISTRA is a time-to-digital converter hard macro on SKY130 at 1.8 V, for the timestamp unit of switch and optical-PHY chips. It measures the interval from a start edge to a stop edge, up to about 1 us, against a 250 MHz reference and reports it in 62.5 ps steps. The target is 35 ps rms single-shot precision, linearity with no per-part lookup table, and a pump trim that a production tester sets in one pass.

The converter is a Nutt-method interpolator. A free-running counter of reference periods gives the coarse time, and a delay-locked line of sixteen current-starved elements, locked to one 4 ns period, gives sixteen 250 ps slots within the period. Each edge is caught and sent through a stagger chain to four banks of sixteen StrongARM latches, each bank a quarter slot after the one before, and the four start and four stop positions are summed. The sum counts 62.5 ps steps and averages the quantisation of the four banks. This is the systematic internal averaging of Enhancing Nutt-Based Time-to-Digital Converter (section III), cut down to four channel pairs.

```
ref_clk ─► ref buffer ─► ph0 ─► E0 ─► E1 ─► ... ─► E15 ─► ph16 ─► dummy E16
                │          every phase, both polarities ─► its own phase buffer ─► eight banks
                │      PFD (buffered ph0 against buffered ph16, starved reset delay)
                │          │ up, dn
                │      charge pump (replica current, trim[3:0]) ─► vctrl on a 2 pF MIM capacitor
                │      replica bias with its own start-up ─► vbp
                └─► clk_ref to the logic
start ─► start catch ─► stagger chain ─► taps 0..3 ─► start banks 0..3
stop  ─► stop catch (enabled by the start catch) ─► stagger chain ─► stop banks 0..3
128 latch outputs, clk_ref, bank 0 taps ─► logic: counter, dual-edge capture, decode, sum ─► code, done
```

The interval is code x 62.5 ps, with

    code = sum over k = 0..3 of [ 16 (C_stop - C_start) + (F_stop,k - F_start,k) ]

where F_k is bank k's slot (unwrapped against bank 0) and C the counter value at bank 0's instant, taken from the rising or falling capture of clk_ref by bank 0's fine code. The logic is described in doc/notes/logic.md.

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
| overflow | output | no stop within 255 periods, or the code does not fit |
| ready | output | both catches armed and empty, so the next start is timed |

## Results

All figures are from schematic simulations (no layout is drawn yet) and come from `signoff sim signoff/listra.toml BENCH --corner CORNER` runs of this tree, except where a row names another run. No figure comes from the model, which is not built yet.

The whole macro converts the four test pairs at every corner, with every analog block as transistors and the logic in Icarus through d_cosim (convert bench, schematic):

| Corner | 4.1 ns | 9.7 ns | 15.3 ns | 24.9 ns | Largest error | Less the corner's mean | Power |
|---|---|---|---|---|---|---|---|
| tt | 65 | 155 | 245 | 398 | 37.5 ps | 28.1 ps | 3.13 mW |
| ss_cold | 65 | 154 | 244 | 397 | 87.5 ps | 25.0 ps | 2.93 mW |
| ss_hot | 65 | 154 | 244 | 398 | 75.0 ps | 28.1 ps | 2.99 mW |
| ff_cold | 65 | 154 | 245 | 399 | 75.0 ps | 59.4 ps | 3.59 mW |
| ff_hot | 66 | 155 | 244 | 398 | 50.0 ps | 40.6 ps | 3.82 mW |

Codes are in 62.5 ps steps (65 is 4.0625 ns). The limits are 250 ps for the largest error, 150 ps after the corner's mean is removed, and 4 mW at typical. Power is the vdda supply's, locked and converting at one million intervals a second, plus the logic's from its synthesised netlist on the kit's cell netlists (0.445 mW at tt). At ss_cold and ss_hot the loop has not locked yet when the first pair starts at 181 ns, which is why those corners read the 4.1 ns pair short.

| Row | Limit | Figure | Corner | Run |
|---|---|---|---|---|
| Start-up | 50 ns | 3.13 ns | tt | lock bench |
| Lock time | 400 ns | 156.6 ns at tt; not settled within the 241 ns run at ss_cold and ss_hot | all | lock bench |
| Static phase error | ±20 ps | +24.5 ps (unmet) | tt | lock bench |
| Phase error after all banks fire | ±20 ps | +27.5 ps (unmet) | tt | lock bench |
| Phase error while converting | ±20 ps | +31.0 ps (unmet) | tt | convert bench |
| Slot DNL, slot INL | 30 ps | 22.8 ps, 22.8 ps | tt | lock bench |
| Slot INL over 16 mismatch samples | 40 ps | up to 72.6 ps in the 12 of 16 samples that finished (unmet) | tt | line_mismatch, samples of a `signoff run` that was stopped |
| up/dn overlap | 150 ps | 99.2 ps | tt | lock bench |
| Pump buffer phase margin | 60 deg | 94.8 deg (ss_cold) to 132.5 deg (ff_cold) | all | cp_buffer |
| PFD wrong pairings over the release sweep | 0 | 0 of 221 pairs | tt | pfd_release |
| Latch decisions, 2 mV to 900 mV | all right | all right | all | latch |
| Edge catches | all right | all right | all | edge |
| Logic testbench failures, unknown outputs after reset | 0 | 0 (2862 conversions), 0 | RTL | `python3 -m listra.logic` |
| Setup and hold slack, routed logic | 0 ns | 0.375 ns, 0.007 ns | slow, fast | flow bench (routed layout) |
| Route and antenna violations | 0 | 0, 0 | routed | flow bench |
| Clock less tap arrival at the capture flip-flops | 0.8 ns | 0.15 ns | slow | flow bench |
| Rms precision, model agreement | 35 ps, 70 ps | not measured, the model is not built | | |

The rows of the specification that are not met yet, and the parts not built yet, are listed with their best figure and reason in signoff/pending, which CI prints.

## Using it

The project needs the `signoff` command (the project's sign-off tool), ngspice 45 with its d_cosim library, Icarus Verilog 13, Yosys with read_slang, OpenROAD-flow-scripts (FLOW_HOME) and the SKY130 PDK (PDK_ROOT, sky130A), as installed on the design machines. The last line of `signoff run` is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

    make typical    # lock the DLL from power-up, then convert the four test pairs at tt
    make test       # the project's tests, then signoff run on each configuration in signoff/

`make corners` runs the lock and the conversion at every corner and the line's mismatch run. `make layout`, `make trim`, `make model` and `make datasheet` are not built yet and say so.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a file; listra.spice is the top level |
| rtl/ | the logic in SystemVerilog, and its d_cosim wrapper |
| benches/ | ngspice decks, and the held trim code |
| listra/ | measurement code run by the benches (Python) |
| tests/ | pytest tests of the measurement code, the logic's Icarus testbenches, test inputs in tests/cases/ |
| synth/, flow/ | Yosys script and the stock OpenROAD flow set-up for the logic |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | the design review table, CPU times, and notes on each design failure in doc/notes/ |
