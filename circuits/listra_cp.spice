* LISTRA charge pump and loop capacitor
.subckt listra_cp up upb dn dnb trim0 trim1 trim2 trim3 vctrl dump vbp vdda vss

* reference, four copies of the old 0.63/0.5 device, about 1/3 of an element's
* current. Four times the old reference on four diode units keeps every unit's
* current, and the bias nodes follow vctrl about four times faster.
XPB1 nb vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.63 l=0.5 m=4 ad=0.183 as=0.183 pd=1.84 ps=1.84
* The kit models each width apart, so the dn and up mirrors are built of equal
* unit devices (m=), and every reference diode is cascoded like its output:
* up/dn at code 8 is 0.99 over vctrl 0.85 to 0.95 V (benches/cp_ratio.sp,
* schematic/tt). XNB1C is four units of XNDC's kind at the current of four:
* same density, so XNB1's drain sits where XND's does.
XNB1C nb nbc nbx vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB1 nbx nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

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

* up source bias, same length as the legs: a cascoded diode of twenty 1/1 units
* XNB4C copies XNB1C, so XNB4 carries the reference exactly; XPB4C is eight
* units against XPUC's sixteen at half its current (mid code): same density
XNB4C pb nbc nb4x vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB4 nb4x nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB4C pb pbc pb4x vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB4 pb4x pb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 m=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* dn source, eight units of the reference diode, twice the old pump current
* (65 uA at vctrl = 0.9 V, tt), so a fixed switch charge moves the phase half as far
XND ndn nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNDC ndc nbc ndn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNDS vctrl dn ndc vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNDD dump dnb ndc vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* up source, 32 units plus trim legs of 1, 2, 4 and 8 units, all one 1/1 device,
* so every code adds the same current (1/40 of dn, 2.5%). 32 units put the mid
* code at up/dn = 1.00 (benches/cp_ratio.sp, schematic/tt, vctrl 0.9 V).
XPU nup pb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 m=32 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPT0 nt0 pb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPT1 nt1 pb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPT2 nt2 pb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPT3 nt3 pb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* leg switches in the same ratio, one 0.84/0.15 unit a unit of current
XPE0 nup trimb0 nt0 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPE1 nup trimb1 nt1 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=2 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPE2 nup trimb2 nt2 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPE3 nup trimb3 nt3 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=8 ad=0.244 as=0.244 pd=2.26 ps=2.26
* cascode: 16 units for 40 source units at the mid code, the density of XPB4C
XPUC npc pbc nup vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Switch widths are set by the charge each pair passes in a short pulse, not by
* strength. 4 um (was 2 um at half the current) keeps the switch drop, so the
* cascode stays saturated up to vctrl = 0.9 V as before.
XPUS vctrl upb npc vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPUD dump up npc vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* trim inputs
XPI0 trimb0 trim0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNI0 trimb0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPI1 trimb1 trim1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNI1 trimb1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPI2 trimb2 trim2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNI2 trimb2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPI3 trimb3 trim3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNI3 trimb3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* loop capacitor, about 4.8 pF: 2.5 times the old 31 x 31 unit for twice the
* current, since the reset loop no longer loads vctrl (doc/notes/pump_margin.md)
XCL vctrl vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m=5

* estimated wire load
CW dump vss 5f
.ends
