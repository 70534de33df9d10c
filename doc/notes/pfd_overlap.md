# PFD overlap at the slow corners

The lock bench measured an up/dn overlap at the flip-flop outputs of 188.4 ps at ss_cold and 199.2 ps at ss_hot against the 150 ps row, with 108.6 to 135.9 ps at the other corners (CI of 05a2028, schematic). The note on the detector (doc/notes/listra_pfd.md) blamed the plain gates of the starved reset loop.

## Where the time went

A development deck (the PFD release bench cut to one aligned case, ref and fb both with 60 ps edges, the overlap and its three parts measured at mid-rail) split the overlap at ss_cold and vctrl = 0.915 V into 71 ps from upq rising to both_b falling, 80 ps from both_b to clear rising and 39 ps from clear to upq falling (190.5 ps in all, against 188.4 ps in the lock bench). At tt the parts were 61, 55 and 35 ps.

Two findings decided the fix:

- The starvers did almost nothing. Removing the 80 um PMOS starver of clear took 5 to 7 ps off, the two 40 um clear starvers of the flip-flops under 1 ps, and the 40 um starver of the AND gate about 6 ps. At these widths they hardly starve, so the overlap never followed the slot, and they loaded vctrl and vbp with about 1 pF of gate.
- upq and dnq rose slowly, from 10% to 90% in about 150 ps at tt, through the slave NAND's two series 1.26 um PMOS. Much of the first part above is that ramp, and every gate after it is slow on such an input.

## Attempts

Development deck, schematic, vctrl 0.874 V (tt), 0.915 V (ss), 0.878 V (ff_cold) and 0.859 V (ff_hot); each sweep of five corners takes under a minute.

| Step | Change | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| start | as committed | 150.4 | 190.5 | 189.4 | 119.5 | 132.4 |
| 1 | clear's PMOS starver removed | 145.0 | 183.3 | 183.1 | 115.5 | 128.0 |
| 2 | and clear's pull-ups 2.52 to 5.04 um | 137.9 | 171.9 | 175.5 | 107.6 | 118.7 |
| 3 | and the flip-flops' clear starvers removed | 137.2 | 171.2 | 174.7 | 107.1 | 117.9 |
| 4 | and the slave NAND's pull-ups 1.26 to 2.52 um, its clear pull-down 0.84 to 1.68 um | 125.3 | 153.4 | 159.9 | 97.5 | 108.1 |
| 5 | and the AND gate's starver removed, clear's pull-ups 7.56 um | 118.9 | 144.6 | 153.2 | 92.6 | 104.1 |
| 6 | and the AND gate's NMOS 1.26 to 1.68 um, first output inverters 1.68/0.84 | 114.4 | 140.0 | 145.0 | 90.2 | 100.2 |
| 7 | and the slave pass gates 0.42 to 0.84 um, slave pull-ups 5.04 um, timed switch drivers | 102.9 | 122.7 | 133.1 | 79.2 | 91.6 |

Overlap in ps. In step 4 a first try changed only one of the two slave pull-ups, which made the loop asymmetric; the table gives the symmetric result.

The switch drivers of step 7 were later taken out again (doc/notes/pfd_release_corners.md). With the reset loop of step 7 and the old drivers, the lock bench gives 79.4 to 129.6 ps over the five corners (run a6 in doc/notes/pump_margin.md, schematic).

## What it costs

The overlap no longer follows the slot at all: it is the delay of plain gates, 79 to 133 ps over the corners in the deck. The row asks only for at most 150 ps. A shorter pulse is harder on the switch drivers, though, and at ff their lagging side finishes its swing even less (doc/notes/pfd_release_corners.md). vctrl loses about 0.5 pF of gate and vbp about 0.35 pF, which raises the loop gain by about a tenth. The ports vctrl and vbp of listra_pfd are kept, unconnected inside, so that the DLL and the benches need not change.
