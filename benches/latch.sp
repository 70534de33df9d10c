LISTRA latch bank: decisions, clock to q, offset and input capacitance
.include "$ROOT/circuits/listra_bank.spice"

.param vcm = {vdda/2}

* supplies
* vdda at the corner's supply, vdd (the corner sets the parameter vdda to the same value)
Vdda vdda 0 {vdd}

* clock through 50 ohm, 40 ps edges
Vclk clksrc 0 pulse(0 {vdda} 1n 40p 40p 960p 2n)
Rclk clksrc clk 50

* inputs through 50 ohm, sign flipped between the two clocks
Vp0 sp0 0 pwl(0 {vcm+0.001} 2.5n {vcm+0.001} 2.55n {vcm-0.001})
Vn0 sn0 0 pwl(0 {vcm-0.001} 2.5n {vcm-0.001} 2.55n {vcm+0.001})
Rp0 sp0 in0p 50
Rn0 sn0 in0n 50
Vp1 sp1 0 pwl(0 {vcm-0.001} 2.5n {vcm-0.001} 2.55n {vcm+0.001})
Vn1 sn1 0 pwl(0 {vcm+0.001} 2.5n {vcm+0.001} 2.55n {vcm-0.001})
Rp1 sp1 in1p 50
Rn1 sn1 in1n 50
Vp2 sp2 0 pwl(0 {vcm+0.0025} 2.5n {vcm+0.0025} 2.55n {vcm-0.0025})
Vn2 sn2 0 pwl(0 {vcm-0.0025} 2.5n {vcm-0.0025} 2.55n {vcm+0.0025})
Rp2 sp2 in2p 50
Rn2 sn2 in2n 50
Vp3 sp3 0 pwl(0 {vcm-0.0025} 2.5n {vcm-0.0025} 2.55n {vcm+0.0025})
Vn3 sn3 0 pwl(0 {vcm+0.0025} 2.5n {vcm+0.0025} 2.55n {vcm-0.0025})
Rp3 sp3 in3p 50
Rn3 sn3 in3n 50
Vp4 sp4 0 pwl(0 {vcm+0.005} 2.5n {vcm+0.005} 2.55n {vcm-0.005})
Vn4 sn4 0 pwl(0 {vcm-0.005} 2.5n {vcm-0.005} 2.55n {vcm+0.005})
Rp4 sp4 in4p 50
Rn4 sn4 in4n 50
Vp5 sp5 0 pwl(0 {vcm-0.005} 2.5n {vcm-0.005} 2.55n {vcm+0.005})
Vn5 sn5 0 pwl(0 {vcm+0.005} 2.5n {vcm+0.005} 2.55n {vcm-0.005})
Rp5 sp5 in5p 50
Rn5 sn5 in5n 50
Vp6 sp6 0 pwl(0 {vcm+0.01} 2.5n {vcm+0.01} 2.55n {vcm-0.01})
Vn6 sn6 0 pwl(0 {vcm-0.01} 2.5n {vcm-0.01} 2.55n {vcm+0.01})
Rp6 sp6 in6p 50
Rn6 sn6 in6n 50
Vp7 sp7 0 pwl(0 {vcm-0.01} 2.5n {vcm-0.01} 2.55n {vcm+0.01})
Vn7 sn7 0 pwl(0 {vcm+0.01} 2.5n {vcm+0.01} 2.55n {vcm-0.01})
Rp7 sp7 in7p 50
Rn7 sn7 in7n 50
Vp8 sp8 0 pwl(0 {vcm+0.025} 2.5n {vcm+0.025} 2.55n {vcm-0.025})
Vn8 sn8 0 pwl(0 {vcm-0.025} 2.5n {vcm-0.025} 2.55n {vcm+0.025})
Rp8 sp8 in8p 50
Rn8 sn8 in8n 50
Vp9 sp9 0 pwl(0 {vcm-0.025} 2.5n {vcm-0.025} 2.55n {vcm+0.025})
Vn9 sn9 0 pwl(0 {vcm+0.025} 2.5n {vcm+0.025} 2.55n {vcm-0.025})
Rp9 sp9 in9p 50
Rn9 sn9 in9n 50
Vp10 sp10 0 pwl(0 {vcm+0.05} 2.5n {vcm+0.05} 2.55n {vcm-0.05})
Vn10 sn10 0 pwl(0 {vcm-0.05} 2.5n {vcm-0.05} 2.55n {vcm+0.05})
Rp10 sp10 in10p 50
Rn10 sn10 in10n 50
Vp11 sp11 0 pwl(0 {vcm-0.05} 2.5n {vcm-0.05} 2.55n {vcm+0.05})
Vn11 sn11 0 pwl(0 {vcm+0.05} 2.5n {vcm+0.05} 2.55n {vcm-0.05})
Rp11 sp11 in11p 50
Rn11 sn11 in11n 50
Vp12 sp12 0 pwl(0 {vcm+0.15} 2.5n {vcm+0.15} 2.55n {vcm-0.15})
Vn12 sn12 0 pwl(0 {vcm-0.15} 2.5n {vcm-0.15} 2.55n {vcm+0.15})
Rp12 sp12 in12p 50
Rn12 sn12 in12n 50
Vp13 sp13 0 pwl(0 {vcm-0.15} 2.5n {vcm-0.15} 2.55n {vcm+0.15})
Vn13 sn13 0 pwl(0 {vcm+0.15} 2.5n {vcm+0.15} 2.55n {vcm-0.15})
Rp13 sp13 in13p 50
Rn13 sn13 in13n 50
Vp14 sp14 0 pwl(0 {vcm+0.45} 2.5n {vcm+0.45} 2.55n {vcm-0.45})
Vn14 sn14 0 pwl(0 {vcm-0.45} 2.5n {vcm-0.45} 2.55n {vcm+0.45})
Rp14 sp14 in14p 50
Rn14 sn14 in14n 50
Vp15 sp15 0 pwl(0 {vcm-0.45} 2.5n {vcm-0.45} 2.55n {vcm+0.45})
Vn15 sn15 0 pwl(0 {vcm+0.45} 2.5n {vcm+0.45} 2.55n {vcm-0.45})
Rp15 sp15 in15p 50
Rn15 sn15 in15n 50

