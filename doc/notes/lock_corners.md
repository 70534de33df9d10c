# Lock at the slow corners

The lock bench settles at tt (lock_ns 156.6, schematic), but at ss_cold and ss_hot its phase error was still moving at the end of the 241 ns run, so the post script reported that the error never settles and printed no figure. At ss_hot vctrl fell from 1.70 V at 30 ns to 0.88 V at 240 ns and was still falling by about 1 mV a period (lock bench, schematic/ss_hot). The loop leaves the start-up state in time but then slews too slowly from vdda toward its lock point, so the pump's current, which follows the replica's, is too small for the capacitor at these corners.

The cause is not analysed further yet, and no fix has been tried. Two directions are open: a larger pump current while the phase error is large (the plan's loop gain of 0.25 to 0.8 a period is met near lock, not from vdda), or a start point below vdda. The lock bench must also run long enough to show the 400 ns limit at every corner. Every lock row stays on the pending list until then.
