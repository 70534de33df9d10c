* LISTRA replica bias and start-up
.subckt listra_bias vctrl vbp rst_n hold vdda vss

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
XCT timer vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* reset input
XPI rstb rst_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.42 ps=2.42
XNI rstb rst_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* hold and its complement
XP1 hold timer vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.42 ps=2.42
XN1 hold timer vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP2 holdb hold vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.42 ps=2.42
XN2 holdb hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* vctrl to vdda while held: stronger than the full pump current
XPH vctrl holdb vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
