# LISTRA logic

The logic turns the two edge catches and their latch banks into a code. It runs on vccd from clk_ref, the 250 MHz copy of the reference, and is written in SystemVerilog for sky130_fd_sc_hd (rtl/listra_logic.sv and the modules below it).

## Ports

| Port | Direction | Width | Description |
|---|---|---|---|
| clk_ref | input | 1 | reference copy, 4 ns period |
| rst_n | input | 1 | asynchronous reset, active low |
| raw | input | 1 | selects the raw fine-code mode |
| start_tap, stop_tap | input | 1 | bank 0 tap of the start and stop chains |
| start_q, stop_q | input | 64 | latch outputs, bank k latch i on bit 16k + i |
| arm | output | 1 | arms both edge catches, clears them when low |
| code | output | 14 | interval in 62.5 ps steps |
| done | output | 1 | code valid, until the next start is seen |
| overflow | output | 1 | the interval did not fit in the code |
| ready | output | 1 | both catches armed and empty, so the next start is timed |

## Conversion

An 8-bit counter counts rising edges of clk_ref. Each bank 0 tap is sampled by one flip-flop on each edge of clk_ref, and a second flip-flop on the same edge resolves metastability. The falling flag then crosses to the rising edge. Each capture register loads the counter once, on the rising edge after its synchronised flag first shows the tap, so it reads two periods more than the counter held when that edge first saw the tap. The rising capture then holds n + 2, where n is the last rising edge before the tap, and the falling capture holds n + 2 or n + 3. The offset of two is common to both edges and cancels in their difference. Earlier versions let the capture registers follow the counter every period until the tap arrived, which clocked and toggled 32 flip-flops for nothing while idle.

Two periods after the control sees the stop, each bank's circular thermometer code is decoded into its fine code F. A majority vote of every bit with its two neighbours removes an isolated wrong bit first, and F is the lowest 1-to-0 transition that remains. Banks 1 to 3 are unwrapped against bank 0 by the 4-bit signed difference. The coarse count C of an edge is the rising capture for F_0 of 4 to 11, the falling capture for F_0 of 0 to 3 and the falling capture less one for F_0 of 12 to 15, With clk_ref and ph0 aligned, the clock edge that takes the capture used lies at least a quarter period (1 ns) from the tap, so a skew of up to nearly 1 ns between them still gives the right period. The code is

    code = 64 (C_stop - C_start) + sum over k of (F_stop,k - F_start,k)

For example, a start 40 ps after a reference edge reads F = 0 in all four banks, and a stop 9.7 ns later reads 6, 7, 7 and 7, so the code is 128 + 27 = 155 (9.69 ns).

The 8-bit difference of the counts wraps at 256 periods. A 9-bit timer counts periods from the start, and since it is within a few periods of the true difference it supplies the ninth bit. A code below 0 or above 16383 raises overflow instead of done, and so does a start with no stop for 260 periods. An overflow leaves code at 16383.

## Pipeline and latency

The arithmetic runs as a pipeline with at most one addition between two flip-flops, because a single 8-bit to 10-bit addition already takes most of a 4 ns period at ss_100C_1v60 with the 5% derate. The stages load on every clock pulse while the control is busy, and their inputs stand still from the end of WAIT until arm falls, so each stage is right by the time the next one reads it. The fine sum of an edge is 4 F_0 plus the three bank steps, so we take the two edges apart bank by bank rather than summing each edge first. The coarse part avoids a 10-bit addition. The low eight bits of the coarse count are the wrapped difference W itself, and the borrow and sign of W less the timer's low byte say how many times 256 to add. The last addition, 64 W plus the fine difference, is split over two periods. The first adds the fine difference to the low four bits of W, and the second adds the high four bits and the multiple of 256 periods, so that the range check is a test of the top three bits of the result.

| State | Periods | Work |
|---|---|---|
| TIMING | until the stop | timer counts |
| WAIT | 2 | latches settle, then the decoded codes and bank steps load |
| SELECT | 1 | coarse count of each edge, bank differences |
| DIFFERENCE | 1 | wrapped difference, pairs of bank differences |
| ERROR | 1 | wrapped difference less the timer, fine difference |
| INTERVAL | 1 | low four bits of W with the fine difference, and the multiple of 256 |
| CARRY | 1 | high four bits of W and the multiple of 256, giving the interval |
| RESULT | 1 | range check, code, arm falls |
| CLEAR, SETTLE | 4 to 5 | catches clear, arm rises, done and ready |

With taps that clear 0.6 ns after arm falls, done rises 16 periods after the rising edge that first samples the stop tap (RTL in Icarus, the power bench's stimulus), and arm falls 10 periods after it. The version before the pipeline took 11 periods. The pipeline adds three periods, the longer synchronisers of the captures add one to the clearing, and the split of the last addition adds one more.

## Clock gating

Five of the kit's integrated clock gates (sky130_fd_sc_hd__dlclkp_1) stop the clock of every register that loads only now and then. The period timer runs while the start is held, the four capture registers pulse once for each capture, and the pipeline with the code runs while the control is busy. The pipeline has three gates, which keeps each gated clock tree shallow. The stock flow's tree builder would balance every gated tree against the ungated flip-flops by adding delay ahead of the latter, which pushed the clock at the capture flip-flops far behind the taps, so the flow skips that balancing (doc/notes/flow.md). Each gate's clock pin sits ahead of the flip-flops' tree, so its enable comes straight from flip-flops. rtl/listra_clock_gate.sv instantiates the kit's cell when SYNTHESIS is defined (the stock flow and synth/listra_logic.tcl define it) and a latch and an AND gate otherwise, for Icarus and the cosimulation.

## Control

After reset the control waits in STARTUP with arm low for 16 periods of clk_ref, counted by the period counter, and until both captures have read clear on two rising edges in a row. A capture reads clear when every flag of its synchronisers is low, the falling-edge ones included. arm then rises, and ready follows two periods later. With the reset released between two edges, arm rises on the 17th rising edge after the release and ready on the 19th (RTL in Icarus).

After every conversion, arm is low until both taps have been seen low. arm then rises, and one period later ready is asserted together with done or overflow for the conversion just made. The flags therefore never rise while a catch still holds an old edge, and a start sent right after done or ready is timed. When the start is seen, ready, done and overflow fall. done and code hold until then.

With raw high, code carries F_0 of the start in bits 3:0 and F_0 of the stop in bits 7:4, with zeros above. done behaves as in normal mode. This is the mode for the production code-density histogram.

## Verification

`python3 -m listra.logic` builds and runs three Icarus testbenches in tests/logic/ and prints failures and unknown_outputs.

- tb_listra_logic runs the logic around listra_frontend_model, a behavioural stand-in for the DLL, catches, stagger chains and banks. Its per-slot delays, stagger delays, latch offsets, duty cycle and skew are variables. Every start and stop position of 16 slot centres, 50 ps either side of a ph0 edge and 50 ps either side of mid period is timed at skews of 0, ±450 and ±900 ps, and again with uneven slots (238 and 262 ps), uneven stagger and duty cycles of 45% and 55%. It also times 4.1 ns pairs 50 ps on either side of a ph0 edge, 1 us, 255 and 256 periods, a start with no stop, starts right after ready, done and overflow, and raw mode. It then applies the reset again 16 times, released at 250 ps steps across a period of clk_ref, and each time pulses both taps 3.7 ns after the release for 2.3 ns with arm low, as the stagger chains do while the supply settles, and makes one conversion. It checks every code against the slot counts of the stand-in, and checks that no flag rises while a catch holds an edge, that code never changes while done is high, that ready falls only for a start or a reset, and that neither arm nor ready rises within 16 periods of the reset's release.
- tb_thermo_decode checks the decoder on runs of six to ten ones at every position, with and without one wrong bit.
- tb_reset starts with every flip-flop and latch input unknown, applies the reset, makes a conversion, an overflow and a reset during a conversion, and counts the outputs that were ever x or z from the reset on.

With the start-up wait and the split addition, all three gave failures = 0 and unknown_outputs = 0 (2862 conversions and 1360 decoder patterns, RTL in Icarus 13). The RTL before the start-up wait fails the power-up case with 48 failures, all in the new checks. The pulse reaches the control after arm has risen and sends it to TIMING, where it stays without ready until a real start and stop arrive, since the timer's clock only runs while a start is held. Before that change, the Yosys netlist passed tb_listra_logic with no failure and tb_reset with no unknown output in Icarus with the kit's functional cell models at zero delay. With the models' 1 ns unit delay the reset test counts all 18 outputs as unknown, because they stay x for that 1 ns after the reset is applied.

## Cosimulation

circuits/listra_logic.spice wraps the compiled logic in a d_cosim instance (simulation="ivlng") between adc_bridge inputs and dac_bridge outputs, every bridge and the d_cosim instance with a 10 ps delay. The bridge threshold is vdd/2 and the output level vdd, from the parameter vdd that every deck sets to the vccd level. Each input carries 3 fF of estimated pin and wire load, and each output is driven by an inverter with the output pair of sky130_fd_sc_hd__buf_2 on vccd.

The d_cosim model finds the compiled logic at $ROOT/build/logic/listra_logic_cosim.vvp, which signoff resolves in every deck. It must be built before any deck that includes the subcircuit, with `python3 -m listra.logic cosim`, by the same Icarus as the libvvp that ngspice loads (Icarus 13 in /usr/local). benches/cosim.sp drives one conversion from PWL sources through 50 ohm and prints code_read and cosim_ok. The reset is released at 10 ns, so the start-up wait holds arm low until 74 ns, and the start now comes at 98 ns with the stop 9.7 ns later. The taps fall at 155 ns, after arm has fallen at 150 ns, and the transient runs to 200 ns. With the current RTL it printed code_read = 155 and cosim_ok = 1 (`signoff sim build/dev/logic.toml cosim --corner tt`), and a copy of the same deck with measurements added put arm's rise at 74.1 ns, ready at 82.1 ns and done at 178.1 ns.

## Synthesis

`yosys -c synth/listra_logic.tcl` maps the logic to sky130_fd_sc_hd at the tt Liberty corner and writes build/logic/listra_logic_synth.v and its statistics. The script reads the kit's Liberty as black boxes and defines SYNTHESIS, so that the clock gates map to the kit's cell. It gave 1364 cells, 249 flip-flops and 5 clock gates, and 13024 um2 of cell area (run inside the power bench, with the start-up wait and the split addition). About 37 of the flip-flops see every clock edge. The version before the start-up wait gave 1317 cells and 215 flip-flops in 12130 um2. Before the pipeline and the gates it gave 1430 cells and 141 flip-flops, all clocked every period, in 11046 um2.

## Design failure met

In a whole-macro transistor simulation, with the supply and rst_n ramped together over 10 ns, both stagger chains pulsed start_tap and stop_tap from 8.7 ns to 11.0 ns while their bias started, with the catches empty. The logic armed at once, raised ready at 13.2 ns, and dropped it at 17.2 ns when the synchronised pulse reached the control, which then timed a start that never happened. The first real start was lost.

We fixed it in the RTL. The control now starts in STARTUP, which holds arm low for 16 periods and until both captures have read clear on two edges in a row, and clear now also looks at the falling-edge flags through fall_pending, their copy on the rising edge. Before, a pulse that only a falling edge saw could still sit in the synchroniser while clear read high. The power-up case of tb_listra_logic reproduces the pulse and passes.
