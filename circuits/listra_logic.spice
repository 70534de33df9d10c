* listra_logic in Icarus through d_cosim, with a transistor output stage on vccd
.subckt listra_logic clk_ref rst_n raw locked start_tap stop_tap
+ sq0 sq1 sq2 sq3 sq4 sq5 sq6 sq7 sq8 sq9 sq10 sq11 sq12 sq13 sq14 sq15
+ sq16 sq17 sq18 sq19 sq20 sq21 sq22 sq23 sq24 sq25 sq26 sq27 sq28 sq29 sq30 sq31
+ sq32 sq33 sq34 sq35 sq36 sq37 sq38 sq39 sq40 sq41 sq42 sq43 sq44 sq45 sq46 sq47
+ sq48 sq49 sq50 sq51 sq52 sq53 sq54 sq55 sq56 sq57 sq58 sq59 sq60 sq61 sq62 sq63
+ tq0 tq1 tq2 tq3 tq4 tq5 tq6 tq7 tq8 tq9 tq10 tq11 tq12 tq13 tq14 tq15
+ tq16 tq17 tq18 tq19 tq20 tq21 tq22 tq23 tq24 tq25 tq26 tq27 tq28 tq29 tq30 tq31
+ tq32 tq33 tq34 tq35 tq36 tq37 tq38 tq39 tq40 tq41 tq42 tq43 tq44 tq45 tq46 tq47
+ tq48 tq49 tq50 tq51 tq52 tq53 tq54 tq55 tq56 tq57 tq58 tq59 tq60 tq61 tq62 tq63
+ arm code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 done overflow ready vccd vss

