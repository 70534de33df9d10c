* LISTRA charge pump and loop capacitor
.subckt listra_cp up upb dn dnb trim0 trim1 trim2 trim3 vctrl dump vbp vdda vss

* reference, about 1/20 of an element's current
* Small mirror gates and this current keep the pump bias within a period of vctrl.
XPB1 nb vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNB1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cascode biases, diodes at high current density
XPB2 nbc vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNB2 nbc nbc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNB3 pbc nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB3 pbc pbc vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* up source bias, same length as the legs
XNB4 pb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB4 pb pb vdda vdda sky130_fd_pr__pfet_01v8 w=4.15 l=1 ad=1.2 as=1.2 pd=8.88 ps=8.88

* dn source, 4x the reference
XND ndn nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNDC ndc nbc ndn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNDS vctrl dn ndc vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNDD dump dnb ndc vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* up source, 0.85 of dn plus legs of 2, 4, 8 and 16%
XPU nup pb vdda vdda sky130_fd_pr__pfet_01v8 w=17.85 l=1 ad=5.18 as=5.18 pd=36.28 ps=36.28
XPT0 nt0 pb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPT1 nt1 pb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPT2 nt2 pb vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
XPT3 nt3 pb vdda vdda sky130_fd_pr__pfet_01v8 w=3.36 l=1 ad=0.974 as=0.974 pd=7.3 ps=7.3
XPE0 nup trimb0 nt0 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPE1 nup trimb1 nt1 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPE2 nup trimb2 nt2 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPE3 nup trimb3 nt3 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPUC npc pbc nup vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Switch widths are set by the charge each pair passes in a 120 ps pulse, not by
* strength. Around each edge both PMOS switches are briefly off, and what npc
* stores then leaks to dump, so the up pair stays small.
XPUS vctrl upb npc vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPUD dump up npc vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* trim inputs
XPI0 trimb0 trim0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNI0 trimb0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPI1 trimb1 trim1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNI1 trimb1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPI2 trimb2 trim2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNI2 trimb2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPI3 trimb3 trim3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNI3 trimb3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* loop capacitor, about 2 pF
XCL vctrl vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31

* estimated wire load
CW dump vss 5f
.ends
