# LISTRA logic

The logic turns the two edge catches and their latch banks into a code. It runs on vccd from clk_ref, the 250 MHz copy of the reference, and is written in SystemVerilog for sky130_fd_sc_hd (rtl/listra_logic.sv and the modules below it).

## Ports

| Port | Direction | Width | Description |
|---|---|---|---|
| clk_ref | input | 1 | reference copy, 4 ns period |
| rst_n | input | 1 | asynchronous reset, active low |
| raw | input | 1 | selects the raw fine-code mode |
| locked | input | 1 | the line is between about 0.84 and 1.07 periods (design review C2, from review runs outside CI), from the harmonic-lock detector on vdda, asynchronous; it can rise while the phase error is still hundreds of picoseconds |
| start_tap, stop_tap | input | 1 | bank 0 tap of the start and stop chains |
| start_q, stop_q | input | 64 | latch outputs, bank k latch i on bit 16k + i |
| arm | output | 1 | arms both edge catches, clears them when low |
| code | output | 14 | interval in 62.5 ps steps |
| done | output | 1 | code valid, until the next start is seen |
| overflow | output | 1 | the interval did not fit in the code, or lock was lost during the conversion |
| ready | output | 1 | both catches armed and empty while locked is high; a start is timed to the specification only after the DLL's lock time |

## Conversion

Each bank 0 tap is sampled by one flip-flop on each edge of clk_ref. On the rising side a second flip-flop resolves metastability (sync). On the falling side a rising-edge flip-flop half a period later does the same (fall_sync). We call E the rising edge that first samples a tap, so its sync rises one period after E. The flag early keeps the falling sample taken half a period before E, which tells whether the falling edge before E had already seen the tap.

A 9-bit period timer counts the rising edges on which the start's sync is high and the stop's is not, so it holds E_stop - E_start. The coarse count of the interval is the timer plus a correction for each edge, taken from its bank 0 fine code F_0 and its early flag.

| F_0 | early low | early high |
|---|---|---|
| 0 to 3 | +1 | 0 |
| 4 to 11 | 0 | 0 |
| 12 to 15 | 0 | -1 |

Fine codes 4 to 11 put the tap at least a quarter period (1 ns) from an edge of ph0, so with clk_ref within nearly 1 ns of ph0 the rising sample at E is sure and nothing is corrected. Codes 0 to 3 and 12 to 15 put the tap within 1 ns of a ph0 edge, where E may be the clk_ref edge next to the tap or the one after. The falling edges lie at least a quarter period from such a tap, and early says which of the two E is. Codes 12 to 15 belong to the ph0 period before that edge, hence the period less.

Each bank's circular thermometer code is decoded into its fine code F. A majority vote of every bit with its two neighbours removes an isolated wrong bit first, and F is the lowest 1-to-0 transition that remains. Banks 1 to 3 are unwrapped against bank 0 by the 4-bit signed difference, the step. The code is

    code = 64 coarse + sum over k of (F_stop,k - F_start,k)

For example, with clk_ref and ph0 aligned, a start 40 ps after a reference edge reads F = 0 in all four banks and early high, and a stop 9.7 ns later reads 6, 7, 7 and 7. The timer holds 2, neither edge is corrected, and the code is 128 + 27 = 155 (9.69 ns).

A code below 0 or above 16383 raises overflow instead of done, and so do a start with no stop for 260 periods and a loss of lock (see Control). An overflow leaves code at 16383.

Earlier versions captured a free-running 8-bit counter on each edge of clk_ref for both taps and took the timer only for the ninth bit. The corrections give the same coarse count from the timer alone, without the counter, the 32 capture flip-flops or the 8-bit difference.

## Pipeline and latency

The control sees the stop two periods after E_stop, when the stop's latches have long settled. arm falls on that edge, and on the same edge the snapshot registers take both edges' decoded codes, bank steps and corrections, and the timer. The catches then clear while the pipeline works on the registered copy. The pipeline has at most one small addition between two flip-flops, because a single 8-bit to 10-bit addition already takes most of a 4 ns period at ss_100C_1v60 with the 5% derate. The fine sum of an edge is 4 F_0 plus the three bank steps, formed as two pairs.

The code is 64 H plus the low six bits of the fine difference, where H is the timer plus both corrections plus the fine difference's bits above bit 5 (-2 to 1). H is formed as 16 times the timer's high part plus a low part, which adds the rest to the timer's low four bits. The four possible low parts are formed before the fine difference is known, from the timer's low part with each offset of -2 to 1 and the difference of the two corrections. Each one's bits above bit 3 (-1 to 1) pick the timer's high part less one, as it is or plus one, each kept with whether it lies in 0 to 15, which is the range check. The last step only selects one of the four high bytes by the fine difference, so no stage adds across the timer's width. The difference of the corrections is written out as a table, because small additions map to the kit's adder cells, and a full adder's sum alone took 1.1 ns at ss_100C_1v60.

