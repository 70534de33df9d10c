# Pump current, loop capacitor and the static phase error

The plan was to double the pump current and the loop capacitance together, so that a fixed switch charge moves the static phase error half as far, and to find the wander seen at ff_cold. The pump now has twice the current (65 uA of dn at vctrl = 0.9 V and tt, was 32.6 uA) and the loop capacitor is five 22 x 22 um MIM units (about 4.8 pF, was one 31 x 31 um unit of about 1.9 pF). The reference is four times larger than before, so the pump's bias nodes follow vctrl about four times faster. With the old switch drivers (run a6) the static phase error is within +-15 ps at all five corners; see the table at the end.

## Pump

| Device | Before | Now | Reason |
|---|---|---|---|
| XPB1 | 0.63/0.5 | 0.63/0.5, m=4 | four times the reference, same device, so the bias nodes settle faster |
| XNB1, XNB1C, XNB4, XNB4C | m=1 | m=4 | the reference diodes keep the density of their outputs |
| XPB4, XPB4C | m=5, m=2 | m=20, m=8 | as above, for the up diode |
| XND, XNDC | m=4 | m=8 | twice the dn current |
| XPU | 18 units | 32 units | twice the up current, with the trim legs below (doc/notes/trim_legs.md) |
| XPUC | m=8 | m=16 | same density as XPB4C |
| XPUS, XPUD | 2/0.15 | 4/0.15 | the up cascode keeps its 0.11 V of saturation margin at vctrl = 0.9 V |
| XCL | 31 x 31 | 22 x 22, m=5 | about 2.5 times the capacitance |

The switch pair of the up source was first left at 2 um. The DC deck (benches/cp_ratio.sp, schematic/tt) then put the up cascode's drain only 8 mV above saturation at vctrl = 0.9 V, and at code 15 up/dn fell from 1.18 to 1.13, so the switches went to 4 um. The dump buffer's phase margin with the larger switches is 78.8 deg (ff_hot) to 93.7 deg (ss_cold) against the 60 deg row (cp_buffer, schematic, all five corners, a few CPU seconds each).

## Attempts

Every run is the lock bench (`signoff sim ... lock`, schematic). The phase error is the mean over the last eight periods.

| Run | Change | Corner | Phase error | Overlap | Lock | CPU |
|---|---|---|---|---|---|---|
| CI of 05a2028 | before this work | ss_cold | +20.2 ps | 188.4 ps | 220.6 ns | |
| a1 | pump x2, capacitor x2.5, up switches 4 um | ss_cold | +33.6 ps | 181.5 ps | 220.6 ns | 363 s |
| a2 | a1 with the reworked PFD (doc/notes/pfd_overlap.md, doc/notes/pfd_release_corners.md) | tt | -10.9 ps | 96.4 ps | 152.6 ns | 383 s |
| a2 | same | ss_cold | -36.7 ps | 126.0 ps | 264.6 ns | 340 s |
| a3 | a2 with four times the pump reference | tt | -10.8 ps | 96.7 ps | 184.6 ns | 383 s |
| a3 | same | ss_cold | -33.0 ps | 131.9 ps | 276.6 ns | 364 s |
| a4 | a3 with dnb two stages later | tt | not settled | | | 390 s |
| a4 | same | ss_cold | +13.8 ps | 125.9 ps | 220.6 ns | 368 s |
| a5 | a4 with eight capacitor units | tt | not settled | | | 403 s |
| a5 | same | ss_hot | not locked at 321 ns | | | 355 s |
| a3 | a3 completed at the other corners | ss_hot | -11.4 ps | 128.7 ps | 248.6 ns | 373 s |
| a3 | same | ff_cold | not settled, -33 to +6 ps | 77.3 ps | | 526 s |
| a3 | same | ff_hot | not settled, -22 to +1 ps | 85.8 ps | | 425 s |
| a6 | a3 with the old switch drivers | ss_cold | +3.7 ps | 126.1 ps | 212.6 ns | 399 s |
| a6 | same | ff_hot | +9.0 ps | 79.5 ps | 136.5 ns | 435 s |
| a6 | same | tt | -1.6 ps | 101.8 ps | 148.6 ns | 433 s |
| a6 | same | ff_cold | -2.0 ps | 79.4 ps | 276.5 ns | 551 s |
| a6 | same | ss_hot | -0.5 ps | 129.6 ps | 248.6 ns | 364 s |

