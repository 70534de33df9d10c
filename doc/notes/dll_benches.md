# DLL benches on the macro's loads

The lock deck (benches/lock.sp, convert's first run) and the mismatch bench (benches/line_mismatch.sp) simulate the DLL with the loads that the rest of the macro puts on it, from benches/macro_loads.spice: both catches armed and idle, both stagger chains on vctrl and vdda, and on every buffered phase the input side of its eight latches. The supply comes through 0.5 ohm, as in the whole macro. The lock deck was a bench of its own until the DLL's rows moved to convert's first run, so that it runs once a corner.

## Latch inputs as load

An idle latch loads its phase buffers through its input pair, whose tail is off and whose drains are precharged to vdda. listra_latch_input holds exactly those devices of listra_latch (tail, input pair, the regenerative pair's sources and the precharge devices) with the same sizes, seven devices against the latch's 25. The benches load each phase with one instance of it at m = 8, and the two stagger chains with one instance at m = 2. Idle loads that are alike need no mismatch of their own, and one instance costs the CPU time of one.

| Lock deck, 40 ns at tt | CPU |
|---|---|
| eight instances of 17 latch inputs, two stagger chains | 72 s |
| the same without the stagger chains and catches | 53 s |
| one instance of eight latch inputs a phase | 35 s |

(development runs of the lock deck, schematic/tt, three side by side)

With both merges the lock bench takes 4.6 CPU minutes at tt for 301 ns without the lock detector (`signoff sim`, schematic/tt), against 12 minutes for the old bench with 136 whole latches that also fired them. Its figures did not move with the merge (phase error 10.84 and 10.83 ps, slot INL 10.36 and 10.35 ps). The lock detector adds about a fifth (doc/notes/lock_detect.md). The run now ends at 321 ns, so that locked has risen before convert hands the state over at the slowest corner.

The macro's loads moved the lock figures at tt: lock time from 136.6 to 164.6 ns and static phase error from +19.1 to +10.8 ps (lock bench, schematic/tt, before the lock detector). The stagger chains' starving gates add about a quarter to vctrl's capacitance, which lowers the loop gain, and the phase buffers see the supply resistance.

## Mismatch samples

A mismatch sample starts from an operating point with vctrl at the tt lock value and the release timer charged, and runs 120 ns; the loop settles after about 75 ns and the last eight periods are measured. Besides the slot INL it prints each sample's static phase error and the INL of the line's own sixteen slots (ph0 to ph16 against their mean), which leaves the phase error out. A sample takes 1.9 CPU minutes (two samples side by side, schematic/tt).

We tried to skip the operating point with `uic`. Every node without an initial value then starts at 0 V: the supply behind its resistor, vbp, the pump's dump node and its mirrors. In the first attempt the `.ic` line had also been lost, and the loop started from power-up and was nowhere near lock after 120 ns (slot INL 1.4 ns). With the supply, vctrl, vbp and the timer set, the loop still fell to -450 ps of phase error in the first periods and had not settled after 80 ns, and one sample read 42.8 ps where the settled figure is 33.5 ps. The operating point costs less than the settling it saves, so the bench keeps it.