| Edge | Work |
|---|---|
| E_stop | the stop's tap is first sampled |
| E_stop + 1 | the stop's sync rises |
| E_stop + 2 | the control sees the stop and arm falls, snapshot of both edges with their corrections, and of the timer split at bit 4 |
| E_stop + 3 | pairs of each edge, the difference of the corrections |
| E_stop + 4 | fine sum of each edge, the four possible low parts |
| E_stop + 5 | fine difference, the four possible high bytes |
| E_stop + 6 | code and result flags, both taps have read clear and arm rises |
| E_stop + 7 | done or overflow, and ready |

The catches must drop their taps before the rising edge after arm falls, less the set-up time, or arm and ready wait a period more for each period they are late. With the testbench's front end, whose taps clear 0.3 ns after arm falls, done and ready rise 7 periods after the rising edge that first samples the stop tap in every conversion, and arm falls 2 periods after it (RTL in Icarus, `python3 -m listra.logic`). The version with the captured counter took 16 periods to done and 10 to the fall of arm.

## Clock gating

Five of the kit's integrated clock gates (sky130_fd_sc_hd__dlclkp_1) stop the clock of every register that loads only now and then, and a sixth, always open, clocks the control. The period timer runs while a start is held and during the start-up wait, the two snapshot banks pulse once a conversion, on the fall of arm, and the pipeline with the code runs for the four periods after it. The snapshot registers and the pipeline each have two gates, which keeps each gated clock tree shallow. The stock flow's tree builder would balance every gated tree against the ungated flip-flops by adding delay ahead of the latter, which pushed the clock at the capture flip-flops far behind the taps, so the flow skips that balancing (doc/notes/flow.md). Each gate's clock pin sits ahead of the flip-flops' tree, so its enable comes straight from flip-flops. rtl/listra_clock_gate.sv instantiates the kit's cell when SYNTHESIS is defined (the stock flow and synth/listra_logic.tcl define it) and a latch and an AND gate otherwise, for Icarus and the cosimulation.

Only the first samples of the taps (seen and seen_fall) stay on clk_ref itself, next to the taps, for the capture skew. The control and the synchronisers' second stages run behind the always-open gate, so that their tree matches the gated trees. The flow gives every path from a flip-flop on clk_ref into a gated tree hold buffers of more than a nanosecond at the slow corner, and these sat on the control's own paths when it ran on clk_ref (doc/notes/flow.md, Design failure met).

## Control

locked is synchronised by two flip-flops on the control's clock, and arm and ready are asserted only while the synchronised copy is high. When it falls, both fall on the next rising edge.

After reset the control waits in STARTUP with arm low until the timer has counted three periods, both taps have read clear on two rising edges in a row, and the synchronised locked is high. A tap reads clear when its sync has been low on the last two rising edges. A pulse that only a falling edge saw cannot start a conversion, since only sync reaches the control. With locked high at the release, arm rises on the 4th rising edge after it and ready one period later (RTL in Icarus). The wait covers a tap pulse that starts within two periods of the release, as in the testbench's power-up case. After power-up, locked comes some 100 ns later, well after that pulse.

After every conversion, arm is low until both taps have read clear. arm then rises, and one period later ready is asserted together with done or overflow for the conversion just made. The flags therefore never rise while a catch still holds an old edge, and a start sent right after done or ready is timed. When the start is seen, ready, done and overflow fall. done and code hold until then. A stop with no start does nothing, since the stop catch passes a stop only after a start, and a second start before the stop is ignored by the start catch.

The table gives what a loss of lock does, by where the control is when it sees the synchronised locked fall.

| Where | arm and ready | Result |
|---|---|---|
| start-up, or while the catches clear | stay low until it returns | none, or that of the conversion just made |
| armed, no start seen | fall | the last result stands |
| armed, start seen, stop not read | fall | overflow |
| pipeline running after the stop was read | stay low until it returns | overflow |

The conversion's result is judged on the pipeline's last step, so a loss of lock up to about two periods after the stop was read ends it in overflow. A start that the catch took just before arm fell is seen after the loss and also ends in overflow. The flags rise only once locked is back and the catches are armed and empty.

With raw high, code carries F_0 of the start in bits 3:0 and F_0 of the stop in bits 7:4, with zeros above. done behaves as in normal mode. This is the mode for the production code-density histogram.

## Verification

`python3 -m listra.logic` builds and runs three Icarus testbenches in tests/logic/ and prints failures and unknown_outputs.

