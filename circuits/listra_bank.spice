* LISTRA latch bank
.subckt listra_bank clk in0p in0n in1p in1n in2p in2n in3p in3n in4p in4n in5p in5n in6p in6n in7p in7n in8p in8n in9p in9n in10p in10n in11p in11n in12p in12n in13p in13n in14p in14n in15p in15n in16p in16n
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdda vss
X0 clk in0p in0n q0 vdda vss listra_latch
X1 clk in1p in1n q1 vdda vss listra_latch
X2 clk in2p in2n q2 vdda vss listra_latch
X3 clk in3p in3n q3 vdda vss listra_latch
X4 clk in4p in4n q4 vdda vss listra_latch
X5 clk in5p in5n q5 vdda vss listra_latch
X6 clk in6p in6n q6 vdda vss listra_latch
X7 clk in7p in7n q7 vdda vss listra_latch
X8 clk in8p in8n q8 vdda vss listra_latch
X9 clk in9p in9n q9 vdda vss listra_latch
X10 clk in10p in10n q10 vdda vss listra_latch
X11 clk in11p in11n q11 vdda vss listra_latch
X12 clk in12p in12n q12 vdda vss listra_latch
X13 clk in13p in13n q13 vdda vss listra_latch
X14 clk in14p in14n q14 vdda vss listra_latch
X15 clk in15p in15n q15 vdda vss listra_latch

* ph16 latch, output unused
* It gives ph16's buffers the same load as every other phase, clocked or not.
X16 clk in16p in16n q16 vdda vss listra_latch

* estimated wire load, clock spine across seventeen latches
Cclk clk vss 21f
.ends
