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

RESULTS_TABLE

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
