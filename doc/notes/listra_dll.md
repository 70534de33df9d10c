# Delay-locked loop

The timing core is a line of sixteen current-starved differential elements locked to one period of the 250 MHz reference, so each element is one 250 ps slot. The reference buffer drives ph0 through a copy of a delay element, elements E0 to E15 produce ph1 to ph16, and a dummy element E16 gives ph16 the same load as every other phase. Each phase and polarity has its own phase buffer, and the banks and the PFD hang on the buffers only, so the line never sees a latch. Every bank has a seventeenth latch on ph16 whose output is left unused, so ph16's buffers carry the same latches as every other phase, in the same clock state.

The PFD compares buffered ph16p with the next buffered ph0p. Its up and dn outputs steer two always-on current sources either onto vctrl or onto a dump node, which the dump buffer holds at vctrl. The replica bias turns vctrl into vbp, and the line's NMOS starving devices sit on vctrl while the PMOS ones sit on vbp.

## Blocks

| Cell | Ports | Contents |
|---|---|---|
| listra_delay_cell | inp inn outp outn vctrl vbp vdda vss | two starved inverters (starving NMOS 4/0.5, PMOS 8/0.5), keepers 0.42/0.5; the schematic DLL puts 3 fF of estimated wire on each element output (listra_dll) |
| listra_delay_line | ph0p ph0n ... ph16p ph16n vctrl vbp vdda vss | E0 to E15 and the dummy E16 |
| listra_phase_buffer | in out vdda vss | two inverters, 0.84/0.42 then 3/1.5 |
| listra_ref_buffer | ref_clk outp outn clk_ref vctrl vbp vdda vss | squaring pair, two cross-coupled stages, one delay element as the output stage, clk_ref copy |
| listra_cp | up upb dn dnb trim0 trim1 trim2 trim3 vctrl dump vbp vdda vss | cascoded steering pump and the 2 pF MIM loop capacitor |
| listra_cp_buffer | inp out vbp vdda vss | five-transistor unity-gain buffer, tail from vbp |
| listra_bias | vctrl vbp rst_n hold vdda vss | replica, release timer, vctrl pull-up |
| listra_dll | ref_clk rst_n trim0..trim3 bph0p bph0n ... bph16p bph16n clk_ref vctrl vdda vss | the level above, included by the benches |
| listra_bank | clk in0p in0n ... in16p in16n q0 ... q15 vdda vss | seventeen latches on one clk, the last on ph16 with its output unused |

The dump buffer takes vbp as its bias port. The PFD and the latch are separate cells and are only instantiated here.

## Pump and loop gain

The pump reference is a copy of the replica current (four 0.63/0.5 PMOS on vbp, about a third of an element's current), so the pump current follows the line's own current and is largest at the start, where vctrl sits at vdda. dn is eight units of the 2/2 reference diode, 65 uA at vctrl = 0.9 V and tt. up is 32 units of a 1/1 PMOS plus trim legs of 1, 2, 4 and 8 units of the same device, switched in by trim0..trim3, so every code adds 1/40 of dn (2.5%) and up/dn runs from 0.80 at code 0 through 0.99 at code 8 to 1.16 at code 15 (benches/cp_ratio.sp, schematic/tt; doc/notes/trim_legs.md). Each reference diode is cascoded like its output. The loop capacitor is five 22 x 22 um MIM units, about 4.8 pF. The up and dn switches are 4 um, chosen for the charge that each pair passes in a short pulse rather than for equal strength (see below). The PFD's reset loop is built of plain gates without starving devices, and its flip-flop outputs are sharpened, which brings the overlap of up and dn within 130 ps at every corner (doc/notes/pfd_overlap.md). The switch drivers are the original ones, whose weak pull-up keeps one switch of each pair on. Timed drivers that swing rail to rail made the loop wander and were taken out again (doc/notes/pfd_release_corners.md, doc/notes/pump_margin.md).

With the first pump, at tt with vctrl held at 0.95 V, the pump carried 33.0 uA down and 33.1 uA up at the mid code 8 (operating point in the cp_buffer deck, schematic/tt), and with the line's slope near lock of about 29 ns/V (line_delay, schematic/tt) the loop gain was 33 uA x 29 ns/V / 2 pF, or about 0.48 of a period. The 0.63 um reference scales the currents and the gain by about 1.5, to about 0.7 (not measured separately; lock times in doc/notes/lock_corners.md). The present pump has twice the current on 2.5 times the capacitance, so the estimate falls to 65 uA x 29 ns/V / 4.8 pF, about 0.39 (from the dn current and the line's slope, not measured as a loop gain).

