LISTRA logic cosimulation, one conversion through d_cosim

.include "$ROOT/circuits/listra_logic.spice"
.param vdd=1.8
.csparam vdd_level={vdd}

* supplies
Vccd vccd 0 {vdd}
Vss vss 0 0

* reference and controls through 50 ohm
Vclk clk_src 0 pulse(0 {vdd} 2n 30p 30p 1.97n 4n)
Rclk clk_src clk_ref 50
Vrst rst_src 0 pwl(0 0 10n 0 10.03n {vdd})
Rrst rst_src rst_n 50
Vraw raw_src 0 0
Rraw raw_src raw 50
Vlocked locked_src 0 pwl(0 0 12n 0 12.03n {vdd})
Rlocked locked_src locked 50

* Bank 0 taps 40 ps after the reference edge at 98 ns (F = 0) and 9.7 ns later (F = 6),
* held until 0.6 ns after the logic drops arm at 118 ns. The start comes well after the logic
* has armed, at 22 ns.
Vstart_tap start_tap_src 0 pwl(0 0 98.04n 0 98.07n {vdd} 118.6n {vdd} 118.63n 0)
Rstart_tap start_tap_src start_tap 50
Vstop_tap stop_tap_src 0 pwl(0 0 107.74n 0 107.77n {vdd} 118.6n {vdd} 118.63n 0)
Rstop_tap stop_tap_src stop_tap 50

* Latches that decide 1 share one source for each edge and those that decide 0 sit on vss.
* The start banks all read F = 0, the stop banks read F = 6, 7, 7 and 7.
Vstart_one start_one_src 0 pwl(0 0 98.3n 0 98.33n {vdd})
Rstart_one start_one_src start_one 50
Vstop_one stop_one_src 0 pwl(0 0 108n 0 108.03n {vdd})
Rstop_one stop_one_src stop_one 50

Xlogic clk_ref rst_n raw locked start_tap stop_tap
+ start_one vss vss vss vss vss vss vss
+ vss start_one start_one start_one start_one start_one start_one start_one
+ start_one vss vss vss vss vss vss vss
+ vss start_one start_one start_one start_one start_one start_one start_one
+ start_one vss vss vss vss vss vss vss
+ vss start_one start_one start_one start_one start_one start_one start_one
+ start_one vss vss vss vss vss vss vss
+ vss start_one start_one start_one start_one start_one start_one start_one
+ stop_one stop_one stop_one stop_one stop_one stop_one stop_one vss
+ vss vss vss vss vss vss vss stop_one
+ stop_one stop_one stop_one stop_one stop_one stop_one stop_one stop_one
+ vss vss vss vss vss vss vss vss
+ stop_one stop_one stop_one stop_one stop_one stop_one stop_one stop_one
+ vss vss vss vss vss vss vss vss
+ stop_one stop_one stop_one stop_one stop_one stop_one stop_one stop_one
+ vss vss vss vss vss vss vss vss
+ arm code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 done overflow ready vccd vss listra_logic

* output loads
* two edge catches on arm, estimated wire load
Carm arm vss 10f
* macro pins and their wires, estimated wire load
Ccode0 code0 vss 20f
Ccode1 code1 vss 20f
Ccode2 code2 vss 20f
Ccode3 code3 vss 20f
Ccode4 code4 vss 20f
Ccode5 code5 vss 20f
Ccode6 code6 vss 20f
Ccode7 code7 vss 20f
Ccode8 code8 vss 20f
Ccode9 code9 vss 20f
Ccode10 code10 vss 20f
Ccode11 code11 vss 20f
Ccode12 code12 vss 20f
Ccode13 code13 vss 20f
Cdone done vss 20f
Coverflow overflow vss 20f
Cready ready vss 20f

.save arm done overflow ready code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13

.control
set num_threads=1
tran 5p 150n
let half = vdd_level / 2
let last = length(time) - 1
let code_read = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13
  let code_read = code_read + weight * (v(code$bit)[last] gt half)
  let weight = weight * 2
end
print code_read
* 64 x 2 periods + (6 + 7 + 7 + 7) - 4 x 0
let cosim_ok = (code_read eq 155) and (v(done)[last] gt half) and (v(overflow)[last] lt half) and (v(ready)[last] gt half)
print cosim_ok
.endc
.end
