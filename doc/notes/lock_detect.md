# Harmonic-lock detector and lock indication

listra_lock_detect watches where the transition lies along the line. On each rising edge of buffered ph0 it takes two samples: whether ph1 to ph7 are all low, and whether ph9 to ph15 are all high. At the fundamental both are true, with a slot of margin on each side (ph7 and ph15 changed 250 ps before the edge, ph1 and ph9 change 250 ps after it). A line shorter than about 1.14 periods still reads ph1 to ph7 low. Any longer line up to eight periods, so the two- and three-period locks among them, reads at least one of them high. The detector gives the bias two signals from the first sample and the logic one signal from both.

| Port | Direction | Description |
|---|---|---|
| bph0p, bph0n ... bph16p, bph16n | input | buffered phases, each with one gate pair of load |
| hold | input | the bias's start state; locked is low while it is high |
| short | output | ph1 to ph7 all read 0 at the last ph0 edge |
| harmonic | output | short was low at the last three ph0 edges |
| locked | output | the full pattern (ph1 to ph7 at 0, ph9 to ph15 at 1) with hold low at the last 26 ph0 edges |
| vdda, vss | supply | timing supply and ground |

## Sampling

The phases are combined before they are sampled. ph1n to ph7n go into a NAND4 and a NAND3 whose outputs meet in a NOR2 (early_low), and ph9p to ph15p into the same structure (late_high). Each of these live signals is low except in a 500 ps window centred on the ph0 edge at the fundamental. Two true single-phase clocked flip-flops sample them, so only two flip-flops see the 250 ps margins.

Every buffer output, both polarities, carries exactly one gate pair (NMOS 0.84/0.15, PMOS 0.42/0.15): an input of the pattern gates, the clock inverter, or a dummy pair with its source and drain on the rails. The charge drawn per rising edge is 1.57 fF on average and spreads by 0.25 fF over the 34 outputs (dev deck build/h2/charge_tt, schematic, tt). The line's own nodes see nothing new.

The sampling clock is buffered ph0p through its own gate pair and a 1.26/0.63 inverter. We take it there because bph0p then carries the same gate as every other phase, and the clock follows buffered ph0 at every corner without a delay of its own. The slow edge of the pattern gates and the clock have similar delays, so the window stays close to centred on the clock.

## Counting

harmonic comes from a three-stage shift register of the early sample. It is clocked by a second clock that rises with ph0's falling edge, half a period after the samples, so it never races the samplers and harmonic changes once a period.

locked counts. A ripple counter of five toggling flip-flops counts ph0 edges while pass (both samples right and hold low) is high. pass low presets every stage to 1, with the stage clocks held low, so nothing fights the preset and no stage sees an edge when pass returns. The first count wraps the counter to 0, and a static latch is set at the count of 25, decoded as count4, count3 and count0 high with count1 low. A ripple always clears count0 first, so the decode never passes through that state on its way. The latch is cleared by pass low, so locked falls within a few gate delays of a bad sample or of hold rising. The counter keeps running once the latch is set, which keeps its dynamic nodes refreshed.

The count is 26 because the pattern is much coarser than lock. It holds once the line is within about 11% of a period, and the loop then takes another 9 periods at tt, 13 at ff_cold and 15 at ss_hot to settle within 10 ps (dev decks below, with a four-period count). A count of 26 puts locked 10 to 16 periods after the lock time at these corners.

## Start state in the bias

listra_bias holds the start state in a set-reset latch. A discharged timer or harmonic sets it, and a charged timer with short high clears it, so the start state ends only in a period in which ph1 to ph7 all read 0. harmonic also discharges the timer through a copy of the rst_n device. After a harmonic lock the loop therefore waits for a full timer charge with vctrl pulled to vdda, and starts from the shortest line as it does after power-up. Released as soon as short returns, it would meet the PFD with a line just under 1.14 periods, later than the 0.5 ns that the PFD's release delay covers.

## Defined start

The flip-flops are dynamic, so the operating point leaves them anywhere. The cell starts early_fail (so short is high), the harmonic register's first stage, pass (which presets the counter) and locked at 0 with .ic lines. At power-up every node starts at 0 anyway, and a deck that starts with the timer charged starts with hold low.

## Results

Block bench benches/lock_detect.sp, schematic. The bench finds each case's vctrl itself: short probes time the first edge through E1 and E2 at 0.9 V and 0.85 V, and a secant on 1/D runs on to three periods.

| Corner | vctrl for 1, 2, 3 periods (V) | Line, periods, in those cases | Line at vctrl = vdda, periods | Clock lag | Window before and after the clock | detect_ok |
|---|---|---|---|---|---|---|
| tt | 0.872, 0.801, 0.777 | 1.008, 2.075, 2.962 | 0.416 | 84 ps | 184, 271 ps | 1 |
| ss_cold | 0.913, 0.842, 0.817 | 1.014, 2.016, 2.977 | 0.542 | 112 ps | 155, 284 ps | 1 |
| ss_hot | 0.881, 0.785, 0.755 | 0.997, 2.026, 2.960 | 0.535 | 105 ps | 201, 308 ps | 1 |
| ff_cold | 0.877, 0.822, 0.802 | 1.018, 2.062, 2.922 | 0.329 | 65 ps | 154, 241 ps | 1 |
| ff_hot | 0.847, 0.775, 0.752 | 1.011, 2.102, 2.935 | 0.354 | 57 ps | 169, 258 ps | 1 |

