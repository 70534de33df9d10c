LISTRA element delay against vctrl, for sizing
.include "$ROOT/circuits/listra_dll.spice"
.include "$ROOT/circuits/listra_bank.spice"
.include "$ROOT/benches/trim_held.spice"

* vctrl forced, stronger than the pump and the start-up
Vctrl vctrl_src 0 {vdda}
Rctrl vctrl_src vctrl 1

* vdda at the corner's supply, vdd (the corner sets the parameter vdda to the same value)
Vdd vdda 0 {vdd}

* reference through 50 ohm, 50 ps edges
Vref ref_src 0 pulse(0 {vdda} 1n 50p 50p 1.95n 4n)
Rref ref_src ref_clk 50
Ccr clk_ref 0 5f

* reset held off, trim as held
Rrst rst_n vdda 10k
Vtrim0 trim0_src 0 {trim0*vdda}
Rtrim0 trim0_src trim0 1k
Vtrim1 trim1_src 0 {trim1*vdda}
Rtrim1 trim1_src trim1 1k
Vtrim2 trim2_src 0 {trim2*vdda}
Rtrim2 trim2_src trim2 1k
Vtrim3 trim3_src 0 {trim3*vdda}
Rtrim3 trim3_src trim3 1k

Xdll ref_clk rst_n trim0 trim1 trim2 trim3
+ bph0p bph0n bph1p bph1n bph2p bph2n bph3p bph3n bph4p bph4n bph5p bph5n bph6p bph6n bph7p bph7n bph8p bph8n bph9p bph9n bph10p bph10n bph11p bph11n bph12p bph12n bph13p bph13n bph14p bph14n bph15p bph15n bph16p bph16n
+ clk_ref vctrl locked vdda 0 listra_dll

* idle banks as load
Rclk0 clk0 0 50
Xbank0 clk0
+ bph0p bph0n bph1p bph1n bph2p bph2n bph3p bph3n bph4p bph4n bph5p bph5n bph6p bph6n bph7p bph7n bph8p bph8n bph9p bph9n bph10p bph10n bph11p bph11n bph12p bph12n bph13p bph13n bph14p bph14n bph15p bph15n bph16p bph16n
+ q0_0 q0_1 q0_2 q0_3 q0_4 q0_5 q0_6 q0_7 q0_8 q0_9 q0_10 q0_11 q0_12 q0_13 q0_14 q0_15 vdda 0 listra_bank
Rclk1 clk1 0 50
Xbank1 clk1
+ bph0p bph0n bph1p bph1n bph2p bph2n bph3p bph3n bph4p bph4n bph5p bph5n bph6p bph6n bph7p bph7n bph8p bph8n bph9p bph9n bph10p bph10n bph11p bph11n bph12p bph12n bph13p bph13n bph14p bph14n bph15p bph15n bph16p bph16n
+ q1_0 q1_1 q1_2 q1_3 q1_4 q1_5 q1_6 q1_7 q1_8 q1_9 q1_10 q1_11 q1_12 q1_13 q1_14 q1_15 vdda 0 listra_bank
Rclk2 clk2 0 50
Xbank2 clk2
+ bph0p bph0n bph1p bph1n bph2p bph2n bph3p bph3n bph4p bph4n bph5p bph5n bph6p bph6n bph7p bph7n bph8p bph8n bph9p bph9n bph10p bph10n bph11p bph11n bph12p bph12n bph13p bph13n bph14p bph14n bph15p bph15n bph16p bph16n
+ q2_0 q2_1 q2_2 q2_3 q2_4 q2_5 q2_6 q2_7 q2_8 q2_9 q2_10 q2_11 q2_12 q2_13 q2_14 q2_15 vdda 0 listra_bank
Rclk3 clk3 0 50
Xbank3 clk3
+ bph0p bph0n bph1p bph1n bph2p bph2n bph3p bph3n bph4p bph4n bph5p bph5n bph6p bph6n bph7p bph7n bph8p bph8n bph9p bph9n bph10p bph10n bph11p bph11n bph12p bph12n bph13p bph13n bph14p bph14n bph15p bph15n bph16p bph16n
+ q3_0 q3_1 q3_2 q3_3 q3_4 q3_5 q3_6 q3_7 q3_8 q3_9 q3_10 q3_11 q3_12 q3_13 q3_14 q3_15 vdda 0 listra_bank
Rclk4 clk4 0 50
Xbank4 clk4
+ bph0p bph0n bph1p bph1n bph2p bph2n bph3p bph3n bph4p bph4n bph5p bph5n bph6p bph6n bph7p bph7n bph8p bph8n bph9p bph9n bph10p bph10n bph11p bph11n bph12p bph12n bph13p bph13n bph14p bph14n bph15p bph15n bph16p bph16n
+ q4_0 q4_1 q4_2 q4_3 q4_4 q4_5 q4_6 q4_7 q4_8 q4_9 q4_10 q4_11 q4_12 q4_13 q4_14 q4_15 vdda 0 listra_bank
Rclk5 clk5 0 50
Xbank5 clk5
+ bph0p bph0n bph1p bph1n bph2p bph2n bph3p bph3n bph4p bph4n bph5p bph5n bph6p bph6n bph7p bph7n bph8p bph8n bph9p bph9n bph10p bph10n bph11p bph11n bph12p bph12n bph13p bph13n bph14p bph14n bph15p bph15n bph16p bph16n
+ q5_0 q5_1 q5_2 q5_3 q5_4 q5_5 q5_6 q5_7 q5_8 q5_9 q5_10 q5_11 q5_12 q5_13 q5_14 q5_15 vdda 0 listra_bank
Rclk6 clk6 0 50
Xbank6 clk6
+ bph0p bph0n bph1p bph1n bph2p bph2n bph3p bph3n bph4p bph4n bph5p bph5n bph6p bph6n bph7p bph7n bph8p bph8n bph9p bph9n bph10p bph10n bph11p bph11n bph12p bph12n bph13p bph13n bph14p bph14n bph15p bph15n bph16p bph16n
+ q6_0 q6_1 q6_2 q6_3 q6_4 q6_5 q6_6 q6_7 q6_8 q6_9 q6_10 q6_11 q6_12 q6_13 q6_14 q6_15 vdda 0 listra_bank
Rclk7 clk7 0 50
Xbank7 clk7
+ bph0p bph0n bph1p bph1n bph2p bph2n bph3p bph3n bph4p bph4n bph5p bph5n bph6p bph6n bph7p bph7n bph8p bph8n bph9p bph9n bph10p bph10n bph11p bph11n bph12p bph12n bph13p bph13n bph14p bph14n bph15p bph15n bph16p bph16n
+ q7_0 q7_1 q7_2 q7_3 q7_4 q7_5 q7_6 q7_7 q7_8 q7_9 q7_10 q7_11 q7_12 q7_13 q7_14 q7_15 vdda 0 listra_bank

