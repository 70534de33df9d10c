# Phase-frequency detector

The PFD is the usual tri-state detector: a flip-flop on ref (buffered ph0p) raises up, a flip-flop on fb (buffered ph16p) raises dn, and once both are high a reset loop clears them. up raises vctrl and shortens the line. Both flip-flops are static master-slave cells with their data tied to vdda and an asynchronous clear that also forces the master, so a clear that ends while the clock is high does not set the output again.

| Port | Direction | Description |
|---|---|---|
| ref | input | buffered ph0p |
| fb | input | buffered ph16p |
| hold | input | start state, active high |
| vctrl, vbp | input | replica bias for the starved reset loop |
| up, upb | output | complementary, up asserted while ref leads |
| dn, dnb | output | complementary, dn asserted while fb leads |
| vdda, vss | supply | timing supply and ground |

## Reset loop

The overlap of up and dn is the delay of the reset loop: up and dn both high, the AND gate falls, the clear rises, and the flip-flop outputs fall. Each of these three transitions is starved on the replica bias. The AND gate's falling output and the flip-flops' clearing pull-downs pass an NMOS with its gate on vctrl, and the clear's rising output passes a PMOS on vbp. Plain gates outside this path add only their fast edges, so the overlap follows the slot when the corner moves vctrl. The AND gate's NMOS stack is split into two halves with the inputs in swapped order, so up and dn see the same load.

The upb and dnb outputs go through a pass gate and one inverter, and up and dn through two inverters, so each pair crosses at nearly the same instant at the steering switches.

## Start state

While hold is high both flip-flops are cleared. After hold falls, a flip-flop on fb notes the first fb edge, and a flip-flop on ref then takes the release on the next ref rising edge. At start-up the line runs at vctrl = vdda, its delay is at most 0.8 T, and that ref edge is at least 0.8 ns from every fb edge. The release is delayed by about 0.6 ns (two long-channel inverters) before it lets the flip-flops go. The first edge after the release is then fb edge n and the next ref edge is n + 1, so the detector always compares fb edge n with ref edge n + 1 (a fast line gives dn). The delay also covers a line that is slightly slow: fb up to about 0.5 ns after a ref edge still pairs with that ref edge rather than with the next one.

## Results

Schematic, benches/pfd_release.sp with the post listra.pfd_release. ref and fb are 250 MHz edges through 50 ohm with 60 ps edges. vctrl is 0.874 V at tt (the line's lock in the lock bench) and vbp comes from a replica leg in the bench. The release of hold is swept over one period in 16 steps, for line delays of 3.2 ns (start-up), 3.94 ns, 4 ns and 4.06 ns. overlap_ps is the largest overlap of all right pairs and comes from the aligned case.

| Corner | vctrl (V) | releases | pairs_checked | wrong_pairings | overlap_ps | overlap_min_ps |
|---|---|---|---|---|---|---|
| tt | 0.874 | 64 | 221 | 0 | 128.9 | 102.6 |
| ss_cold | 0.974 | 64 | 221 | 0 | 148.4 | 111.1 |
| ss_hot | 0.970 | 64 | 221 | 0 | 149.1 | 107.4 |
| ff_cold | 0.878 | 64 | 221 | 0 | 105.6 | 85.1 |
| ff_hot | 0.859 | 64 | 221 | 0 | 114.5 | 88.7 |

At the other corners vctrl was set (signoff sim ... --at vctrl_bias=V) to where an earlier sizing of the stagger chain's slow pair took 250 ps, which stands in for the line's locked vctrl until the lock bench gives it. The overlap then stays within the 150 ps budget, only just at ss, and moves by about 15% either way, because the plain parts of the three gates in the loop do not track the starved current.

## Design failures met

The first reset loop was a plain NAND, two starved inverters and a plain NAND3 into plain NOR clears. At tt and vctrl = 0.9 V the overlap was 530 ps, since the starved inverters were slow at this bias and the heavily loaded NAND3 and NOR added about 250 ps of their own. The fix moved the starving into the three transitions of the loop itself (see above) and widened the starving devices (14 um NMOS, 28 um PMOS), which gave 127 to 130 ps with ref and fb 60 ps apart. With ref and fb aligned, as at lock, the overlap was 148 ps, so the bench gained a line delay of exactly one period and the starvers went to 24 um.

At ss_cold (vctrl = 0.974 V) with ref and fb aligned, up and dn pulsed a second time about 1.1 ns after each right pair, 88 extra pairs over the 64 releases. The clear pulse ends as soon as up and dn fall, and at ss_cold that was too short for the master's NAND path to flip the master while the clock was still high, so the master kept its 1 and set the slave again once clear fell. An NMOS on clear now pulls the master node down directly. The check in listra.pfd_release counted those pairs as right at first, since each had the right lead, and it now also counts a second pair in one period as wrong.

The extra NMOS loads clear, and the overlap at alignment grew to 138 ps at tt and 161 ps at ss_cold with 24 um starvers. We widened them to 40 um (80 um for the PMOS), which gives 127 ps at tt and 149 ps at ss_cold for aligned edges.

## Open points

With 12 um starvers, dn fell about 27 ps after up when dn had led by 0.8 ns (start-up case), and up fell about 13 ps after dn when fb trailed by 60 ps. The flip-flop that was set first falls last. With aligned edges the two fall together to within 1 ps (tt), so the effect near lock should be small, but the lock bench's phase error will show it. The corner figures use an estimated locked vctrl and must be run again at the lock bench's value. The 40 um starvers only partly starve, so the overlap is 17% longer at ss_cold than at tt, and they put about 0.5 pF of gate on vctrl and 0.35 pF on vbp. A loop built of more, lighter starved stages would track better.

## Up switches that break before they make

The lock bench settled with a static phase error of +24.5 ps at tt against the 20 ps limit (lock, schematic/tt). About half of it was up charge lost in the pump: the PMOS steering pair's sources sit near 1.05 V, so a switch conducts only with its gate well below that, and around each edge of the short up pulse both switches were off for a while. npc then rose, and its charge went to the dump node after the pulse (doc/notes/listra_dll.md). The up pair's last driving stages were 1.68/0.84 inverters, whose rising and falling edges were about equally fast.

Fix: those two stages are now 0.42/1.68, a strong pull-down and a weak pull-up. A PMOS switch turns on as its gate falls, so the switch taking the current turns on before its partner turns off. The node between them (npc) was not probed after the change; the evidence is the phase error below. The dn pair, NMOS switches driven by the same kind of stages, was left as it was. On a development deck (the lock deck with each bank's inputs replaced by 31 fF on each buffered phase, schematic) the static phase error moved from +25.0 ps to -3.7 ps at tt, with slot DNL 4.3 ps and INL 7.0 ps, and to +17.0 ps at ss_cold and -7.3 ps at ff_cold. The pump's ratio still drifted with vctrl and corner, which the next change fixed (doc/notes/pump_ratio.md); with both, the lock bench gives +19.1 ps at tt and +2.7 to +17.8 ps at the other corners (`signoff run`, schematic), and every figure is in the README.

