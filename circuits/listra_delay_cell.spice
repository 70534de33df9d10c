* LISTRA delay element
.subckt listra_delay_cell inp inn outp outn vctrl vbp vdda vss

* inn side, drives outp
* starving devices long for output resistance and matching; PMOS twice the NMOS width for equal current at vbp
XPS1 sp1 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* switches at minimum length, small so the phase nets carry little gate
XPW1 outp inn sp1 vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XNW1 outp inn sn1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 4/0.5 gives 104 ps at vctrl = vdda and 250 ps near 0.875 V at tt; 2/0.5 needed vctrl near 1.1 V
XNS1 sn1 vctrl vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* inp side, drives outn
XPS2 sp2 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPW2 outn inp sp2 vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XNW2 outn inp sn2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNS2 sn2 vctrl vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* back-to-back keepers, weak against the starved drivers
* Minimum width at 0.5 um keeps the two outputs complementary. At 0.3 um they
* fought the drivers below vctrl = 1 V and the delay climbed to 734 ps at 0.9 V.
XPK1 outp outn vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNK1 outp outn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPK2 outn outp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNK2 outn outp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends
