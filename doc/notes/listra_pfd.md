# Phase-frequency detector

The PFD is the usual tri-state detector: a flip-flop on ref (buffered ph0p) raises up, a flip-flop on fb (buffered ph16p) raises dn, and once both are high a reset loop clears them. up raises vctrl and shortens the line. Both flip-flops are static master-slave cells with their data tied to vdda and an asynchronous clear that also forces the master, so a clear that ends while the clock is high does not set the output again.

| Port | Direction | Description |
|---|---|---|
| ref | input | buffered ph0p |
| fb | input | buffered ph16p |
| hold | input | start state, active high |
| vctrl, vbp | input | not used inside; kept so that the DLL and benches need not change |
| up, upb | output | complementary, up asserted while ref is ahead |
| dn, dnb | output | complementary, dn asserted while fb is ahead |
| vdda, vss | supply | timing supply and ground |

## Reset loop

The overlap of up and dn is the delay of the reset loop: up and dn both high, the AND gate falls, the clear rises, and the flip-flop outputs fall. The loop is plain logic. It was built with starvers on vctrl and vbp so that the overlap would follow the slot, but at 40 um they hardly starved, and the overlap reached 188 to 199 ps at ss against 150 ps (doc/notes/pfd_overlap.md). The AND gate's NMOS stack is split into two halves with the inputs in swapped order, so up and dn see the same load. The vctrl and vbp ports are kept but not used inside.

The flip-flops' slave NAND has 5.04 um pull-ups, so upq and dnq rise sharply. Each drives the AND gate and the first stages of its switch drivers.

## Switch drivers

upb and dnb go through a pass gate and one inverter, and up and dn through two inverters, so each pair crosses at nearly the same instant at the steering switches. The up pair's last stages pull down hard and up weakly (0.42/1.68). A PMOS switch turns on as its gate falls, so the switch that takes the up current turns on before its partner turns off; the PMOS switches' sources sit near 1.05 V, and at a mid-rail crossing both would be off. The weak pull-up leaves up short of the rail within a short pulse at ss. Drivers that keep one switch on by timing instead, with full-strength stages, were tried and made the loop wander (doc/notes/pfd_release_corners.md), so these stay.

## Start state

While hold is high both flip-flops are cleared. After hold falls, a flip-flop on fb notes the first fb edge, and a flip-flop on ref then takes the release on the next ref rising edge. At start-up the line runs at vctrl = vdda, its delay is at most 0.8 T, and that ref edge is at least 0.8 ns from every fb edge. The release is delayed by about 0.6 ns (two long-channel inverters) before it lets the flip-flops go. The first edge after the release is then fb edge n and the next ref edge is n + 1, so the detector always compares fb edge n with ref edge n + 1 (a fast line gives dn). The delay also covers a line that is slightly slow: fb up to about 0.5 ns after a ref edge still pairs with that ref edge rather than with the next one.

## Results

The release bench, its corners and its figures are in doc/notes/pfd_release_corners.md, and the overlap's in doc/notes/pfd_overlap.md.

## Design failures met

The first reset loop was a plain NAND, two starved inverters and a plain NAND3 into plain NOR clears. At tt and vctrl = 0.9 V the overlap was 530 ps, since the starved inverters were slow at this bias and the heavily loaded NAND3 and NOR added about 250 ps of their own. The fix moved the starving into the three transitions of the loop itself (later removed, see Reset loop) and widened the starving devices (14 um NMOS, 28 um PMOS), which gave 127 to 130 ps with ref and fb 60 ps apart. With ref and fb aligned, as at lock, the overlap was 148 ps, so the bench gained a line delay of exactly one period and the starvers went to 24 um.

At ss_cold (vctrl = 0.974 V) with ref and fb aligned, up and dn pulsed a second time about 1.1 ns after each right pair, 88 extra pairs over the 64 releases. The clear pulse ends as soon as up and dn fall, and at ss_cold that was too short for the master's NAND path to flip the master while the clock was still high, so the master kept its 1 and set the slave again once clear fell. An NMOS on clear now pulls the master node down directly. The check in listra.pfd_release counted those pairs as right at first, since each had the right order, and it now also counts a second pair in one period as wrong.

The extra NMOS loads clear, and the overlap at alignment grew to 138 ps at tt and 161 ps at ss_cold with 24 um starvers. We widened them to 40 um (80 um for the PMOS), which gives 127 ps at tt and 149 ps at ss_cold for aligned edges.