.save v(xdll.ph4p) v(xdll.ph4n) v(xdll.ph12p) v(xdll.ph12n) v(xdll.ph0p) v(xdll.ph0n) v(xdll.ph16p) v(xdll.ph16n)
.option klu

.control
set num_threads=1

* first at vctrl = vdda, the source's own value
tran 50p 8n
meas tran t4 when v(xdll.ph4p)=v(xdll.ph4n) rise=1 > /dev/null
meas tran t12 when v(xdll.ph12p)=v(xdll.ph12n) rise=1 > /dev/null
let element_ps_vdda = (t12 - t4) / 8 * 1e12
print element_ps_vdda
meas tran t0 when v(xdll.ph0p)=v(xdll.ph0n) rise=1 > /dev/null
meas tran t16 when v(xdll.ph16p)=v(xdll.ph16n) rise=1 > /dev/null
let line_ns_vdda = (t16 - t0) * 1e9
print line_ns_vdda
destroy all

* element delay, mean of eight, on the first edge
alter vctrl dc = 0.85
tran 50p 8n
meas tran t4 when v(xdll.ph4p)=v(xdll.ph4n) rise=1 > /dev/null
meas tran t12 when v(xdll.ph12p)=v(xdll.ph12n) rise=1 > /dev/null
let element_ps_0v85 = (t12 - t4) / 8 * 1e12
print element_ps_0v85
destroy all

alter vctrl dc = 0.9
tran 50p 8n
meas tran t4 when v(xdll.ph4p)=v(xdll.ph4n) rise=1 > /dev/null
meas tran t12 when v(xdll.ph12p)=v(xdll.ph12n) rise=1 > /dev/null
let element_ps_0v90 = (t12 - t4) / 8 * 1e12
print element_ps_0v90
destroy all

alter vctrl dc = 1.0
tran 50p 8n
meas tran t4 when v(xdll.ph4p)=v(xdll.ph4n) rise=1 > /dev/null
meas tran t12 when v(xdll.ph12p)=v(xdll.ph12n) rise=1 > /dev/null
let element_ps_1v00 = (t12 - t4) / 8 * 1e12
print element_ps_1v00
destroy all

.endc
.end
