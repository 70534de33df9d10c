# PFD release at every corner, and the switch drivers

The release bench (benches/pfd_release.sp) counted 150 to 175 wrong pairings at ss over 64 releases, and the row ran at tt only. Two things were wrong. The bench judged up at the switch driver, whose weak pull-up (0.42/1.68) reached only 0.7 to 0.85 V within the overlap pulse at ss, below the checker's mid-rail level. And the sweep's start-up case used a 3.2 ns line, where the line at vctrl = vdda is 1.65 ns at tt and shorter at ff.

## Bench

The bench now judges the pairing at the flip-flop outputs (upq and dnq), where the detector decides. It writes the four switch gates too, and listra.pfd_release prints the smallest swing of any of them over any right pair as switch_swing_pct, a percentage of the supply.

Each corner runs at its own locked vctrl and starts its sweep from its own shortest line. The deck tells the corners apart by supply and temperature and takes both values from this table:

| Corner | Locked vctrl (V) | Shortest line (ps) |
|---|---|---|
| tt | 0.875 | 1645 |
| ss_cold | 0.917 | 2163 |
| ss_hot | 0.882 | 2125 |
| ff_cold | 0.879 | 1303 |
| ff_hot | 0.850 | 1391 |

The locked vctrl is the mean over the last 32 ns of the lock bench (run a3 of doc/notes/pump_margin.md, schematic). The shortest line is the line at vctrl = vdda with the reference buffer and all 34 phase buffers, from buffered ph0 to buffered ph16 (development deck, schematic). A first version measured it inside the bench, but the line then stayed in every one of the 80 transients and the run at tt would have taken about 40 CPU minutes. The table must be renewed when the line, its buffers or the pump change.

The release is swept over one period in 16 steps for line delays of the shortest line, the midpoint between it and one period, 3.94 ns, 4 ns and 4.06 ns, 80 releases in all. The row pfd_wrong_pairings now holds at every corner.

The check in listra.pfd_release took the ref edge nearest to each fb edge as its partner. That is wrong for a line shorter than half a period, which at tt and ff the shortest line is (1.30 to 1.65 ns): the PFD then rightly pairs fb n with ref n+1 and gives dn, and the check counted 88 wrong pairings at tt, all of them at the 1645 ps line. fb now belongs to the first ref edge after it, or to one up to 0.5 ns before it (a slightly slow line), and the tests cover a line of 0.4 periods both ways.

## Switch drivers

The up switches are PMOS with their sources near 1.05 V, so at a mid-rail crossing of up and upb both are off, and the charge on their common node then goes to the dump node. The committed drivers are still the old ones, whose weak pull-up (0.42/1.68) keeps one switch on by making the other slow to turn off. They leave up short of the rail within a short pulse at ss, so the requirement that the up drivers finish their swing within the shortest pulse is not met. Timed drivers with full-strength stages were built and tried (attempts below), and they made the loop wander, so they were taken out again.

The timed drivers kept one switch of each pair on by timing: upb = NOR(upq_f, up) drove the PMOS switch to vctrl and up came from three inverters after upq_b; dn = NAND(dnq_b, dnb) drove the NMOS switch to vctrl and dnb came from two inverters after dnq_b. In the development deck (one aligned release at each corner's estimated locked vctrl, schematic) the gates reached 1.68 V or more at ss (up) and within 0.13 V of ground (upb), and at no instant were both up switch gates above 0.55 V or both dn switch gates below 0.55 V.

The release bench showed where they fell short. When one flip-flop is 60 ps ahead, the other one's output is a short pulse with slow edges, and the dump switch of its pair, whose window is that pulse less about two stages, barely moves. At tt with the line at 4.06 ns, dn's pulse at dnq was 98 ps wide at mid-rail, dn's gate was above mid-rail for only 25 ps, and dnb never fell below 0.9 V (switch_swing_pct 25%; 19.2 to 72.7% over the corners). The lagging pair's current then splits between vctrl and the dump node for the whole pulse, and how much of it reaches vctrl depends on the phase difference in a way that is far from linear near lock. In the lock bench this gave limit cycles and jumps of the phase error (runs a2 to a5 of doc/notes/pump_margin.md), and the old drivers with everything else unchanged settle cleanly (run a6). A driver for the dump switch that does not lose two stages of a short pulse is the open step.

## Attempts

1. Delay d of two small inverters on upq_b, up = NOR(upq_b, upq_bd), upb = AND(upq_b, upq_bd), all from the old slow upq. up never rose: the window for it is the pulse less d and less the chain's own delay, and with upq rising over 150 ps nothing was left (development deck, tt and ss).
2. A cross-coupled pair (upb = NOR(upq, up), up = NOR(upq_b, upb)) through two inverters each. The chain was too slow for a 130 ps pulse at ss_hot: upb reached only 1.10 V and up did not rise.
3. The same after the flip-flop outputs were sharpened (doc/notes/pfd_overlap.md), with delay taps of one stage: upb and dn swung fully, but up reached 0.30 V and dnb stayed near 1.6 V at ss_hot, because their windows were the pulse less two stages.
4. The form described above: the switch to vctrl driven by a gate that closes the interlock, the dump switch by a plain chain. It swings fully for aligned edges but not on the lagging side, and it made the loop wander; the old drivers were restored.

## Results

pfd_release, schematic, with the timed drivers (the figures below were not run again with the old drivers, which load upq and dnq a little less; the pairing is decided before the drivers).

| Corner | Shortest line | Releases | Pairs | Wrong | Overlap max | Overlap min | Swing | CPU |
|---|---|---|---|---|---|---|---|---|
| tt | 1645 ps | 80 | 278 | 0 | 107.0 ps | 96.9 ps | 25.0% | 252 s |
| ss_cold | 2163 ps | 80 | 281 | 0 | 130.5 ps | 120.9 ps | 72.7% | 268 s |
| ss_hot | 2125 ps | 80 | 281 | 0 | 142.8 ps | 127.9 ps | 19.2% | 296 s |
| ff_cold | 1303 ps | 80 | 276 | 0 | 78.5 ps | 72.6 ps | 51.1% | 312 s |
| ff_hot | 1391 ps | 80 | 277 | 0 | 91.9 ps | 82.7 ps | 23.5% | 342 s |

With the old drivers restored, tt gives 80 releases, 278 pairs, 0 wrong, an overlap of 96.0 to 105.0 ps and a switch swing of 35.5% (269 s); the other corners were not run again with them. The CI of 90526e6 ran the old drivers at every corner: 0 wrong pairings at all five, an overlap of 71.7 to 140.2 ps and a smallest switch swing of 23.4% (ss_cold) to 40.2% (ff_hot), 4.0 to 4.5 CPU minutes a corner (schematic).

The tt figures of the table are the post script of this commit run again on the waveforms of the run, which had counted the 88 pairings of the 1645 ps line as wrong under the old rule. The run takes 4.2 to 5.7 CPU minutes a corner, against 3.7 at tt before, for its 80 releases instead of 64.
