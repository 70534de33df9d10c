* LISTRA latch bank
.subckt listra_bank clk in0p in0n in1p in1n in2p in2n in3p in3n in4p in4n in5p in5n in6p in6n in7p in7n in8p in8n in9p in9n in10p in10n in11p in11n in12p in12n in13p in13n in14p in14n in15p in15n in16p in16n
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdda vss
X0 pclk in0p in0n q0 vdda vss listra_latch
X1 pclk in1p in1n q1 vdda vss listra_latch
X2 pclk in2p in2n q2 vdda vss listra_latch
X3 pclk in3p in3n q3 vdda vss listra_latch
X4 pclk in4p in4n q4 vdda vss listra_latch
X5 pclk in5p in5n q5 vdda vss listra_latch
X6 pclk in6p in6n q6 vdda vss listra_latch
X7 pclk in7p in7n q7 vdda vss listra_latch
X8 pclk in8p in8n q8 vdda vss listra_latch
X9 pclk in9p in9n q9 vdda vss listra_latch
X10 pclk in10p in10n q10 vdda vss listra_latch
X11 pclk in11p in11n q11 vdda vss listra_latch
X12 pclk in12p in12n q12 vdda vss listra_latch
X13 pclk in13p in13n q13 vdda vss listra_latch
X14 pclk in14p in14n q14 vdda vss listra_latch
X15 pclk in15p in15n q15 vdda vss listra_latch

* ph16 latch, output unused
* It gives ph16's buffers the same load as every other phase, clocked or not.
X16 pclk in16p in16n q16 vdda vss listra_latch

* clock pulse
* The latches fire on the tap's rise and return to precharge once their
* decisions are held by their output latches, about 1 ns later at tt. A
* fired latch loads its phase with 10.3 fF against 3.84 fF idle, so
* without the pulse the start's banks would hold that load on every phase
* until disarm, and the stop's banks would sample slower phases.
* delay of the pulse
* Each stage is slow only in the direction that the tap's rise takes
* through it and fast back, so the chain is ready again within a few
* hundred ps of the tap's fall.
XD1P d1 clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XD1N d1 clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XD2P d2 d1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XD2N d2 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XD3P d3 d2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XD3N d3 d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* NAND of the tap and its delayed inverse, 2 um a device, about a third of
* the driver that it feeds
XGP1 pclkb clk vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGP2 pclkb d3 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGN1 pclkb clk gx vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGN2 gx d3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* clock driver, as strong as the stagger chain's tap buffer
XCP pclk pclkb vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCN pclk pclkb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* estimated wire load, clock spine across seventeen latches
Cclk pclk vss 21f
.ends
