* LISTRA whole macro at transistor level: starts right after ready, resets and odd sequences
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/circuits/listra_bank.spice"
.include "@ROOT@/circuits/listra_dll.spice"
.include "@LOGIC@"
.include "@ROOT@/circuits/listra.spice"
.include "@ROOT@/benches/trim_held.spice"

* supplies through package resistance
Vdda vdda_pin 0 @SUPPLY@
Rdda vdda_pin vdda 0.5
Vccd vccd_pin 0 @SUPPLY@
Rccd vccd_pin vccd 0.5

* reference through 50 ohm
Vref ref_source 0 pulse(0 {vdd} @REF_DELAY@ 50p 50p 1.95n 4n)
Rref ref_source ref_clk 50

* start right after ready
* ready, buffered without load, comes back 0.5 ns later through a matched line, and
* the same edge 9.7 ns later is the stop. The trigger acts only while gate is high.
Eready ready_copy 0 ready 0 2
Rready_line ready_copy ready_in 50
Tready ready_in 0 ready_late 0 z0=50 td=0.5n
Rready_end ready_late 0 50
Vgate gate 0 pwl(@GATE_PWL@)
Btrigger trigger 0 v = v(gate) * v(ready_late)
Etrigger trigger_copy 0 trigger 0 2
Rstop_line trigger_copy stop_in 50
Tstop stop_in 0 stop_late 0 z0=50 td=9.7n
Rstop_end stop_late 0 50

* starts and stops, triggered or placed
Vstart_placed start_placed 0 pwl(@START_PWL@)
Vstop_placed stop_placed 0 pwl(@STOP_PWL@)
Bstart start_source 0 v = max(v(trigger), v(start_placed))
Rstart start_source start 50
Bstop stop_source 0 v = max(v(stop_late), v(stop_placed))
Rstop stop_source stop 50

* reset through 1k
Vrst rst_source 0 pwl(@RST_PWL@)
Rrst rst_source rst_n 1k
Vraw raw 0 0
Vtrim0 trim0_source 0 {trim0*vdda}
Rtrim0 trim0_source trim0 1k
Vtrim1 trim1_source 0 {trim1*vdda}
Rtrim1 trim1_source trim1 1k
Vtrim2 trim2_source 0 {trim2*vdda}
Rtrim2 trim2_source trim2 1k
Vtrim3 trim3_source 0 {trim3*vdda}
Rtrim3 trim3_source trim3 1k

Xtop vdda vccd 0 ref_clk start stop rst_n raw trim0 trim1 trim2 trim3
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13
+ done overflow ready locked listra

* output pin loads
Cdone done 0 10f
Cover overflow 0 10f
Cready ready 0 10f
Clocked locked 0 10f
Ccode0 code0 0 10f
Ccode1 code1 0 10f
Ccode2 code2 0 10f
Ccode3 code3 0 10f
Ccode4 code4 0 10f
Ccode5 code5 0 10f
Ccode6 code6 0 10f
Ccode7 code7 0 10f
Ccode8 code8 0 10f
Ccode9 code9 0 10f
Ccode10 code10 0 10f
Ccode11 code11 0 10f
Ccode12 code12 0 10f
Ccode13 code13 0 10f

@STATE@
@WINDOW@
.options klu
.control
set num_threads=1
* trtol back to 7, as in the convert deck (doc/notes/convert.md)
set xtrtol=7
save @SAVE@
@TRAN@
wrdata @OUTPUT@ @SAVE@
.endc
.end
