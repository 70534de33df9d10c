# Lock at the slow corners

The first lock bench ran for 241 ns and fired the banks at 205 ns. At tt the loop settled (lock_ns 156.6, schematic), but at ss_cold and ss_hot its phase error was still moving when the banks fired, so the post script reported that the error never settles and printed no figure (lock, schematic/ss_cold and ss_hot). At ss_hot vctrl fell from 1.70 V at 30 ns to 0.88 V at 240 ns.

Cause, from a development deck (the lock deck with each bank's inputs replaced by 31 fF on each buffered phase, 400 ns, schematic): the loop did lock at the slow corners, near 225 ns at ss_cold and 250 ns at ss_hot, inside the 400 ns limit but after the bench had fired the banks. Two things made it slow. While vctrl is high the line's delay hardly moves with vctrl (an element takes 104 ps at vdda and 145 ps at 1.0 V at tt), so the first 100 ns go into slewing vctrl from vdda at 6 to 8 mV/ns with dn on for half of each period. Near lock, the loop gain at ss_hot was only about 0.3 of a period, so the last 300 ps of phase error took 60 to 80 ns to decay. The PFD change that removed the static phase error (doc/notes/listra_pfd.md) slowed it further, to about 285 ns at ss_hot, since each up pulse now passes its full charge.

Fix: the pump reference is 1.5 times larger (the PMOS that copies the replica current is 0.63 um wide, was 0.42 um), which puts the loop gain near 0.7 at tt. On the development deck lock then took 153 ns at tt, 197 ns at ss_cold and 217 ns at ss_hot. The lock bench now fires the banks at 300 ns and ends at 337 ns, and the convert bench sends its first pair after 280 ns, once the loop has settled at every corner. With the pump of unit mirrors that came after it (doc/notes/pump_ratio.md), the lock bench itself gives 136.6 ns at tt, 192.6 ns at ss_cold and 208.6 ns at ss_hot, and 112.5 and 128.5 ns at ff_cold and ff_hot (`signoff run`, schematic); every lock row is in the README.

A start point below vdda would save most of the first 100 ns, but the line must still be shorter than a period there at every corner, and the release timer reads the replica current; that change was not needed for the 400 ns limit and was not made.
