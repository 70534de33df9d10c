# Delay line layout

The delay line is drawn by a Magic Tcl script, layout/listra_delay_line.tcl, from the kit's own device generators (sky130::sky130_fd_pr__nfet_01v8 and pfet_01v8). `make layout` runs it in batch from build/layout, writes build/layout/listra_delay_line.gds and then runs signoff/listra_delay_line.toml, which gives DRC, LVS, the capacitance-only extraction and the line's own row. The GDS, the extraction and the signoff folders stay under build/ and are never committed.

![Delay line](../listra_delay_line.png)

The picture is rendered from the GDS by `klayout -zz -r layout/render_png.py` after `make layout`.

## What is drawn

The line is one row of nineteen columns on an 8 um pitch, all in the same orientation: a dummy column, the elements E0 to E16 (E16 is the schematic's own dummy that loads ph16), and a second dummy column. With its rings and pins the line is 157 um by 17.5 um.

Each column holds one element's twelve devices in four rows, from the bottom:

| Row | Devices | Gates |
|---|---|---|
| NMOS starving | NS1, NS2 (2 fingers of 2/0.5) | vctrl, contacted below |
| NMOS switching | NW1, NW2 (1/0.15), NK1, NK2 (0.42/0.5) | contacted above |
| PMOS switching | PW1, PW2 (1.5/0.15), PK1, PK2 (0.42/0.5) | contacted below |
| PMOS starving | PS1, PS2 (2 fingers of 4/0.5) | vbp, contacted above |

The element is mirrored about its centre. The outp half (PW1, PK1 and the NMOS below them) is on the left and the outn half on the right, so the two outputs of one element never run side by side. Each switching device sits straight under its starving device, and the stack node (sp1, sn1) is one short metal1 strap. The drains of each half are joined on metal2 just above and just below the switching rows, and one metal3 strap joins the two. Each gate pair (PW1 with NW1, and so on) is one metal1 strap across the middle of the column, where four metal2 tracks carry inp, inn, outp and outn.

Every phase leaves its column on metal3 to the lower edge of the row, at the same place in every column, so ph1 to ph16 have identical wires. The phase wire of column k is where element k-1's output track ends and element k's input track starts, so the wire to the pin is also the joint between the two elements.

The dummy columns carry the same twelve devices with every terminal, gates included, on its own rail. The left dummy column also carries an element's output wiring (drain tracks, metal3 strap and middle tracks) on ph0, joined to none of its devices, so the reference buffer drives much the same wire into ph0 as every element drives into its output. vctrl and vbp run on metal1 over the starving gates of the seventeen elements and leave at both ends on metal3 past the dummies, so the level above can feed each line from both sides. The metal2 rails vdda and vss run over the starving rows and are strapped to the ring rails in every column. An n-tap ring surrounds the PMOS rows and a p-tap ring the NMOS rows, both on local interconnect with first metal on their outer sides.

## Ports

| Port | Layer | Place |
|---|---|---|
| ph0p, ph0n ... ph16p, ph16n | metal3 | lower edge, in order from the left, n then p 1.3 um apart in each column |
| vctrl | metal3 | both ends, 2.2 um from the lower edge |
| vbp | metal3 | both ends, near the upper edge |
| vdda | metal1 | upper ring rail |
| vss | metal1 | lower ring rail |

## Matching

Every element is the same cell with the same neighbours, so the only differences are at the ends. ph0 carries 5.0 fF (p) and 3.8 fF (n) of wire in the line against 7.2 fF and 5.9 fF for ph1 to ph16. The difference is the drain wiring and keeper gate strap of the element that drives the phase, which for ph0 lie inside the reference buffer. The PFD compares ph16p with ph0p single-ended, so the load on ph0 against that on ph16 moves the static phase error by tens of picoseconds (see below). Within an element the p nets carry 1.3 fF more wire than the n nets, because the inp gate is on the far side of the mirrored element. This is the same in every element, so it shifts every crossing alike and leaves the slots equal.

## Results

All figures below are from this tree. DRC, LVS and extraction come from `signoff run signoff/listra_delay_line.toml` (extracted layout). The line_alone figures come from `signoff sim` of benches/line_alone.sp, which drives ph0 with 50 ps ramps, holds vctrl at vdda, makes vbp from one element's starving pair, and loads every phase with a phase buffer's input stage.

| Check | Result |
|---|---|
| DRC, KLayout deck and Magic full rules | no violation |
| LVS | 204 devices and 38 ports match; the 24 dummy devices are shorted and dropped |
| planted fault keeper_gate_track | caught by LVS |
| area | 2739.7 um^2 |
| wiring capacitance | 515.5 fF in all, 7.2 fF on each of ph1p..ph16p, 5.9 fF on ph1n..ph16n, 1.4 fF of it between the p and n of one phase, 48 fF on vctrl, 59 fF on vbp |

Line delay at vctrl = vdda, from ph0's crossing to ph16's (line_alone in the signoff run of `make layout` and, for the schematic, `signoff sim --schematic`). The element delay is the mean from ph4 to ph12 of the same bench:

| Corner | Schematic | Extracted | Element, extracted |
|---|---|---|---|
| tt | 1.27 ns | 2.26 ns | 144 ps |
| ss_cold | 1.64 ns | 3.01 ns | 193 ps |
| ff_hot | 1.09 ns | 1.88 ns | 120 ps |

The row line_short_enough holds the line to 0.8 of the 4 ns period at vctrl = vdda, so the loop always starts short of one period. The schematic figures are without any wire load, since the element's 3 fF estimate is gone (see below). The extracted line is about 75% slower than the bare schematic, and at ss_cold it has 6% of margin left.

The DLL lock bench at tt on the extracted line is in the table below, against the CI run of 05a2028 on the schematic line (lock, tt), which still had the 3 fF estimate inside the element.

| Row | Limit | Schematic (CI of 05a2028) | Extracted line |
|---|---|---|---|
| Start-up | 50 ns | 3.48 ns | 8.91 ns |
| Lock time | 400 ns | 164.6 ns | 208.5 ns |
| Locked periods | 0.9 to 1.1 | 1.002 | 1.005 |
| Static phase error | +-20 ps | +8.7 ps | +16.4 ps |
| Slot DNL | 30 ps | 8.1 ps | 15.9 ps |
| Slot INL | 30 ps | 8.1 ps | 15.9 ps |
| up/dn overlap | 150 ps | 135.9 ps | 133.2 ps |
| locked after the lock time | 0 to 50 periods | 16.2 | 9.1 |
| locked falling once risen | 0 | 0 | 0 |
| CPU time | | 6.5 min | 7.9 min |

The same bench on the extracted line at the corners where the schematic is weakest and strongest:

| Row | ss_cold, schematic (CI of 05a2028) | ss_cold, extracted | ff_hot, schematic (CI of 05a2028) | ff_hot, extracted |
|---|---|---|---|---|
| Lock time | 220.6 ns | not settled by 321 ns | 140.5 ns | 160.5 ns |
| Static phase error | +20.2 ps | -26 ps at the end, still closing | +2.7 ps | +6.6 ps |
| Slot DNL, INL | 19.0, 19.0 ps | not measured | 4.3, 5.2 ps | 6.0, 7.0 ps |
| CPU time | | 7.4 min | | 7.3 min |

At ss_cold the extracted line starts at 0.75 of a period, and vctrl is still at 1.02 V and falling at the end of the run. The phase error of the last period, taken from the run's waveforms with the bench's own edge code, is -26 ps and closes by about 15 ps a period, so the lock bench's post-processing fails with "the phase error has not settled". The line's slope there, and so the loop gain, was not measured. The bench ends at 321 ns so that the whole macro can take over, which is shorter than the 400 ns that the lock time may take.

These lock runs predate the pump rework and ran under the 50 ps step cap; what the loop gives on the extracted line now is in signoff/pending (extracted_line).

The extracted runs are `signoff sim signoff/listra.toml lock --corner CORNER` with the line's layout key set, so the line is the extracted netlist and every other block its schematic. Start-up takes longer because the first edge has to travel a slower line. The slot DNL and INL are the static phase error, which the last slot carries. The extracted line costs about 20% more CPU time.

## Problems met and fixed

**Wire load three times the estimate.** The schematic element carried 3 fF of estimated wire on each output. The first drawing had the two halves side by side rather than mirrored, 22 um tall columns on a 9 um pitch, and 0.32 um tracks on a 0.6 um pitch. Its extraction gave about 9.3 fF of wire on every phase, 3.5 fF of it between the p and n of the same phase, which counts twice because they switch in opposite directions. The line then took 2.89 ns at tt and 3.64 ns at ss_cold at vctrl = vdda (line_alone, extracted), above the 3.2 ns row. It was brought back in four steps. The capacitances come from Magic's extraction of each step and the line delay from line_alone at ss_cold on it:

| Step | p to n of a phase | ph5p wire | Line at ss_cold |
|---|---|---|---|
| first drawing | 3.5 fF | 9.5 fF | 3.64 ns |
| p and n phase wires spread, tracks reordered | 2.7 fF | 8.9 fF | not run |
| element mirrored, 8 um pitch | 2.0 fF | 8.7 fF | 3.41 ns |
| signal wires near minimum width | 1.9 fF | 8.0 fF | 3.25 ns |
| middle of the column cut from 4.7 to 1.8 um, tracks over the tap rings | 1.4 fF | 7.2 fF | 3.01 ns |

In the mirrored element outp and outn stay in their own halves, and the tracks are ordered so that no p and n of the same phase share a neighbour where they overlap. The first drawing's lock run at tt gave a static phase error of +17.0 ps, a lock time of 260.4 ns and slot DNL and INL of 14.5 and 14.6 ps, in 7.6 CPU minutes (lock, extracted line).

**ph0 lighter than ph16.** In the compact line ph0 carried only its own phase wire and E0's input track, 3.1 fF (p) and 2.4 fF (n), and the lock run at tt gave a static phase error of +34.0 ps and slot DNL of 31.1 ps (lock, extracted line). The PFD lines up ph16p with ph0p single-ended, and with unequal loads those two edges no longer sit at the same place against the differential crossings that define the slots. The left dummy column now gives ph0 an element's output wiring, which brings it to 5.0 and 3.8 fF and the phase error to +16.4 ps. In a trial run, not committed, the reference buffer's outputs carried 2.25 and 2.1 fF more, so that ph0 matched ph16 in all, and the phase error came to +28.3 ps (lock, tt, extracted line). Each run had settled to within a few picoseconds over its last thirty periods, so the error does not follow ph0's load alone. The rest of the +16.4 ps lies in how the PFD, the phase buffers and the reference buffer treat the two edges, which is left to the DLL.

The element's C1 and C2 (3 fF each) are removed from circuits/listra_delay_cell.spice, since the extraction replaces them and LVS refuses an ideal capacitor. Until the DLL's rows run on the extracted line, the same 3 fF sit on every phase net ph0 to ph16 in circuits/listra_dll.spice (and in the lock_detect bench, which instantiates the line itself), so the schematic DLL keeps its load. Only the dummy element's own output lost its estimate.

**Dummies kept by LVS.** Dummy devices with their gates on vctrl or vbp and their drains and sources on a rail are not dropped as shorted, and LVS counted one more device of each kind. The dummy starving gates now sit on the rails like the rest, and the bias lines stop at the last element and leave on metal3 over the dummy columns.

## Not done

The layout has no LEF, which an analog block does not need here, and no resistance extraction, so the bias lines are ideal wires. Antenna rules are not run. The rest of the DLL (reference buffer, phase buffers, PFD, pump, bias) is still simulated from its schematic.