a1 made ss_cold worse, not better. With the old drivers the up pair's dump switch never fully turns off at ss (its gate reached 0.7 to 0.85 V, doc/notes/pfd_release_corners.md), and at 4 um it takes a larger share of the up current while it is half on. The error then is not a fixed switch charge that more current would dilute, but a share of the up current, which grows with it.

With drivers that swing rail to rail (a2) the sign of the error at ss_cold turned over, from +33.6 to -36.7 ps, and at tt from +8.7 to -10.9 ps. How the two switch pairs hand over, not the charge they inject, sets the static phase error, and its size follows the gate delays across corners (about three times as large at ss_cold as at tt).

a4 delayed dnb by two inverters, which lengthens the time that dn steers to vctrl by about one stage against up. ss_cold went to +13.8 ps, but at tt the error no longer settled: it swung between -32 and +7 ps with a period of four to five reference periods until the end of the run. a5 took the capacitor to eight units to lower the loop gain. The swing at tt stayed (-27 to -4 ps, period five), so it is not a loop gain that is too high, and ss_hot had not locked by the end of the run. Both were undone.

## The wander

At tt the locked phase error of a2 and a3 is not constant but repeats every four periods (-5, -12, -20, -13 ps), with vctrl moving by 0.8 mV in step. The supply's mean over each period is the same in all four, so the supply is not the cause. Four times faster pump bias (a3) left the pattern exactly as it was, so the pump's bias nodes are not the cause either. At ss_cold the error creeps from -6 to -38 ps over 80 ns after lock while vctrl rises by 1.4 mV, and at a4's ss_cold it repeats every four periods between +7 and +19 ps. A lower loop gain (a5) lengthened the period from four to five, which points at a limit cycle rather than a loop on the edge of stability. At ff_cold and ff_hot a3 did not settle at all: at ff_hot vctrl jumped by about 0.9 mV every 16 to 20 ns with no extra PFD pulse. We first suspected the time that both switches of a pair conduct, tying vctrl to the lagging dump buffer. The release bench then showed that the timed drivers' lagging pair hardly switches (see below), and a6, the same loop with the old drivers, settles at every corner that was run.

a6 settles cleanly. At ss_cold the error is +3 ps in every one of the last 17 periods, at ff_hot +8 ps, against the cycles and creeping of a2 to a5. The wander of a2 to a5 came from the timed switch drivers, whose lagging pair hardly switches for a phase difference of tens of ps (doc/notes/pfd_release_corners.md), which makes the charge per period far from linear in the phase near lock. The wander at ff_cold before this work, with the old drivers and pump, was not run again.

## Figures

Lock bench, schematic, the committed configuration (a6: pump at twice the current with the four-times reference, five capacitor units, the PFD's new reset loop and the old switch drivers).

| Corner | Phase error | Overlap | Lock | Slot DNL | Slot INL | locked after lock | CPU |
|---|---|---|---|---|---|---|---|
| tt | -1.6 ps | 101.8 ps | 148.6 ns | 3.4 ps | 4.9 ps | 16.1 periods | 433 s |
| ss_cold | +3.7 ps | 126.1 ps | 212.6 ns | 4.2 ps | 3.5 ps | 13.2 periods | 399 s |
| ss_hot | -0.5 ps | 129.6 ps | 248.6 ns | 3.0 ps | 2.9 ps | 4.2 periods | 364 s |
| ff_cold | -2.0 ps | 79.4 ps | 276.5 ns | 5.9 ps | 11.7 ps | -24.9 periods (unmet) | 551 s |
| ff_hot | +9.0 ps | 79.5 ps | 136.5 ns | 8.7 ps | 8.7 ps | 15.1 periods | 435 s |

The phase error is within +-15 ps and the overlap within 150 ps at all five corners. ff_cold still wanders, by -15 to +14 ps from one period to the next until the end of the run, much as before this work, so its error only falls inside the post script's 10 ps settling band at 276.5 ns, after locked has risen, and the row locked_after_lock fails there (-24.9 periods against at least 0). Its cause was not found here: the timed drivers are not in this configuration, and four times faster pump bias did not remove it. It was later traced to the lock bench's 50 ps time step, which every run in this note used (doc/notes/ff_cold_wander.md). The lock time at ff_cold (276.5 ns) is also close to the 280 ns at which the convert bench sends its first pair.
