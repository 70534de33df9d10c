* LISTRA charge pump and loop capacitor
.subckt listra_cp up upb dn dnb trim0 trim1 trim2 trim3 vctrl dump vbp vdda vss

* reference, about 1/13 of an element's current
* Small mirror gates and this current keep the pump bias within a period of vctrl.
* 0.63 um (was 0.42) raises the loop gain about 1.5 times, an estimate near 0.7
* of a period at tt, so that lock at ss_hot, where the gain is lowest, comes at
* 209 ns against 400 (lock bench, schematic).
XPB1 nb vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.63 l=0.5 ad=0.183 as=0.183 pd=1.84 ps=1.84
* The kit models each width apart, so the dn and up mirrors are built of equal
* unit devices (m=; the trim legs are not), and every reference diode is
* cascoded like its output: up/dn at code 8 stays within 0.98 to 1.03 over
* vctrl 0.75 to 1 V at all five corners (benches/cp_ratio.sp, schematic).
* XNB1C is one unit of XNDC's four at a quarter of its current: same density,
* so XNB1's drain sits where XND's does.
XNB1C nb nbc nbx vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB1 nbx nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cascode biases
* XPB2 at 0.84/0.5 (was 0.42/1) lifts nbc, so the dn source's drain sits 0.15
* to 0.35 V above its saturation voltage for vctrl 0.85 to 0.9 V (it was in
* triode); XPB3 at 3/1 (was 1/1) lifts pbc, so the up source and its cascode
* stay saturated up to vctrl = 0.9 V at every corner, the highest lock point
* being 0.915 V (benches/cp_ratio.sp, schematic)
XPB2 nbc vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNB2 nbc nbc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNB3 pbc nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB3 pbc pbc vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* up source bias, same length as the legs: a cascoded diode of five 1/1 units
* XNB4C copies XNB1C, so XNB4 carries the reference exactly; XPB4C is two units
* against XPUC's eight at about a quarter of its current: same density
XNB4C pb nbc nb4x vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB4 nb4x nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB4C pb pbc pb4x vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB4 pb4x pb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 m=5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* dn source, 4x the reference: four units of the reference diode
XND ndn nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNDC ndc nbc ndn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNDS vctrl dn ndc vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNDD dump dnb ndc vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* up source, 18 units (0.9 of dn) plus trim legs. The legs keep their own
* widths, 1.3 times the first legs' so the span comes near the plan's +-15%,
* and the two largest switches grow with their legs so that their drop stays
* in proportion. Measured up/dn (benches/cp_ratio.sp, schematic, vctrl 0.75 to
* 1 V, all corners): 0.88 to 0.90 at code 0, 0.98 to 1.03 at code 8, 1.13 to
* 1.20 at code 15. 18 rather than 17 units moved the static phase error at tt
* from +21.5 to +18.7 ps and at ff_hot from -1.2 to -8.1 ps (development deck).
XPU nup pb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 m=18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPT0 nt0 pb vdda vdda sky130_fd_pr__pfet_01v8 w=0.55 l=1 ad=0.16 as=0.16 pd=1.68 ps=1.68
XPT1 nt1 pb vdda vdda sky130_fd_pr__pfet_01v8 w=1.1 l=1 ad=0.319 as=0.319 pd=2.78 ps=2.78
XPT2 nt2 pb vdda vdda sky130_fd_pr__pfet_01v8 w=2.2 l=1 ad=0.638 as=0.638 pd=4.98 ps=4.98
XPT3 nt3 pb vdda vdda sky130_fd_pr__pfet_01v8 w=4.4 l=1 ad=1.276 as=1.276 pd=9.38 ps=9.38
XPE0 nup trimb0 nt0 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPE1 nup trimb1 nt1 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPE2 nup trimb2 nt2 vdda sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
XPE3 nup trimb3 nt3 vdda sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
XPUC npc pbc nup vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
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