## Start-up

The release timer node is charged from a copy of the replica current against a long NMOS leak. While the supply ramps, while rst_n is low, or when the replica current drops below about a quarter of its locked value, the timer is low, hold is high and a 4 um PMOS pulls vctrl to vdda. The line then runs at its shortest delay and the PFD stays in its start state. When the timer crosses the inverter threshold, hold falls and the PFD starts on the next ph0 edge.

## Results at tt

Figures from the schematic at tt with the held trim code 8. The lock rows come from the `.ci/run` of commit 90526e6 (README); the element delays from the first line_delay runs, before the pump changes (the line itself has not changed since).

| Figure | Value | Bench |
|---|---|---|
| element delay at vctrl = vdda, 1.0, 0.9, 0.85 V | 104, 145, 209, 299 ps | line_delay |
| line delay at vctrl = vdda | 1.65 ns | line_delay |
| start-up (supply at 90% to the first ph16 edge) | 6.62 ns | lock |
| lock time | 148.6 ns | lock |
| locked periods | 1.000 | lock |
| static phase error | -2.0 ps | lock |
| slot DNL, INL | 3.1, 5.2 ps | lock |
| up/dn overlap at the PFD's flip-flop outputs | 101.7 ps | lock |
| largest phase error after the banks fire | +19.1 ps | convert |

The lock rows at every corner are in the README. The lock bench runs 321 ns from a 10 ns supply ramp, with the latches' input side as the phases' load (doc/notes/dll_benches.md).

## Open problems

**Static phase error and overlap across corners.** With the pump at twice the current on 4.8 pF and the PFD's reset loop of plain gates, the static phase error lies between -2.0 ps (tt) and +8.8 ps (ff_hot) and the overlap between 77.6 and 129.5 ps at the five corners (lock, schematic, README). Before that rework the error reached +18.8 ps at ss_cold and the overlap 199 ps at ss_hot (doc/notes/pump_margin.md, doc/notes/pfd_overlap.md). At ff_cold the error still cycles by a few ps from one period to the next, which comes from the bench's 50 ps step cap (doc/notes/ff_cold_wander.md). Under the loops' step control (convert's first run in the CI of 58b2233, schematic) the error is +2.92 ps (ff_cold) to +6.68 ps (ss_cold), the overlap 73.7 to 135.3 ps, and the cycling at ff_cold is gone (doc/notes/step_control.md).

**Element mismatch.** The 16 mismatch samples of the `.ci/run` of commit 90526e6 give slot INL from 14.8 to 57.0 ps against 40 ps, two of them above it (45.6 and 57.0 ps; line_mismatch, schematic/tt). The line's own INL is 15.9 to 35.6 ps in every sample, and the two above 40 ps carry a static phase error of +42.7 and +51.3 ps, so their excess is the PFD's and pump's mismatch. With the earlier pump the worst sample was 72.4 ps and five were above 40 ps. Under the loops' step control (CI of 58b2233, same seed) the samples give 14.27 to 43.55 ps, again two above 40 ps: sample 11 at 43.55 ps through its static phase error (+31.67 ps), and sample 3 at 41.01 ps through the line itself (its own INL 39.84 ps); the line's own INL spans 14.74 to 39.84 ps and the phase errors -13.35 to +31.67 ps. Before the pump changes, two samples had given slot DNL up to 43 ps and slot INL of 74 and 32 ps. The slot widths scatter by about 20 ps rms, four times the 5 ps budget. The starving devices run near 0.3 V of overdrive, where a few millivolts of threshold move the element current by a few percent. Larger starving devices, or a lock point at higher overdrive, are needed. For 5 ps the element current has to scatter by about 2% or less. With the starving NMOS at 2 um^2 and 0.3 V of overdrive, a Pelgrom coefficient near 5 mV um gives about 3.5 mV and 2.5% from that device alone, before the starving PMOS, the switching devices, the keepers and the phase buffers. Quartering its threshold scatter takes 16 times the area (for example 16/2 in place of 4/0.5), and on 36 elements that puts about 9 pF of gate on vctrl, more than four times the loop capacitor, so the pump current and loop capacitor would have to be reworked with it. Which device dominates has not been simulated.

