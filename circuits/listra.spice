* LISTRA time-to-digital converter, top level
.subckt listra vdda vccd vss ref_clk start stop rst_n raw trim0 trim1 trim2 trim3
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 done overflow ready locked

* timing core
Xdll ref_clk rst_n trim0 trim1 trim2 trim3
+ bph0p bph0n bph1p bph1n bph2p bph2n bph3p bph3n bph4p bph4n bph5p bph5n bph6p bph6n bph7p bph7n bph8p bph8n bph9p bph9n bph10p bph10n bph11p bph11n bph12p bph12n bph13p bph13n bph14p bph14n bph15p bph15n bph16p bph16n
+ clk_ref vctrl locked vdda vss listra_dll

* edge catches
Xstart_catch start arm vdda start_held vdda vss listra_edge
Xstop_catch stop arm start_held stop_held vdda vss listra_edge

* stagger chains
Xstart_stagger start_held start_tap0 start_tap1 start_tap2 start_tap3 vctrl vdda vss listra_stagger
Xstop_stagger stop_held stop_tap0 stop_tap1 stop_tap2 stop_tap3 vctrl vdda vss listra_stagger

* latch banks
Xstart_bank0 start_tap0
+ bph0p bph0n bph1p bph1n bph2p bph2n bph3p bph3n bph4p bph4n bph5p bph5n bph6p bph6n bph7p bph7n bph8p bph8n bph9p bph9n bph10p bph10n bph11p bph11n bph12p bph12n bph13p bph13n bph14p bph14n bph15p bph15n bph16p bph16n
+ sq0 sq1 sq2 sq3 sq4 sq5 sq6 sq7 sq8 sq9 sq10 sq11 sq12 sq13 sq14 sq15 vdda vss listra_bank
Xstart_bank1 start_tap1
+ bph0p bph0n bph1p bph1n bph2p bph2n bph3p bph3n bph4p bph4n bph5p bph5n bph6p bph6n bph7p bph7n bph8p bph8n bph9p bph9n bph10p bph10n bph11p bph11n bph12p bph12n bph13p bph13n bph14p bph14n bph15p bph15n bph16p bph16n
+ sq16 sq17 sq18 sq19 sq20 sq21 sq22 sq23 sq24 sq25 sq26 sq27 sq28 sq29 sq30 sq31 vdda vss listra_bank
Xstart_bank2 start_tap2
+ bph0p bph0n bph1p bph1n bph2p bph2n bph3p bph3n bph4p bph4n bph5p bph5n bph6p bph6n bph7p bph7n bph8p bph8n bph9p bph9n bph10p bph10n bph11p bph11n bph12p bph12n bph13p bph13n bph14p bph14n bph15p bph15n bph16p bph16n
+ sq32 sq33 sq34 sq35 sq36 sq37 sq38 sq39 sq40 sq41 sq42 sq43 sq44 sq45 sq46 sq47 vdda vss listra_bank
Xstart_bank3 start_tap3
+ bph0p bph0n bph1p bph1n bph2p bph2n bph3p bph3n bph4p bph4n bph5p bph5n bph6p bph6n bph7p bph7n bph8p bph8n bph9p bph9n bph10p bph10n bph11p bph11n bph12p bph12n bph13p bph13n bph14p bph14n bph15p bph15n bph16p bph16n
+ sq48 sq49 sq50 sq51 sq52 sq53 sq54 sq55 sq56 sq57 sq58 sq59 sq60 sq61 sq62 sq63 vdda vss listra_bank
Xstop_bank0 stop_tap0
+ bph0p bph0n bph1p bph1n bph2p bph2n bph3p bph3n bph4p bph4n bph5p bph5n bph6p bph6n bph7p bph7n bph8p bph8n bph9p bph9n bph10p bph10n bph11p bph11n bph12p bph12n bph13p bph13n bph14p bph14n bph15p bph15n bph16p bph16n
+ tq0 tq1 tq2 tq3 tq4 tq5 tq6 tq7 tq8 tq9 tq10 tq11 tq12 tq13 tq14 tq15 vdda vss listra_bank
Xstop_bank1 stop_tap1
+ bph0p bph0n bph1p bph1n bph2p bph2n bph3p bph3n bph4p bph4n bph5p bph5n bph6p bph6n bph7p bph7n bph8p bph8n bph9p bph9n bph10p bph10n bph11p bph11n bph12p bph12n bph13p bph13n bph14p bph14n bph15p bph15n bph16p bph16n
+ tq16 tq17 tq18 tq19 tq20 tq21 tq22 tq23 tq24 tq25 tq26 tq27 tq28 tq29 tq30 tq31 vdda vss listra_bank
Xstop_bank2 stop_tap2
+ bph0p bph0n bph1p bph1n bph2p bph2n bph3p bph3n bph4p bph4n bph5p bph5n bph6p bph6n bph7p bph7n bph8p bph8n bph9p bph9n bph10p bph10n bph11p bph11n bph12p bph12n bph13p bph13n bph14p bph14n bph15p bph15n bph16p bph16n
+ tq32 tq33 tq34 tq35 tq36 tq37 tq38 tq39 tq40 tq41 tq42 tq43 tq44 tq45 tq46 tq47 vdda vss listra_bank
Xstop_bank3 stop_tap3
+ bph0p bph0n bph1p bph1n bph2p bph2n bph3p bph3n bph4p bph4n bph5p bph5n bph6p bph6n bph7p bph7n bph8p bph8n bph9p bph9n bph10p bph10n bph11p bph11n bph12p bph12n bph13p bph13n bph14p bph14n bph15p bph15n bph16p bph16n
+ tq48 tq49 tq50 tq51 tq52 tq53 tq54 tq55 tq56 tq57 tq58 tq59 tq60 tq61 tq62 tq63 vdda vss listra_bank

* logic
Xlogic clk_ref rst_n raw locked start_tap0 stop_tap0
+ sq0 sq1 sq2 sq3 sq4 sq5 sq6 sq7 sq8 sq9 sq10 sq11 sq12 sq13 sq14 sq15 sq16 sq17 sq18 sq19 sq20 sq21 sq22 sq23 sq24 sq25 sq26 sq27 sq28 sq29 sq30 sq31 sq32 sq33 sq34 sq35 sq36 sq37 sq38 sq39 sq40 sq41 sq42 sq43 sq44 sq45 sq46 sq47 sq48 sq49 sq50 sq51 sq52 sq53 sq54 sq55 sq56 sq57 sq58 sq59 sq60 sq61 sq62 sq63
+ tq0 tq1 tq2 tq3 tq4 tq5 tq6 tq7 tq8 tq9 tq10 tq11 tq12 tq13 tq14 tq15 tq16 tq17 tq18 tq19 tq20 tq21 tq22 tq23 tq24 tq25 tq26 tq27 tq28 tq29 tq30 tq31 tq32 tq33 tq34 tq35 tq36 tq37 tq38 tq39 tq40 tq41 tq42 tq43 tq44 tq45 tq46 tq47 tq48 tq49 tq50 tq51 tq52 tq53 tq54 tq55 tq56 tq57 tq58 tq59 tq60 tq61 tq62 tq63
+ arm code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 done overflow ready vccd vss listra_logic
.ends listra
