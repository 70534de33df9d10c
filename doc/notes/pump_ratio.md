# Pump ratio that drifted with vctrl and corner

With the up switches fixed (doc/notes/listra_pfd.md) the lock bench gave a static phase error of -7.9 ps at tt but +20.5 ps at ss_cold and -36.3 ps at ff_hot, with slot DNL of 34.8 ps there (lock, schematic). At ff_hot the error moved from -4 ps at trim code 0 to -530 ps at code 15, while at ss_cold it hardly moved (development lock deck with lumped bank load, schematic), so the pump's up/dn ratio was far from what the code said.

A DC deck holding vctrl and switching the pump's up or dn on alone (schematic, every corner) measured up/dn at code 8 from 0.96 (ss_cold, vctrl 0.9 V) to 1.15 (ff_hot), rising as vctrl fell: 1.19 at tt and 1.24 at ss_hot for vctrl = 0.75 V. Two causes:

- The dn source sat in triode. Its cascode bias put the source's drain 0.17 V above ground at vctrl = 0.85 V against a saturation voltage of 0.21 V (tt), so dn lost current as vctrl fell.
- The mirrors were built of devices of different widths (a 2 um diode copied into an 8 um source, a 4.15 um diode into 17.85 um), and the kit gives each width its own model. With the dn source saturated and the diodes cascoded, dn was still 4.66 times the reference instead of 4 at tt and 5.1 times at ss_cold, and up was 3.6 instead of 4.3 times its diode.

Fix: every mirror is now built of equal units (m=4 of the 2/2 reference for dn, m=17 of a 1/1 unit for up, against a diode of five units, later 18 units), every reference diode is cascoded like its output, the dn cascode bias is higher (its PMOS feed is 0.84/0.5, was 0.42/1) and the up cascode bias lower (its diode is 3/1, was 1/1). The same DC deck then gave up/dn at code 8 between 0.93 and 0.99 over vctrl 0.75 to 1 V at all five corners, 0.84 to 0.85 at code 0 and 1.08 to 1.15 at code 15. The trim legs keep their own widths and switches, so the code steps are not equal (the last leg adds 12% of dn where the plan asked for 16%); the span of about +-14% around code 8 is close to the plan's +-15%.

With 17 up units the development lock deck (lumped bank load, schematic) gave a static phase error of +21.5 ps at tt and -1.2 ps at ff_hot. Up became 18 units, which moved tt only to +18.7 ps and ff_hot to -8.1 ps: at tt and ss_cold what remains of the error is timing in the PFD and the switches, not the ratio. The lock bench then gives +2.7 to +19.1 ps over the five corners (`signoff run`, schematic), inside the 20 ps limit with little margin at tt.

The DC deck is committed as benches/cp_ratio.sp (a development deck, not a row). With the pump as committed it gives up/dn of 0.88 to 0.90 at code 0, 0.98 to 1.03 at code 8 and 1.13 to 1.20 at code 15 over vctrl 0.75 to 1 V at all five corners (schematic, `signoff sim` on a development configuration listing the deck). The dn source's drain sits 0.15 to 0.35 V above its saturation voltage for vctrl 0.85 to 0.9 V; the up cascode leaves saturation above about 0.9 V at ss_hot (by 0.02 V at 0.95 V), above the highest lock point of 0.915 V (ss_cold). The earlier figures in this note came from uncommitted development decks.