* the ph16 latch shares input 0
Xbank clk in0p in0n in1p in1n in2p in2n in3p in3n in4p in4n in5p in5n in6p in6n in7p in7n in8p in8n in9p in9n in10p in10n in11p in11n in12p in12n in13p in13n in14p in14n in15p in15n in0p in0n
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdda 0 listra_bank

* offset bank: 1 ns clock while the difference ramps by 1 mV a clock
Vramp_clk ramp_clk_source 0 pulse(0 {vdda} 0.5n 40p 40p 460p 1n)
Rramp_clk ramp_clk_source ramp_clk 50
Vramp_p ramp_p_source 0 pwl(0 {vcm-0.015} 0.5n {vcm-0.015} 60.5n {vcm+0.015})
Vramp_n ramp_n_source 0 pwl(0 {vcm+0.015} 0.5n {vcm+0.015} 60.5n {vcm-0.015})
Rramp_p ramp_p_source ramp_p 50
Rramp_n ramp_n_source ramp_n 50
Xramp ramp_clk ramp_p ramp_n ramp_p ramp_n ramp_p ramp_n ramp_p ramp_n ramp_p ramp_n ramp_p ramp_n ramp_p ramp_n ramp_p ramp_n ramp_p ramp_n ramp_p ramp_n ramp_p ramp_n ramp_p ramp_n ramp_p ramp_n ramp_p ramp_n ramp_p ramp_n ramp_p ramp_n ramp_p ramp_n
+ ramp_q0 ramp_q1 ramp_q2 ramp_q3 ramp_q4 ramp_q5 ramp_q6 ramp_q7 ramp_q8 ramp_q9 ramp_q10 ramp_q11 ramp_q12 ramp_q13 ramp_q14 ramp_q15 vdda 0 listra_bank

* logic input on every output
XLP0 qb0 q0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLN0 qb0 q0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLP1 qb1 q1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLN1 qb1 q1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLP2 qb2 q2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLN2 qb2 q2 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLP3 qb3 q3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLN3 qb3 q3 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLP4 qb4 q4 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLN4 qb4 q4 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLP5 qb5 q5 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLN5 qb5 q5 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLP6 qb6 q6 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLN6 qb6 q6 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLP7 qb7 q7 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLN7 qb7 q7 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLP8 qb8 q8 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLN8 qb8 q8 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLP9 qb9 q9 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLN9 qb9 q9 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLP10 qb10 q10 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLN10 qb10 q10 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLP11 qb11 q11 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLN11 qb11 q11 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLP12 qb12 q12 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLN12 qb12 q12 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLP13 qb13 q13 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLN13 qb13 q13 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLP14 qb14 q14 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLN14 qb14 q14 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLP15 qb15 q15 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLN15 qb15 q15 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* input capacitance, clock held low and high
Vcl0p cl0p 0 dc {vcm+0.025} ac 1
Vcl0n cl0n 0 dc {vcm-0.025}
Xcaplow 0 cl0p cl0n cl0q vdda 0 listra_latch
Vcl1p cl1p 0 dc {vcm+0.025} ac 1
Vcl1n cl1n 0 dc {vcm-0.025}
Xcaphigh vdda cl1p cl1n cl1q vdda 0 listra_latch

