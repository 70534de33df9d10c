# Blocks at the crossings

The crossings sweep (`make crossings`, table in doc/crossings.rst, schematic, circuits of e2b7e97) ran each block's shortest bench at fourteen combinations of supply, temperature, process and passives outside the five corners. Every run was made on e2b7e97 with the stagger deck's fix below in the working tree, which the table shows as uncommitted changes. Most blocks met their rows everywhere. What failed, and why as far as we found it, is below.

## up/dn overlap at typical devices

lock_overlap (150 ps) is missed at tt_1v71 (159.9 ps), tt_hot (159.8 ps) and vdda_low (156.1 ps), as well as at ss_1v89_hot (160.4 ps), ss_rc_low_cold (188.4 ps) and ss_rc_low_hot (199.4 ps). tt at 1.8 V and 27 C gave 135.9 ps in the CI run of 05a2028, so typical devices now miss the row at the low end of the supply and at the hot end of the range too, while the ss misses are those already listed in signoff/pending.

The lock detector bench puts the lock point at 0.869 V at tt_1v71 and 0.873 V at tt, so the starved transitions of the reset loop carry almost the same current at both. The 24 ps that the overlap gains at 1.71 V must then come from the plain gates of the loop and the starved gates' smaller swing, which is the cause already named for the ss corners. The split crossing agrees. vdda_low puts the PFD on 1.71 V and gives 156.1 ps, while vdda_high, on 1.89 V, gives 120.3 ps. A PFD rework should therefore be checked at tt_1v71 and tt_hot as well as at ss_cold and ss_hot.

## Static phase error at ss with low passives

phase_error is +20.19 ps at ss_rc_low_cold against 20 ps, within 0.02 ps of ss_cold's +20.17 ps. The MIM capacitors are 11% smaller at cap low, and this only speeds the loop up (lock at 192.6 ns instead of 220.6 ns). The static error stays where the pending row phase_error puts it. The slot INL stretch goal (15 ps) is missed there too, at 19.06 ps, as at ss_cold.

## PFD up pulse with ss devices

pfd_wrong_pairings is 175 at ss_1v89_cold and ss_1v89_hot and 150 at ss_rc_low_cold and ss_rc_low_hot, every one at the two fast line delays (3.2 ns and 3.94 ns), where fb is ahead and up is only the short reset pulse. In one such release the up driver's output peaks at 0.77 V on a 1.89 V supply at ss_1v89_cold and at 0.74 to 0.87 V on 1.71 V at the ss_rc_low crossings, so the post script never sees up. With tt or ff devices it reaches 1.1 V or more (1.12 V at tt_1v71, 1.3 V at ff_1v71_cold) and every pairing is right. The lock bench, which judges up at the PFD's flip-flop outputs, locks at all four ss crossings. This is the up driver that does not complete its swing, already listed as pfd_release_corners, and it depends on the devices rather than on the supply or the passives.

The first pass of the sweep held vctrl at the deck's 0.874 V (the lock at tt) and gave the same 175 at ss_1v89_cold. The deck's vctrl must follow the corner, so make crossings now passes `--at vctrl_bias` at the lock detector's estimate of each crossing's lock point.

## Stagger deck after the seventeenth latch

benches/stagger.sp stopped at every corner with "Too few parameters for subcircuit type listra_bank". The bank gained a seventeenth input pair (the ph16 latch) and the deck still wired sixteen. The deck now feeds inp and inn to all seventeen pairs. The bench is not in the configuration, so CI never ran it.

## Stagger step at the lock point

Read at each crossing's lock point, the third step (tap2 to tap3) is the longest everywhere, 3.8 to 5.4 ps over a quarter slot at the tt crossings. It passes the 10% (6.25 ps) of the pending stagger_row at ss_1v89_cold (6.7 ps), ss_1v89_hot (6.8 ps), ss_rc_low_cold (8.4 ps), ss_rc_low_hot (7.1 ps) and ff_rc_high_cold (8.3 ps, where the first two steps are short at 54 to 55 ps). These are rough estimates. The stagger deck sweeps vctrl in 50 mV steps and times edges on a 1 ps grid, and the lock point is the lock detector's straight-line estimate. Near lock a step moves by about 0.4 ps per mV of vctrl at ss_1v89_cold, so an error of a few millivolts in the lock point moves it by a picosecond or more. The bench on live phases (stagger_row) will settle it, and the long third step is worth a look in the meantime because it has the same sign at every crossing.
