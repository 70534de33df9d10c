# Pump current, loop capacitor and the static phase error

The plan was to double the pump current and the loop capacitance together, so that a fixed switch charge moves the static phase error half as far, and to find the wander seen at ff_cold. The pump now has twice the current (65 uA of dn at vctrl = 0.9 V and tt, was 32.6 uA) and the loop capacitor is five 22 x 22 um MIM units (about 4.8 pF, was one 31 x 31 um unit of about 1.9 pF). The reference is four times larger than before, so the pump's bias nodes follow vctrl about four times faster. The static phase error is not yet inside +-15 ps at every corner (see the table at the end).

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

a1 made ss_cold worse, not better. With the old drivers the up pair's dump switch never fully turns off at ss (its gate reached 0.7 to 0.85 V, doc/notes/pfd_release_corners.md), and at 4 um it takes a larger share of the up current while it is half on. The error then is not a fixed switch charge that more current would dilute, but a share of the up current, which grows with it.

With drivers that swing rail to rail (a2) the sign of the error at ss_cold turned over, from +33.6 to -36.7 ps, and at tt from +8.7 to -10.9 ps. How the two switch pairs hand over, not the charge they inject, sets the static phase error, and its size follows the gate delays across corners (about three times as large at ss_cold as at tt).

a4 delayed dnb by two inverters, which lengthens the time that dn steers to vctrl by about one stage against up. ss_cold went to +13.8 ps, but at tt the error no longer settled: it swung between -32 and +7 ps with a period of four to five reference periods until the end of the run. a5 took the capacitor to eight units to lower the loop gain. The swing at tt stayed (-27 to -4 ps, period five), so it is not a loop gain that is too high, and ss_hot had not locked by the end of the run. Both were undone.

## The wander

At tt the locked phase error of a2 and a3 is not constant but repeats every four periods (-5, -12, -20, -13 ps), with vctrl moving by 0.8 mV in step. The supply's mean over each period is the same in all four, so the supply is not the cause. Four times faster pump bias (a3) left the pattern exactly as it was, so the pump's bias nodes are not the cause either. At ss_cold the error creeps from -6 to -38 ps over 80 ns after lock while vctrl rises by 1.4 mV, and at a4's ss_cold it repeats every four periods between +7 and +19 ps. A lower loop gain (a5) lengthened the period from four to five, which points at a limit cycle rather than a loop on the edge of stability. Our best explanation is the time that both switches of a pair conduct: vctrl is then tied to the dump node through two switches, the dump buffer lags vctrl, and that exchange of charge depends on how vctrl moved in the periods before. a4 made both switches of the dn pair conduct for three stages instead of one and made the swing larger, which fits. This was not confirmed by a separate run. The old design with the old PFD was not run again at ff_cold, so we cannot say whether its +-10 ps wander there is the same effect as the one below.

## Figures

Lock bench, schematic, the committed configuration (a3). At ff_cold and ff_hot the post script found no settled phase error and printed no figure, so the mean of the last eight periods, the range over the last twenty and the overlap were taken from the same waveforms with the functions of listra.lock.

| Corner | Phase error | Overlap | Lock | Slot DNL | Slot INL | CPU |
|---|---|---|---|---|---|---|
| tt | -10.8 ps | 96.7 ps | 184.6 ns | 10.6 ps | 11.7 ps | 383 s |
| ss_cold | -33.0 ps (still moving) | 131.9 ps | 276.6 ns | 31.2 ps | 32.4 ps | 364 s |
| ss_hot | -11.4 ps | 128.7 ps | 248.6 ns | 10.3 ps | 12.8 ps | 373 s |
| ff_cold | not settled, mean -11.9 ps, -33.2 to +6.1 ps | 77.3 ps | | | | 526 s |
| ff_hot | not settled, mean -12.9 ps, -21.9 to +0.7 ps | 85.8 ps | | | | 425 s |

The overlap row is met at every corner. The static phase error is within 15 ps at tt and ss_hot only, ss_cold is outside the 20 ps limit, and at ff_cold and ff_hot the wander is now larger than the post script's 10 ps settling band, so those corners print no lock figures at all. Before this work the lock bench gave +2.7 to +8.7 ps there.

At ff_hot the error sits at -7 to -9 ps for most periods, and every 16 to 20 ns vctrl jumps by about 0.9 mV within one period, which sends the error to -24 ps, after which it recovers over four periods. The PFD's flip-flop outputs show one ordinary pulse pair in the periods of the jump, with dn leading by 6 ps before it. The jump is about 4.5 fC of extra up charge, 70 ps of up current, that does not come from an extra PFD pulse. The development deck with ideal ref and fb edges at ff_hot, fb 7 ps early, shows no second pulse at the flip-flops or the switch gates. Its source was not found. The release bench later showed that the lagging pair's dump switch hardly moves for a lead of tens of ps (doc/notes/pfd_release_corners.md), which makes the charge per period far from linear in the phase near lock and is the likeliest cause of both the jumps and the cycles; a run that tests it is the next step.