.save v(ramp_q0) v(ramp_q1) v(ramp_q2) v(ramp_q3) v(ramp_q4) v(ramp_q5) v(ramp_q6) v(ramp_q7) v(ramp_q8) v(ramp_q9) v(ramp_q10) v(ramp_q11) v(ramp_q12) v(ramp_q13) v(ramp_q14) v(ramp_q15)
.save v(vdda) v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) i(vcl0p) i(vcl1p)

.control
set num_threads=1
tran 1p 61n 0 20p

* uniform 1 ps grid, so an index is a time in ps
linearize v(vdda) v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
let half = 0.5*v(vdda)[0]

* decisions just before the next clock, held by the output latches
* The bank's clock pulse puts its own driver between clk and the latches, so a
* decision at ss_cold ends up to 0.9 ns after clk. The logic reads the banks
* two periods after the tap.
let failures = 0
if ((v(q0)[2900] gt half) ne 1) or ((v(q0)[4900] gt half) ne 0)
  let failures = failures + 1
  echo latch 0 at 2 mV decided wrong
end
if ((v(q1)[2900] gt half) ne 0) or ((v(q1)[4900] gt half) ne 1)
  let failures = failures + 1
  echo latch 1 at -2 mV decided wrong
end
if ((v(q2)[2900] gt half) ne 1) or ((v(q2)[4900] gt half) ne 0)
  let failures = failures + 1
  echo latch 2 at 5 mV decided wrong
end
if ((v(q3)[2900] gt half) ne 0) or ((v(q3)[4900] gt half) ne 1)
  let failures = failures + 1
  echo latch 3 at -5 mV decided wrong
end
if ((v(q4)[2900] gt half) ne 1) or ((v(q4)[4900] gt half) ne 0)
  let failures = failures + 1
  echo latch 4 at 10 mV decided wrong
end
if ((v(q5)[2900] gt half) ne 0) or ((v(q5)[4900] gt half) ne 1)
  let failures = failures + 1
  echo latch 5 at -10 mV decided wrong
end
if ((v(q6)[2900] gt half) ne 1) or ((v(q6)[4900] gt half) ne 0)
  let failures = failures + 1
  echo latch 6 at 20 mV decided wrong
end
if ((v(q7)[2900] gt half) ne 0) or ((v(q7)[4900] gt half) ne 1)
  let failures = failures + 1
  echo latch 7 at -20 mV decided wrong
end
if ((v(q8)[2900] gt half) ne 1) or ((v(q8)[4900] gt half) ne 0)
  let failures = failures + 1
  echo latch 8 at 50 mV decided wrong
end
if ((v(q9)[2900] gt half) ne 0) or ((v(q9)[4900] gt half) ne 1)
  let failures = failures + 1
  echo latch 9 at -50 mV decided wrong
end
if ((v(q10)[2900] gt half) ne 1) or ((v(q10)[4900] gt half) ne 0)
  let failures = failures + 1
  echo latch 10 at 100 mV decided wrong
end
if ((v(q11)[2900] gt half) ne 0) or ((v(q11)[4900] gt half) ne 1)
  let failures = failures + 1
  echo latch 11 at -100 mV decided wrong
end
if ((v(q12)[2900] gt half) ne 1) or ((v(q12)[4900] gt half) ne 0)
  let failures = failures + 1
  echo latch 12 at 300 mV decided wrong
end
if ((v(q13)[2900] gt half) ne 0) or ((v(q13)[4900] gt half) ne 1)
  let failures = failures + 1
  echo latch 13 at -300 mV decided wrong
end
if ((v(q14)[2900] gt half) ne 1) or ((v(q14)[4900] gt half) ne 0)
  let failures = failures + 1
  echo latch 14 at 900 mV decided wrong