## Problems met and fixed

**Element too slow.** The first element had 2/0.5 starving NMOS and 0.42/0.3 keepers. The line took 2.24 ns at vctrl = vdda and needed vctrl near 1.1 V for 250 ps, and below 1 V the keepers made the delay climb steeply (734 ps at 0.9 V). The starving devices were doubled and the keepers lengthened to 0.5 um. The element now takes 104 ps at vdda (line 1.65 ns, 0.41 of a period) and 250 ps near 0.875 V (line_delay, schematic/tt).

**Pump ratio and headroom.** With all pump mirrors at the diode's full current density, up was only 0.76 of dn at code 8, the dn source sat in triode and the PMOS cascode had no drain-source margin. The reference diode and the sources differ by about 0.8 V in drain voltage, and the kit's PMOS at this length has enough output conductance to lose 20% over it. The current was halved, the cascode biases moved, the switches doubled, and the up diode was resized so that up is 1.003 of dn at code 8 (cp_buffer operating point, schematic/tt). A pump ratio that depends on drain voltage will drift with vctrl across corners; a cascoded reference leg would remove most of it.

**Start-up fired at lock.** In the first complete lock run the timer's charge at lock was only slightly above its leak, and at 107.5 ns hold rose again, pulled vctrl to 1.4 V and restarted acquisition (lock, schematic/tt). The timer's charging mirror was made 2.4 times wider and its leak 1.5 times longer, so the lock current is now about four times the trip current.

**Slow settling.** With a half-size replica and a 3 uA pump reference feeding 36 um^2 of mirror gate, the pump bias lagged vctrl by up to 17 ns. During acquisition up and dn then followed vctrl at different rates, and the phase error overshot to +152 ps and decayed by only a quarter a period (lock, schematic/tt). The replica is now full size, the reference current doubled and the mirror gate area halved.

**Error after the banks fire.** ph16's buffers carried eight latches of their own with clk tied low. Once the banks fire, the latches on ph0 to ph15 go from 3.8 fF to 10.3 fF of input and those buffers slow, while ph16's do not, so the phase error drifted from +32 ps to +66 ps over four periods (lock, schematic/tt). Every bank now has a seventeenth latch on ph16, its output unused, and the dummies are gone, so ph16 carries the same load as every other phase whatever the banks do. With this change alone the lock run gave +28.8 ps before the banks fire and at most +30.7 ps after (lock, schematic/tt).

**Pump lost up charge in short pulses.** We measured the pump and PFD alone, with ref and fb from identical phase buffers, vctrl held at 0.874 V and a zero-volt source in series with each switch (a short deck, schematic/tt). With the edges aligned the pump drew a net 2.2 fC a period out of vctrl, although up and dn were 22.9 and 22.7 uA and their widths within 3 ps, so the PFD's own path difference is small. The up switch passed only 0.50 fC a period against 2.7 fC for dn. The switch sources sit near 1.05 V (up) and 0.81 V (dn), so a switch conducts only with its gate within about 0.5 V of a rail, and around each edge of the 120 ps pulse both PMOS switches are off for a while. npc then rises by up to 0.3 V, and after the pulse that charge goes to dump, which jumps by 40 mV and takes nanoseconds to recover. The loop made up for it with ref about 30 ps ahead of fb at the PFD's inputs. Smaller up switches pass more (1.43 fC at 2 um, 1.55 fC at 1 um), and wider dn switches pass less of the short pulse (2.04 fC at 4 um). With 2 um up switches and 4 um dn switches the net charge at alignment is -0.62 fC, and the pump balances with fb 12 ps behind ref. 1 um up switches would lose 20% of the up current at vctrl = 1.3 V, and at 2 um up is 0.96 of dn there (0.99 before), so the ratio drift across corners has to be checked again.

**ph0 edge shape.** The reference buffer drove ph0 with a plain inverter pair, so buffered ph0p's single-ended rise trailed its differential crossing by 20 ps, against 37 ps for every element's phase (lock, schematic/tt). The loop aligns single-ended edges at the PFD, so ph0's differential crossing sat 17 ps away from where the line's crossings put it. The buffer's last stage is now a delay element on vctrl and vbp, and the two lags are 37.6 and 37.0 ps (lock, schematic/tt). ph0 now trails clk_ref by about one element delay more than before, which stays well inside the 1 ns the logic tolerates.