* input pins
* one flip-flop or gate input and its wire each, estimated wire load
Cpin_clk_ref clk_ref vss 3f
Cpin_rst_n rst_n vss 3f
Cpin_raw raw vss 3f
Cpin_locked locked vss 3f
Cpin_start_tap start_tap vss 3f
Cpin_stop_tap stop_tap vss 3f
Cpin_sq0 sq0 vss 3f
Cpin_sq1 sq1 vss 3f
Cpin_sq2 sq2 vss 3f
Cpin_sq3 sq3 vss 3f
Cpin_sq4 sq4 vss 3f
Cpin_sq5 sq5 vss 3f
Cpin_sq6 sq6 vss 3f
Cpin_sq7 sq7 vss 3f
Cpin_sq8 sq8 vss 3f
Cpin_sq9 sq9 vss 3f
Cpin_sq10 sq10 vss 3f
Cpin_sq11 sq11 vss 3f
Cpin_sq12 sq12 vss 3f
Cpin_sq13 sq13 vss 3f
Cpin_sq14 sq14 vss 3f
Cpin_sq15 sq15 vss 3f
Cpin_sq16 sq16 vss 3f
Cpin_sq17 sq17 vss 3f
Cpin_sq18 sq18 vss 3f
Cpin_sq19 sq19 vss 3f
Cpin_sq20 sq20 vss 3f
Cpin_sq21 sq21 vss 3f
Cpin_sq22 sq22 vss 3f
Cpin_sq23 sq23 vss 3f
Cpin_sq24 sq24 vss 3f
Cpin_sq25 sq25 vss 3f
Cpin_sq26 sq26 vss 3f
Cpin_sq27 sq27 vss 3f
Cpin_sq28 sq28 vss 3f
Cpin_sq29 sq29 vss 3f
Cpin_sq30 sq30 vss 3f
Cpin_sq31 sq31 vss 3f
Cpin_sq32 sq32 vss 3f
Cpin_sq33 sq33 vss 3f
Cpin_sq34 sq34 vss 3f
Cpin_sq35 sq35 vss 3f
Cpin_sq36 sq36 vss 3f
Cpin_sq37 sq37 vss 3f
Cpin_sq38 sq38 vss 3f
Cpin_sq39 sq39 vss 3f
Cpin_sq40 sq40 vss 3f
Cpin_sq41 sq41 vss 3f
Cpin_sq42 sq42 vss 3f
Cpin_sq43 sq43 vss 3f
Cpin_sq44 sq44 vss 3f
Cpin_sq45 sq45 vss 3f
Cpin_sq46 sq46 vss 3f
Cpin_sq47 sq47 vss 3f
Cpin_sq48 sq48 vss 3f
Cpin_sq49 sq49 vss 3f
Cpin_sq50 sq50 vss 3f
Cpin_sq51 sq51 vss 3f
Cpin_sq52 sq52 vss 3f
Cpin_sq53 sq53 vss 3f
Cpin_sq54 sq54 vss 3f
Cpin_sq55 sq55 vss 3f
Cpin_sq56 sq56 vss 3f
Cpin_sq57 sq57 vss 3f
Cpin_sq58 sq58 vss 3f
Cpin_sq59 sq59 vss 3f
Cpin_sq60 sq60 vss 3f
Cpin_sq61 sq61 vss 3f
Cpin_sq62 sq62 vss 3f
Cpin_sq63 sq63 vss 3f
Cpin_tq0 tq0 vss 3f
Cpin_tq1 tq1 vss 3f
Cpin_tq2 tq2 vss 3f
Cpin_tq3 tq3 vss 3f
Cpin_tq4 tq4 vss 3f
Cpin_tq5 tq5 vss 3f
Cpin_tq6 tq6 vss 3f
Cpin_tq7 tq7 vss 3f
Cpin_tq8 tq8 vss 3f
Cpin_tq9 tq9 vss 3f
Cpin_tq10 tq10 vss 3f
Cpin_tq11 tq11 vss 3f
Cpin_tq12 tq12 vss 3f
Cpin_tq13 tq13 vss 3f
Cpin_tq14 tq14 vss 3f
Cpin_tq15 tq15 vss 3f
Cpin_tq16 tq16 vss 3f
Cpin_tq17 tq17 vss 3f
Cpin_tq18 tq18 vss 3f
Cpin_tq19 tq19 vss 3f
Cpin_tq20 tq20 vss 3f
Cpin_tq21 tq21 vss 3f
Cpin_tq22 tq22 vss 3f
Cpin_tq23 tq23 vss 3f
Cpin_tq24 tq24 vss 3f
Cpin_tq25 tq25 vss 3f
Cpin_tq26 tq26 vss 3f
Cpin_tq27 tq27 vss 3f
Cpin_tq28 tq28 vss 3f
Cpin_tq29 tq29 vss 3f
Cpin_tq30 tq30 vss 3f
Cpin_tq31 tq31 vss 3f
Cpin_tq32 tq32 vss 3f
Cpin_tq33 tq33 vss 3f
Cpin_tq34 tq34 vss 3f
Cpin_tq35 tq35 vss 3f
Cpin_tq36 tq36 vss 3f
Cpin_tq37 tq37 vss 3f
Cpin_tq38 tq38 vss 3f
Cpin_tq39 tq39 vss 3f
Cpin_tq40 tq40 vss 3f
Cpin_tq41 tq41 vss 3f
Cpin_tq42 tq42 vss 3f
Cpin_tq43 tq43 vss 3f
Cpin_tq44 tq44 vss 3f
Cpin_tq45 tq45 vss 3f
Cpin_tq46 tq46 vss 3f
Cpin_tq47 tq47 vss 3f
Cpin_tq48 tq48 vss 3f
Cpin_tq49 tq49 vss 3f
Cpin_tq50 tq50 vss 3f
Cpin_tq51 tq51 vss 3f
Cpin_tq52 tq52 vss 3f
Cpin_tq53 tq53 vss 3f
Cpin_tq54 tq54 vss 3f
Cpin_tq55 tq55 vss 3f
Cpin_tq56 tq56 vss 3f
Cpin_tq57 tq57 vss 3f
Cpin_tq58 tq58 vss 3f
Cpin_tq59 tq59 vss 3f
Cpin_tq60 tq60 vss 3f
Cpin_tq61 tq61 vss 3f
Cpin_tq62 tq62 vss 3f
Cpin_tq63 tq63 vss 3f

* bridges and the logic
* Thresholds and levels follow the parameter vdd, which every deck sets to the vccd level.
Ain [clk_ref rst_n raw locked start_tap stop_tap sq0 sq1 sq2
+ sq3 sq4 sq5 sq6 sq7 sq8 sq9 sq10 sq11 sq12 sq13 sq14 sq15 sq16 sq17 sq18
+ sq19 sq20 sq21 sq22 sq23 sq24 sq25 sq26 sq27 sq28 sq29 sq30 sq31 sq32 sq33 sq34
+ sq35 sq36 sq37 sq38 sq39 sq40 sq41 sq42 sq43 sq44 sq45 sq46 sq47 sq48 sq49 sq50
+ sq51 sq52 sq53 sq54 sq55 sq56 sq57 sq58 sq59 sq60 sq61 sq62 sq63 tq0 tq1 tq2
+ tq3 tq4 tq5 tq6 tq7 tq8 tq9 tq10 tq11 tq12 tq13 tq14 tq15 tq16 tq17 tq18
+ tq19 tq20 tq21 tq22 tq23 tq24 tq25 tq26 tq27 tq28 tq29 tq30 tq31 tq32 tq33 tq34
+ tq35 tq36 tq37 tq38 tq39 tq40 tq41 tq42 tq43 tq44 tq45 tq46 tq47 tq48 tq49 tq50
+ tq51 tq52 tq53 tq54 tq55 tq56 tq57 tq58 tq59 tq60 tq61 tq62 tq63
+ ] [
+ d_clk_ref d_rst_n d_raw d_locked d_start_tap d_stop_tap d_sq0 d_sq1 d_sq2 d_sq3 d_sq4 d_sq5 d_sq6
+ d_sq7 d_sq8 d_sq9 d_sq10 d_sq11 d_sq12 d_sq13 d_sq14 d_sq15 d_sq16 d_sq17 d_sq18
+ d_sq19 d_sq20 d_sq21 d_sq22 d_sq23 d_sq24 d_sq25 d_sq26 d_sq27 d_sq28 d_sq29 d_sq30
+ d_sq31 d_sq32 d_sq33 d_sq34 d_sq35 d_sq36 d_sq37 d_sq38 d_sq39 d_sq40 d_sq41 d_sq42
+ d_sq43 d_sq44 d_sq45 d_sq46 d_sq47 d_sq48 d_sq49 d_sq50 d_sq51 d_sq52 d_sq53 d_sq54
+ d_sq55 d_sq56 d_sq57 d_sq58 d_sq59 d_sq60 d_sq61 d_sq62 d_sq63 d_tq0 d_tq1 d_tq2
+ d_tq3 d_tq4 d_tq5 d_tq6 d_tq7 d_tq8 d_tq9 d_tq10 d_tq11 d_tq12 d_tq13 d_tq14
+ d_tq15 d_tq16 d_tq17 d_tq18 d_tq19 d_tq20 d_tq21 d_tq22 d_tq23 d_tq24 d_tq25 d_tq26
+ d_tq27 d_tq28 d_tq29 d_tq30 d_tq31 d_tq32 d_tq33 d_tq34 d_tq35 d_tq36 d_tq37 d_tq38
+ d_tq39 d_tq40 d_tq41 d_tq42 d_tq43 d_tq44 d_tq45 d_tq46 d_tq47 d_tq48 d_tq49 d_tq50
+ d_tq51 d_tq52 d_tq53 d_tq54 d_tq55 d_tq56 d_tq57 d_tq58 d_tq59 d_tq60 d_tq61 d_tq62
+ d_tq63
+ ] listra_logic_in
.model listra_logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

Alogic [
+ d_clk_ref d_rst_n d_raw d_locked d_start_tap d_stop_tap d_sq0 d_sq1 d_sq2 d_sq3 d_sq4 d_sq5 d_sq6
+ d_sq7 d_sq8 d_sq9 d_sq10 d_sq11 d_sq12 d_sq13 d_sq14 d_sq15 d_sq16 d_sq17 d_sq18
+ d_sq19 d_sq20 d_sq21 d_sq22 d_sq23 d_sq24 d_sq25 d_sq26 d_sq27 d_sq28 d_sq29 d_sq30
+ d_sq31 d_sq32 d_sq33 d_sq34 d_sq35 d_sq36 d_sq37 d_sq38 d_sq39 d_sq40 d_sq41 d_sq42
+ d_sq43 d_sq44 d_sq45 d_sq46 d_sq47 d_sq48 d_sq49 d_sq50 d_sq51 d_sq52 d_sq53 d_sq54
+ d_sq55 d_sq56 d_sq57 d_sq58 d_sq59 d_sq60 d_sq61 d_sq62 d_sq63 d_tq0 d_tq1 d_tq2
+ d_tq3 d_tq4 d_tq5 d_tq6 d_tq7 d_tq8 d_tq9 d_tq10 d_tq11 d_tq12 d_tq13 d_tq14
+ d_tq15 d_tq16 d_tq17 d_tq18 d_tq19 d_tq20 d_tq21 d_tq22 d_tq23 d_tq24 d_tq25 d_tq26
+ d_tq27 d_tq28 d_tq29 d_tq30 d_tq31 d_tq32 d_tq33 d_tq34 d_tq35 d_tq36 d_tq37 d_tq38
+ d_tq39 d_tq40 d_tq41 d_tq42 d_tq43 d_tq44 d_tq45 d_tq46 d_tq47 d_tq48 d_tq49 d_tq50
+ d_tq51 d_tq52 d_tq53 d_tq54 d_tq55 d_tq56 d_tq57 d_tq58 d_tq59 d_tq60 d_tq61 d_tq62
+ d_tq63
+ ] [
+ d_arm d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6 d_code7 d_code8
+ d_code9 d_code10 d_code11 d_code12 d_code13 d_done d_overflow d_ready
+ ] listra_logic_core
* Icarus cannot go back in time, and d_cosim cuts ngspice's step to an output that
* comes later than its delay after the step began. The delay is kept above the
* decks' largest step (50 ps), so every output is sent at once and no step is cut.
.model listra_logic_core d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/listra_logic_cosim.vvp"] delay=100p queue_size=256

* The output bridge drives each final inverter's gate with the complement.
Aout [d_arm d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6 d_code7 d_code8
+ d_code9 d_code10 d_code11 d_code12 d_code13 d_done d_overflow d_ready ] [
+ g_arm g_code0 g_code1 g_code2 g_code3 g_code4 g_code5 g_code6 g_code7 g_code8
+ g_code9 g_code10 g_code11 g_code12 g_code13 g_done g_overflow g_ready ] listra_logic_out
.model listra_logic_out dac_bridge out_low={vdd} out_high=0 out_undef={vdd/2} t_rise=10p t_fall=10p

* output stage
* output pair of sky130_fd_sc_hd__buf_2 in one finger each
Xn_arm arm g_arm vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
Xp_arm arm g_arm vccd vccd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn_code0 code0 g_code0 vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
Xp_code0 code0 g_code0 vccd vccd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn_code1 code1 g_code1 vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
Xp_code1 code1 g_code1 vccd vccd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn_code2 code2 g_code2 vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
Xp_code2 code2 g_code2 vccd vccd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn_code3 code3 g_code3 vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
Xp_code3 code3 g_code3 vccd vccd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn_code4 code4 g_code4 vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
Xp_code4 code4 g_code4 vccd vccd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn_code5 code5 g_code5 vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
Xp_code5 code5 g_code5 vccd vccd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn_code6 code6 g_code6 vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
Xp_code6 code6 g_code6 vccd vccd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn_code7 code7 g_code7 vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
Xp_code7 code7 g_code7 vccd vccd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn_code8 code8 g_code8 vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
Xp_code8 code8 g_code8 vccd vccd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn_code9 code9 g_code9 vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
Xp_code9 code9 g_code9 vccd vccd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn_code10 code10 g_code10 vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
Xp_code10 code10 g_code10 vccd vccd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn_code11 code11 g_code11 vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
Xp_code11 code11 g_code11 vccd vccd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn_code12 code12 g_code12 vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
Xp_code12 code12 g_code12 vccd vccd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn_code13 code13 g_code13 vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
Xp_code13 code13 g_code13 vccd vccd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn_done done g_done vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
Xp_done done g_done vccd vccd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn_overflow overflow g_overflow vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
Xp_overflow overflow g_overflow vccd vccd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn_ready ready g_ready vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
Xp_ready ready g_ready vccd vccd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends listra_logic