end
if ((v(q15)[2900] gt half) ne 0) or ((v(q15)[4900] gt half) ne 1)
  let failures = failures + 1
  echo latch 15 at -900 mV decided wrong
end
let latch_ok = (failures eq 0)
print latch_ok

* clock to q, q rising in the first window
let clock_low = v(clk)[900,1900] lt half
let q50_low = v(q8)[900,1900] lt half
let q5_low = v(q2)[900,1900] lt half
let latch_clk_q_ps = (mean(q50_low)*length(q50_low)) - (mean(clock_low)*length(clock_low))
let latch_clk_q_5mv_ps = (mean(q5_low)*length(q5_low)) - (mean(clock_low)*length(clock_low))
print latch_clk_q_ps latch_clk_q_5mv_ps

* offsets: a latch first reads 1 on the clock where the ramp has passed its
* offset, and the ramp is -30 mV + k mV at clock k (0.5 ns + k ns)
setplot tran1
linearize v(vdda) v(ramp_q0) v(ramp_q1) v(ramp_q2) v(ramp_q3) v(ramp_q4) v(ramp_q5) v(ramp_q6) v(ramp_q7) v(ramp_q8) v(ramp_q9) v(ramp_q10) v(ramp_q11) v(ramp_q12) v(ramp_q13) v(ramp_q14) v(ramp_q15)
let half = 0.5*v(vdda)[0]
let offsets = vector(16)
let clocks = floor(length(time)*mean(v(ramp_q0) lt half)*1p/1n - 0.5)
let offsets[0] = clocks - 30.5
let clocks = floor(length(time)*mean(v(ramp_q1) lt half)*1p/1n - 0.5)
let offsets[1] = clocks - 30.5
let clocks = floor(length(time)*mean(v(ramp_q2) lt half)*1p/1n - 0.5)
let offsets[2] = clocks - 30.5
let clocks = floor(length(time)*mean(v(ramp_q3) lt half)*1p/1n - 0.5)
let offsets[3] = clocks - 30.5
let clocks = floor(length(time)*mean(v(ramp_q4) lt half)*1p/1n - 0.5)
let offsets[4] = clocks - 30.5
let clocks = floor(length(time)*mean(v(ramp_q5) lt half)*1p/1n - 0.5)
let offsets[5] = clocks - 30.5
let clocks = floor(length(time)*mean(v(ramp_q6) lt half)*1p/1n - 0.5)
let offsets[6] = clocks - 30.5
let clocks = floor(length(time)*mean(v(ramp_q7) lt half)*1p/1n - 0.5)
let offsets[7] = clocks - 30.5
let clocks = floor(length(time)*mean(v(ramp_q8) lt half)*1p/1n - 0.5)
let offsets[8] = clocks - 30.5
let clocks = floor(length(time)*mean(v(ramp_q9) lt half)*1p/1n - 0.5)
let offsets[9] = clocks - 30.5
let clocks = floor(length(time)*mean(v(ramp_q10) lt half)*1p/1n - 0.5)
let offsets[10] = clocks - 30.5
let clocks = floor(length(time)*mean(v(ramp_q11) lt half)*1p/1n - 0.5)
let offsets[11] = clocks - 30.5
let clocks = floor(length(time)*mean(v(ramp_q12) lt half)*1p/1n - 0.5)
let offsets[12] = clocks - 30.5
let clocks = floor(length(time)*mean(v(ramp_q13) lt half)*1p/1n - 0.5)
let offsets[13] = clocks - 30.5
let clocks = floor(length(time)*mean(v(ramp_q14) lt half)*1p/1n - 0.5)
let offsets[14] = clocks - 30.5
let clocks = floor(length(time)*mean(v(ramp_q15) lt half)*1p/1n - 0.5)
let offsets[15] = clocks - 30.5
let offset_mean = mean(offsets)
let latch_offset_sigma_mv = sqrt(mean(offsets*offsets) - offset_mean*offset_mean)
let latch_offset_max_mv = vecmax(abs(offsets))
print latch_offset_sigma_mv latch_offset_max_mv

setplot tran1
ac lin 1 100meg 100meg
let cin_clk_low_ff = -imag(i(vcl0p))/(2*pi*100e6)*1e15
let cin_clk_high_ff = -imag(i(vcl1p))/(2*pi*100e6)*1e15
print cin_clk_low_ff cin_clk_high_ff
.endc
.end