In every case locked, harmonic and short read as they must: short high and the others low on the short line, locked high only after the 26th reading at the fundamental and low at once when hold rises, harmonic high with short and locked low at two and three periods. The window columns are the time from the later of the two pattern signals opening to the sampling clock, and from the clock to the earlier of them closing. The bench takes 2.3 to 4.1 CPU minutes a corner (2.7 at tt), most of it in the 113 ns that the fundamental case needs for 26 periods.

DLL runs, schematic, with the eight banks' input side (listra_latch_input) on the phase buffers and the held trim code. The power-up runs ramp the supply in 10 ns. The two-period run starts at vctrl = 0.801 V with the timer charged and hold low, so only the detector can get it out. Lock times count from 90% of the supply (from zero for the two-period run), as listra.lock does. These are development decks under build/h2, not benches of the configuration.

| Run | Lock time | Static phase error | Slot DNL, INL | locked rises |
|---|---|---|---|---|
| tt, power-up, without the detector (dll_base_tt) | 136.6 ns | +19.12 ps | 17.2, 17.2 ps | |
| tt, power-up (dll_fin_tt) | 144.6 ns | +17.13 ps | 15.0, 15.0 ps | 64.7 ns (16.2 periods) after lock, once |
| tt, from two periods (dll_h2_tt) | 161.6 ns | +17.16 ps | 15.0, 15.0 ps | 64.7 ns (16.2 periods) after lock, once |
| ss_hot, power-up (dll_fin_ss_hot) | 208.6 ns | +4.91 ps | 5.1, 5.1 ps | 40.9 ns (10.2 periods) after lock, once |
| ff_cold, power-up (dll_fin_ff_cold) | 124.5 ns | +0.11 ps | 3.8, 7.3 ps | 52.5 ns (13.1 periods) after lock, once |

The added load moves the static phase error at tt by 2.0 ps.

The detector has 239 MOSFETs and the bias 15 more than before. Two 120 ns power-up runs at tt, side by side on one machine (build/h2/cpu_base_tt and cpu_fin_tt), took 243.4 and 299.5 CPU seconds: 173.0 and 204.8 s of analysis at the same number of timepoints, and 76.2 and 101.0 s of netlist expansion. The first cut, with a four-period shift register (205 MOSFETs), added 16.2% to 300 ns runs (dll_base_tt and dll_new_tt). In the two-period run harmonic rises at 16.3 ns, after the third reading, and hold with it. The timer is cleared, short returns at 21.7 ns once vctrl has pulled the line short, and hold falls when the timer has charged again at 33.1 ns. The loop then locks at the fundamental as it does from power-up, and harmonic stays low throughout the power-up runs.

## Problems met and fixed

**Sampling clock late.** The first clock buffer drove all seven flip-flops and lagged bph0p by 127 ps at tt. The slow edge of the minimum pattern gates lagged by about as much, so the window was centred but the clock was outside 100 ps. The counting flip-flops moved to their own clock, and every gate pair got a 0.84 um NMOS, which speeds up both the stacks and the clock inverter. The lag is now 57 to 112 ps over the corners.

**locked before lock.** With a count of four, locked rose 5.3 periods before the lock time at tt, 9.4 at ff_cold and 11.3 at ss_hot. The pattern cannot see a phase error finer than a slot, so the count became 26.

**Line stall near three periods at ss_hot.** At 0.742 V the line's rise and fall delays differ enough that the first pulse dies after six elements, so no edge reaches ph16 whole. The detector still reads the case right. The bench therefore gives the harmonic cases' delay as 16 times that of E1 and E2 on the first edge, and its probes measure the same thing.

## Open points

- listra_bias has two new ports (harmonic, short). benches/cp_buffer.sp and benches/cp_ratio.sp instantiate it with the old ports and need harmonic tied to vss and short to vdda.
- The flip-flops are dynamic. If ref_clk stops, short, harmonic and the count drift within microseconds; locked is held by a static latch but is then stale.
- The detector adds about 18% to a DLL transient's analysis and 23% to its CPU time with the netlist expansion, over the 15% aimed for. Capacitors in place of the 19 dummy gate pairs would remove 38 of the 254 devices, and a two-reading harmonic register another 13.
- The cell's .ic lines set early_fail, harm1, pass and locked to 0 at every operating point, so a deck that restores a saved state (the convert bench's second run) starts with locked low, and locked rises 26 periods later.
- The block bench loads each buffered phase with one listra_latch_input instance of eight, as the lock bench does.
