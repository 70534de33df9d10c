# Delay-locked loop

The timing core is a line of sixteen current-starved differential elements locked to one period of the 250 MHz reference, so each element is one 250 ps slot. The reference buffer drives ph0, elements E0 to E15 produce ph1 to ph16, and a dummy element E16 gives ph16 the same load as every other phase. Each phase and polarity has its own phase buffer, and the banks, the PFD and the dummy loads hang on the buffers only, so the line never sees a latch.

The PFD compares buffered ph16p with the next buffered ph0p. Its up and dn outputs steer two always-on current sources either onto vctrl or onto a dump node, which the dump buffer holds at vctrl. The replica bias turns vctrl into vbp, and the line's NMOS starving devices sit on vctrl while the PMOS ones sit on vbp.

## Blocks

| Cell | Ports | Contents |
|---|---|---|
| listra_delay_cell | inp inn outp outn vctrl vbp vdda vss | two starved inverters (starving NMOS 4/0.5, PMOS 8/0.5), keepers 0.42/0.5, 3 fF wire on each output |
| listra_delay_line | ph0p ph0n ... ph16p ph16n vctrl vbp vdda vss | E0 to E15 and the dummy E16 |
| listra_phase_buffer | in out vdda vss | two inverters, 0.84/0.42 then 3/1.5 |
| listra_ref_buffer | ref_clk outp outn clk_ref vdda vss | squaring pair, two cross-coupled stages, clk_ref copy |
| listra_cp | up upb dn dnb trim0 trim1 trim2 trim3 vctrl dump vbp vdda vss | cascoded steering pump and the 2 pF MIM loop capacitor |
| listra_cp_buffer | inp out vbp vdda vss | five-transistor unity-gain buffer, tail from vbp |
| listra_bias | vctrl vbp rst_n hold vdda vss | replica, release timer, vctrl pull-up |
| listra_dll | ref_clk rst_n trim0..trim3 bph0p bph0n ... bph15p bph15n clk_ref vctrl vdda vss | the level above, included by the benches |

The dump buffer takes vbp as its bias port. The PFD and the latch are separate cells and are only instantiated here.

## Pump and loop gain

The pump reference is a copy of the replica current (a 0.42/0.5 PMOS on vbp, about 1/20 of an element's current), so the pump current follows the line's own current and is largest at the start, where vctrl sits at vdda. dn is four times the reference and up is 0.85 of dn plus binary legs of 2, 4, 8 and 16% switched in by trim3..trim0. The legs share one cascode and one switch pair, and a static PMOS in series with each leg selects it.

At tt with vctrl held at 0.95 V the pump carries 33.0 uA down and 33.1 uA up at the mid code 8 (operating point in the cp_buffer deck, schematic/tt). The line's slope near lock is about 29 ns/V (line_delay, schematic/tt), so the loop gain is 33 uA x 29 ns/V / 2 pF, or about 0.48 of a period.

## Start-up

The release timer node is charged from a copy of the replica current against a long NMOS leak. While the supply ramps, while rst_n is low, or when the replica current drops below about a quarter of its locked value, the timer is low, hold is high and a 4 um PMOS pulls vctrl to vdda. The line then runs at its shortest delay and the PFD stays in its start state. When the timer crosses the inverter threshold, hold falls and the PFD starts on the next ph0 edge.

## Results at tt

All figures are from the schematic at tt, with the held trim code 8.

| Figure | Value | Bench |
|---|---|---|
| element delay at vctrl = vdda, 1.0, 0.9, 0.85 V | 104, 145, 209, 299 ps | line_delay |
| line delay at vctrl = vdda | 1.65 ns | line_delay |
| start-up (supply at 90% to the first ph16 edge) | 2.9 ns | lock |
| lock time | 136 ns | lock |
| vctrl at lock | 0.874 V | lock |
| locked periods | 1.008 | lock |
| static phase error | +32 ps | lock |
| slot DNL, INL | 29.2, 30.6 ps | lock |
| up/dn overlap | 96 ps | lock |
| largest phase error after the banks fire | +66 ps | lock |
| dump buffer phase margin | 129 deg | cp_buffer |
| slot INL, mismatch samples 1 and 2 | 73.8, 31.7 ps | line_mismatch |

The lock run takes about 9 CPU minutes for 216 ns and line_delay about 8, most of it in the 136 latches that load the phase buffers.

## Open problems

**Static phase error.** The PFD settles with buffered ph16p about 45 ps after ph0p at its own inputs, and the differential crossings show +32 ps. The difference comes from the edge shapes. The single-ended rise of an element's buffered output lags its differential crossing by 37 ps, and the reference buffer's by only 20 ps. The +32 ps error also makes the last slot 29 ps short and sets the slot INL. The trim moves the phase error by only about 2 ps a code with a 96 ps overlap, so it cannot take out 32 ps. Likely causes of the 45 ps are switch charge injection into vctrl (the up switches are twice the width of the dn switches) and the PFD's own path difference. Neither has been measured separately yet.

**Error after the banks fire.** Once the banks' clocks go high, their input pairs turn on and load ph0 to ph15's buffers more than ph16's, whose dummy latches keep their clocks low. The phase error drifts from +32 ps to +66 ps over four periods and settles near +55 ps.

**Element mismatch.** Two mismatch samples give slot DNL up to 43 ps and slot INL of 74 and 32 ps against 40 ps (line_mismatch, schematic/tt, samples 1 and 2). The slot widths scatter by about 20 ps rms, four times the 5 ps budget. The starving devices run near 0.3 V of overdrive, where a few millivolts of threshold move the element current by a few percent. Sample 1 had also not settled by the end of its 120 ns. Larger starving devices, or a lock point at higher overdrive, are needed, and all 16 samples have not been run.

## Problems met and fixed

**Element too slow.** The first element had 2/0.5 starving NMOS and 0.42/0.3 keepers. The line took 2.24 ns at vctrl = vdda and needed vctrl near 1.1 V for 250 ps, and below 1 V the keepers made the delay climb steeply (734 ps at 0.9 V). The starving devices were doubled and the keepers lengthened to 0.5 um. The element now takes 104 ps at vdda (line 1.65 ns, 0.41 of a period) and 250 ps near 0.875 V (line_delay, schematic/tt).

**Pump ratio and headroom.** With all pump mirrors at the diode's full current density, up was only 0.76 of dn at code 8, the dn source sat in triode and the PMOS cascode had no drain-source margin. The reference diode and the sources differ by about 0.8 V in drain voltage, and the kit's PMOS at this length has enough output conductance to lose 20% over it. The current was halved, the cascode biases moved, the switches doubled, and the up diode was resized so that up is 1.003 of dn at code 8 (cp_buffer operating point, schematic/tt). A pump ratio that depends on drain voltage will drift with vctrl across corners; a cascoded reference leg would remove most of it.

**Start-up fired at lock.** In the first complete lock run the timer's charge at lock was only slightly above its leak, and at 107.5 ns hold rose again, pulled vctrl to 1.4 V and restarted acquisition (lock, schematic/tt). The timer's charging mirror was made 2.4 times wider and its leak 1.5 times longer, so the lock current is now about four times the trip current.

**Slow settling.** With a half-size replica and a 3 uA pump reference feeding 36 um^2 of mirror gate, the pump bias lagged vctrl by up to 17 ns. During acquisition up and dn then followed vctrl at different rates, and the phase error overshot to +152 ps and decayed by only a quarter a period (lock, schematic/tt). The replica is now full size, the reference current doubled and the mirror gate area halved.
