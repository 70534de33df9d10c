* LISTRA latch input side, the load of one idle latch on its phase buffers
* The tail, input pair, regenerative sources and precharge of listra_latch, with
* the same sizes, for benches that load the phase buffers without deciding.
.subckt listra_latch_input clk inp inn vdda vss

* tail
XTAIL tail clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair
XINP xp inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XINN xn inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58

* regenerative pair, sources only
* With clk low its drains and gates sit at the precharged vdda, so they are tied there.
XNM vdda vdda xp vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.2 ad=0.435 as=0.435 pd=3.58 ps=3.58
XNP vdda vdda xn vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.2 ad=0.435 as=0.435 pd=3.58 ps=3.58

* precharge while clk is low
XRXP xp clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRXN xn clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends
