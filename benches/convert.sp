* LISTRA whole macro at transistor level from the locked state, second run of the convert bench
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/circuits/listra_bank.spice"
.include "@ROOT@/circuits/listra_dll.spice"
.include "@LOGIC@"
.include "@ROOT@/circuits/listra.spice"
.include "@ROOT@/benches/trim_held.spice"

* supplies through package resistance
Vdda vdda_pin 0 {vdd}
Rdda vdda_pin vdda 0.5
* vccd at the corner's supply vdd; vdda is the same value, set by the corner's params
Vccd vccd_pin 0 {vdd}
Rccd vccd_pin vccd 0.5

* reference and edges through 50 ohm
* The first reference edge begins at 0, where the lock run ended.
Vref ref_source 0 pulse(0 {vdda} 0 50p 50p 1.95n 4n)
Rref ref_source ref_clk 50
Vstart start_source 0 pwl(@START_PWL@)
Rstart start_source start 50
Vstop stop_source 0 pwl(@STOP_PWL@)
Rstop stop_source stop 50

* static inputs through 1k
* A 0.1 ns reset pulse clears the logic, which starts unknown. It is too short to
* discharge the bias's release timer, so the loop stays locked.
Vrst rst_source 0 pwl(0 0 0.1n 0 0.15n {vdda})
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

* the DLL and front end as the lock run left them; other nodes start at 0 V
.include "@STATE@"

@WINDOW@
.options klu
.control
set num_threads=1
* ngspice cuts trtol to 1 for any XSPICE instance, which doubles the time points.
* d_cosim runs the logic only on accepted steps, and its output delay exceeds the
* largest step (tmax, 25 ps), so trtol goes back to 7.
set xtrtol=7
save @SAVE@
@TRAN@
wrdata @OUTPUT@ @SAVE@
.endc
.end
