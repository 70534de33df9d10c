# Stagger chain

The stagger chain delays one caught edge to the four banks of that edge. Tap k passes k slow and 3 - k fast pairs, so neighbouring taps differ by one slow pair less one fast pair. Each tap has a chain of its own (three pairs, slow ones first), and the input drives the four chains. Every pair is two current-starved inverters built like a line element's half, with NMOS starvers on vctrl and PMOS starvers on vbps. Their starvers are the line element's (4/0.5 and 8/0.5), and the pairs are identical except for a MOS load on each node (1.02 um by 0.3 um for slow pairs, 0.535 um by 0.3 um for fast ones), so the step is the difference of two delays that both scale with the starved current, as the slot does.

vbps comes from the chain's own replica leg (an NMOS on vctrl feeding a diode PMOS, with a MIM capacitor to vdda), so the chain does not disturb the line's vbp. The four tap buffers are identical. Their first stage is sized as a pair input, so the last pair of every chain sees the same load, and the second drives sixteen latch clocks and the bank wire.

| Port | Direction | Description |
|---|---|---|
| in | input | caught edge from listra_edge |
| tap0 to tap3 | output | bank clocks, tap k about k x 62.5 ps after tap 0 |
| vctrl | input | loop control voltage (gates only) |
| vdda, vss | supply | timing supply and ground |

## Results

Schematic, benches/stagger.sp: input through 50 ohm with a 50 ps edge, each tap loading a real bank (sixteen listra_latch). Delays are from the input to each tap at half supply, in ps. The nominal point is vctrl = 0.874 V, the line's lock at tt in the lock bench.

| Corner | vctrl (V) | tap0 | tap1 | tap2 | tap3 | steps | slow pair | fast pair |
|---|---|---|---|---|---|---|---|---|
| tt | 0.874 | 774 | 835 | 895 | 962 | 61, 60, 67 | 250 | 190 |
| tt | 0.85 | 852 | 923 | 992 | 1070 | 71, 69, 78 | 283 | 213 |
| tt | 0.90 | 711 | 764 | 817 | 874 | 53, 53, 57 | 222 | 170 |
| tt | 0.95 | 631 | 674 | 717 | 764 | 43, 43, 47 | 189 | 146 |

At tt the slow pair takes 250 ps at 0.874 V, exactly where the line locks, and the mean step there is 62.7 ps. The third step is about 6 ps longer than the other two, because tap 3's buffer sees the slower edge of a slow pair.

At the other corners we interpolated, from the same sweep, the vctrl at which the slow pair takes 250 ps and the mean step there:

| Corner | vctrl for 250 ps (V) | mean step (ps) | fast/slow |
|---|---|---|---|
| ss_cold | 0.94 | 57 | 0.78 |
| ss_hot | 0.92 | 58 | 0.77 |
| ff_cold | 0.86 | 66 | 0.75 |
| ff_hot | 0.83 (extrapolated) | 66 | 0.75 |

The budget is 62.5 ps within 10%, so the slow corners sit near its edge. The fast pair is a larger share of the slow pair at ss than at ff, which suggests that the load devices and the switch devices' own capacitance do not scale alike. How well the step tracks the slot also depends on the line's element, which has the same starvers but another load, and only the lock bench at each corner will show it.

## Steps on live phases

The convert bench times both chains' taps at every start and stop of the whole macro, with the banks firing on live phases (stagger_step_error_ps, the row stagger_step). In the CI of 90526e6 the largest step error is 14.1 ps at tt, 13.5 ps at ss_cold, 7.0 ps at ss_hot, 15.8 ps at ff_cold and 10.3 ps at ff_hot, against 6.25 ps (schematic). Under the loops' step control (CI of 58b2233) it is 14.29, 13.30, 7.16, 16.63 and 10.35 ps. Two things show in the steps that the bench prints. The first step is short at four corners (48 to 61 ps at tt, 47 to 56 ps at ff_cold; 56 to 64 ps at ss_hot) and the third long at tt and ss (62 to 76 ps), so the chain's own sizing is off by 5 to 10 ps once its banks and their clock-pulse generators are its load. On top of that each step moves by up to 17 ps from one edge to the next (ff_hot's third step, 52.6 to 70.0 ps), with the same chain and the same bias, which points at the firing banks' supply current and kickback while the next tap is on its way. The chain has not been resized for this, and no attempt is recorded yet.

## Design failures met

With starvers of 2/0.5 and 4/0.5 and loads of 2 um and 1 um, the slow pair took 886 ps and the fast one 556 ps at tt and 0.9 V. Even unloaded, a pair took about 226 ps, so no load could give a 187.5 ps fast pair at that bias. We doubled the starvers and cut the loads to 0.81 um and 0.46 um (by 0.5 um), which gave 249 and 189 ps at 0.9 V. The line then locked at 0.874 V, where that slow pair takes about 284 ps (interpolated from the sweep), so the loads went to 1.02 um and 0.535 um by 0.3 um, which give 250 ps and 190 ps there.