- tb_listra_logic runs the logic around listra_frontend_model, a behavioural stand-in for the DLL, catches, stagger chains and banks, and drives locked itself. The stand-in's per-slot delays, stagger delays, latch offsets, duty cycle and skew are variables. Every start and stop position of 16 slot centres, 50 ps either side of a ph0 edge and 50 ps either side of mid period is timed at skews of 0, ±450 and ±900 ps, and again with uneven slots (238 and 262 ps), uneven stagger and duty cycles of 45% and 55%. It also times 4.1 ns pairs 50 ps on either side of a ph0 edge, 1 us, 255 and 256 periods, a start with no stop, starts right after ready, done and overflow, and raw mode.
- The same testbench sends the odd sequences: a stop with no start, two starts before a stop, a reset before the stop and one after it, and a loss of lock with no conversion open, right after a start, between a start and its stop, a period after the stop, and just before a start. It then applies the reset again 16 times, released at 250 ps steps across a period of clk_ref, and each time pulses both taps 3.7 ns after the release for 2.3 ns with arm low, as the stagger chains do while the supply settles, and makes one conversion. In every other one of these runs locked is low until 100 ns after the release.
- It checks every code against the slot counts of the stand-in, and that done and ready rise within 7 periods of the rising edge that first samples the stop tap. It also checks that no flag rises while a catch holds an edge, that code never changes while done is high, that ready falls only for a start, a reset or a loss of lock, that neither arm nor ready rises within 3 periods of a reset's release and arm rises within 4 with locked high, and that arm and ready are low after any edge on which locked was low two edges before.
- tb_thermo_decode checks the decoder on runs of six to ten ones at every position, with and without one wrong bit.
- tb_reset starts with every flip-flop and latch input unknown, applies the reset, makes a conversion, an overflow and a reset during a conversion, and counts the outputs that were ever x or z from the reset on.

With the current RTL all three gave failures = 0 and unknown_outputs = 0 (2871 conversions and 1360 decoder patterns, RTL in Icarus 13). The planted fault tests/faults/coarse_count_correction.patch gives 1065 failures. Each of these changes to the RTL made the testbench fail: no lock check in STARTUP, TIMING or the pipeline, no overflow for a start seen after a loss, and a start-up wait of one or four periods.

## Cosimulation

circuits/listra_logic.spice wraps the compiled logic in a d_cosim instance (simulation="ivlng") between adc_bridge inputs and dac_bridge outputs, every bridge with a 10 ps delay and the d_cosim instance with 100 ps, which is above the decks' largest time step (doc/notes/convert.md). The bridge threshold is vdd/2 and the output level vdd, from the parameter vdd that every deck sets to the vccd level. Each input carries 3 fF of estimated pin and wire load, and each output is driven by an inverter with the output pair of sky130_fd_sc_hd__buf_2 on vccd.

The d_cosim model finds the compiled logic at $ROOT/build/logic/listra_logic_cosim.vvp, which signoff resolves in every deck. It must be built before any deck that includes the subcircuit, with `python3 -m listra.logic cosim`, by the same Icarus as the libvvp that ngspice loads (Icarus 13 in /usr/local). benches/cosim.sp drives one conversion from PWL sources through 50 ohm and prints code_read and cosim_ok. The reset is released at 10 ns and locked rises at 12 ns. The start comes at 98 ns and the stop 9.7 ns later, and the taps fall 0.6 ns after arm falls at 118 ns. With the current RTL it printed code_read = 155 and cosim_ok = 1 (`signoff sim signoff/listra.toml cosim --corner tt`), and a copy of the same deck with measurements added put arm's rise at 22.1 ns, ready at 26.1 ns, arm's fall at 118.1 ns, its rise at 134.1 ns and done with ready at 138.1 ns, 7 periods after the edge at 110 ns that first sampled the stop.

## Synthesis

`yosys -c synth/listra_logic.tcl` maps the logic to sky130_fd_sc_hd at the tt Liberty corner and writes build/logic/listra_logic_synth.v and its statistics. The script reads the kit's Liberty as black boxes and defines SYNTHESIS, so that the clock gates map to the kit's cell. It gave 1306 cells, 230 flip-flops and 6 clock gates, and 12520 um2 of cell area (run inside the power bench). The version with the captured counter gave 1364 cells, 249 flip-flops and 13024 um2.

The power bench (doc/notes/logic_power.md) gave 0.315 mW at tt, 0.289 mW of it idle and 26.7 pJ a conversion, against 0.445 mW for the version with the captured counter (`signoff sim` of a scratch configuration with that one bench, tt). Its stimulus now has arm falling on the 5th rising edge after the start's and ready rising on the 5th after the reset.

## Design failure met

In a whole-macro transistor simulation, with the supply and rst_n ramped together over 10 ns, both stagger chains pulsed start_tap and stop_tap from 8.7 ns to 11.0 ns while their bias started, with the catches empty. The logic armed at once, raised ready at 13.2 ns, and dropped it at 17.2 ns when the synchronised pulse reached the control, which then timed a start that never happened. The first real start was lost.

We fixed it in the RTL. The control starts in STARTUP, which holds arm low for a start-up wait and until both taps have read clear on two edges in a row. The power-up case of tb_listra_logic reproduces the pulse and passes. The wait was 16 periods until the locked input came, which now covers the power-up itself.
