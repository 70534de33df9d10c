# Sampling latch and bank

Each latch is a StrongARM sense amplifier followed by a set-reset latch. While clk is low the four precharge devices hold both regenerative nodes (outm, outp) and both input-pair drains at vdda, and the set-reset latch keeps the last decision. On the rising edge of clk the tail turns on, the input pair steers the discharge, and the cross-coupled pair regenerates. outm falls when inp is above inn, which sets q. A bank (listra_bank) is sixteen latches on one clock, latch i on phase pair i, and a seventeenth on ph16 whose output is unused. The bank turns the tap's rise into a clock pulse of about 0.9 ns (0.8 ns at ff_hot, 1.1 ns at ss_cold; a development deck of one bank with a 5 ns tap, schematic) with a NAND of the tap and its delayed inverse, and drives the latches from it. Each latch decides within the pulse, its set-reset latch holds the decision, and the latch is back in precharge long before the other edge can come.

The pulse exists because a fired StrongARM loads its phase with 10.3 fF against 3.84 fF in precharge. With the latches clocked by the tap itself, which stays high until the logic disarms the catch, the start's 68 latches held that load on every phase through the whole conversion, and the stop's banks sampled phases that were 26 to 38 ps later than the start's had been (convert, schematic, latch_load_shift_ps 25.9 to 37.6 ps over the five corners, on the tree of commit 143a291). The fired-bank phase error of the whole macro was +23.9 ps at tt for the same reason (same run); with the pulse it is +19.1 ps (CI of 15f4983, schematic). The delay stages are slow only in the direction that the tap's rise takes through them, so the chain is ready again a few hundred ps after the tap falls. A first chain of symmetric inverters needed 1.3 ns to recover at ss_cold (the same development deck with the latch bench's 2 ns clock), and the latch bench's second clock, 1 ns after the first fell, then got a 435 ps pulse in which the 2 mV latches did not decide.

| Port | Direction | Description |
|---|---|---|
| clk | input | bank tap from the stagger chain, rising edge samples |
| inp, inn | input | buffered phase and its complement |
| q | output | 1 when inp was above inn at the last rising edge of clk |
| vdda, vss | supply | timing supply and ground |

The two input devices (4 um by 0.3 um) are separate instances, so each draws its own mismatch. With the 1.5 um by 0.2 um regenerative pair they give an offset sigma near 5.5 mV, about 1.1 ps at the phase slope of 5 V/ns. They are also the load that the phase buffers drive, 3.8 fF with clk low and 10.3 fF with clk high (schematic/tt, latch bench, 100 MHz AC). The tail is 4 um wide so that the latch still decides within 0.6 ns at ss_cold. The set-reset latch has no reset input, so the cell carries an initial condition (q low) and never starts from a metastable operating point.

## Results

Schematic, benches/latch.sp: a bank with sixteen input differences from 2 mV to 900 mV of both signs, each input through 50 ohm, clocked through 50 ohm with 40 ps edges, and the signs reversed before the second clock. A second bank sees a difference that ramps by 1 mV a clock, from -30 mV to 30 mV, and each latch's offset is where its decision turns.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| latch_ok | 1 | 1 | 1 | 1 | 1 |
| latch_clk_q_ps (50 mV) | 506 | 754 | 680 | 376 | 396 |
| latch_clk_q_5mv_ps | 566 | 863 | 760 | 418 | 435 |
| cin_clk_low_ff | 3.84 | 3.83 | 3.85 | 3.92 | 4.04 |
| cin_clk_high_ff | 10.3 | 10.1 | 9.8 | 10.6 | 10.3 |

These are the runs of the pulsed bank (`signoff sim signoff/listra.toml latch`, commit 127e337). The clock-to-q delays now start at the bank's clock pin and so include the pulse generator's NAND and driver, about 200 ps at tt, and the decisions are read just before the next clock. The ramp bank's clock is 460 ps high, shorter than the pulse, so its latches get a pulse cut short by the clock, and the largest offset that it reads without mismatch rose from 0.5 to 2.5 mV at ss_hot. That is the bench's fast clock, not the latch.

latch_ok requires every latch right at both clocks, 2 mV included. In a run without mismatch the sixteen offsets are equal, so latch_offset_sigma_mv only means something with samples (signoff sim ... latch --samples N), where latch_ok is expected to fail for the 2 mV and 5 mV latches. Four mismatch samples at tt (64 latches) gave a sigma of 3.8 mV to 7.2 mV within a bank and a largest offset of 15.5 mV (3 ps at the phase slope).

The clock-to-q delay is long for a StrongARM, because the input pair runs at a common mode of vdda/2 and q passes an inverter and a NOR. It does not matter here, since the logic reads the outputs two periods after the tap.

## Design failures met

In the first cut the NAND set-reset latch hung directly on outm and outp. At tt every latch with a difference of 5 mV or less decided low on both clocks, because the gate-to-drain capacitance of the NAND devices loads outm and outp by an amount that depends on the stored q, so the latch leaned towards its last decision. Two equal inverters now buffer outm and outp, both low during precharge whatever q holds, and a NOR latch follows them. After the change the 2 mV latches decide right in both directions.

With a 1.5 um by 0.3 um input pair and a 1 um by 0.15 um regenerative pair the offset sigma was 10.9 mV (tt, two mismatch seeds, 32 latches). A 3 um by 0.5 um pair with a 2 um by 0.3 um regenerative pair brought it to 4.7 mV, but at ss_cold the 50 mV latch then took 749 ps and the latches at 10 mV and below had not decided 900 ps after the clock. The present sizes (4 um tail, 4 um by 0.3 um input pair, 1.5 um by 0.2 um regenerative pair) give 5.6 mV on the same two seeds and 480 ps at ss_cold.
