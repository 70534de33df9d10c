* LISTRA replica bias and start-up
.subckt listra_bias vctrl vbp rst_n harmonic short hold vdda vss

* replica, one element's starving pair
* Full size rather than scaled down, so vbp follows vctrl within a period
* despite the 34 starving gates it carries.
XNR vbp vctrl vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPR vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* release timer
* The timer node charges from a copy of the replica current against a fixed leak. It
* therefore stays low while the supply ramps, while rst_n is low, and whenever the
* replica current falls below about a quarter of its locked value.
XPT timer vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNL timer vdda vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNC timer rstb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* A harmonic lock clears the timer through a copy of XNC, as rst_n does, so the
* loop restarts from vctrl = vdda only after a full timer charge. Released at once,
* it would meet the PFD with a line just short of 1.14 periods, where the PFD may
* pair the wrong edges.
XNH timer harmonic vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCT timer vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* reset input
XPI rstb rst_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.42 ps=2.42
XNI rstb rst_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* timer read as logic
XP1 timer_low timer vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.42 ps=2.42
XN1 timer_low timer vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* minimum here and on the set side: static logic that moves once a period at most
XP3 timer_ok timer_low vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XN3 timer_ok timer_low vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* hold, set by a discharged timer or a harmonic, cleared by a charged timer with the line short
* set side: start_b = NOR(timer_low, harmonic, hold)
XSP1 start_s1 timer_low vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSP2 start_s2 harmonic start_s1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSP3 start_b hold start_s2 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSN1 start_b timer_low vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSN2 start_b harmonic vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSN3 start_b hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* clear side: hold = NOR(timer_ok AND short, start_b)
* 0.84 in the series paths, like XP1 before it: hold drives about ten gates
XRP1 release_s start_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.42 ps=2.42
XRP2 hold timer_ok release_s vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.42 ps=2.42
XRP3 hold short release_s vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.42 ps=2.42
XRN1 hold timer_ok release_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.42 ps=2.42
XRN2 release_n short vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.42 ps=2.42
XRN3 hold start_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* complement for the pull-up
XP2 holdb hold vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.42 ps=2.42
XN2 holdb hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* vctrl to vdda while held: stronger than the full pump current
XPH vctrl holdb vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
