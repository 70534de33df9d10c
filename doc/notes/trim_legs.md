# Trim legs of equal units

The up source's trim legs were single devices of 0.55 to 4.4 um, each in its own model bin, and the largest gave 12% of dn where 16% was planned. They are now built of the same 1/1 unit as the up source itself, at m = 1, 2, 4 and 8, each with a switch of as many 0.84/0.15 units, so every code adds the same current. With the pump at twice its old current (doc/notes/pump_margin.md) the dn source equals 40 up units, so a code step is 2.5% of dn, and the 32 fixed units put the mid code at up/dn = 0.99.

The DC deck benches/cp_ratio.sp (schematic, tt) gives up/dn of 0.80 at code 0, 0.99 at code 8 and 1.16 at code 15 over vctrl 0.85 to 0.95 V. The span is -20% to +17% around the mid code, somewhat wider than the plan's +-15%, because the unit is the up source's own and 40 units make dn.

The deck now also steps the code from 0 to 15 at vctrl = 0.875 V, the lock at tt, and prints the smallest rise of up/dn from one code to the next as ratio_step_min_pct. The row trim_monotonic holds it at no less than 1% at tt. A leg that did not switch, or legs in the wrong order, would give a step near zero or negative.

At the mid code the lock bench gives -1.6 ps at tt and -2.0 to +9.0 ps at the other corners (run a6 of doc/notes/pump_margin.md, schematic), so the static phase error sits near the centre of the trim range. How far one code moves it was not run; the earlier pump moved the error by only 2.8 ps for a 5% change of the ratio. `make trim`, which would print the phase error at every code, is not built.
