* LISTRA front end as the DLL's load: catches armed and idle, stagger chains, banks' input side
* Catches and nets are named as in circuits/listra.spice. The including deck drives arm.
* Idle loads that are alike are merged into one instance with m, which costs a
* fraction of the CPU time and needs no mismatch of its own.
Vstart start_source 0 0
Rstart start_source start 50
Vstop stop_source 0 0
Rstop stop_source stop 50
Xstart_catch start arm vdda start_held vdda 0 listra_edge
Xstop_catch stop arm start_held stop_held vdda 0 listra_edge

* both stagger chains, idle, as one instance of two
Xstaggers start_held start_tap0 start_tap1 start_tap2 start_tap3 vctrl vdda 0 listra_stagger m=2

* banks' input side, the eight banks of each phase as one instance of eight
Xloads0 0 bph0p bph0n vdda 0 listra_latch_input m=8
Xloads1 0 bph1p bph1n vdda 0 listra_latch_input m=8
Xloads2 0 bph2p bph2n vdda 0 listra_latch_input m=8
Xloads3 0 bph3p bph3n vdda 0 listra_latch_input m=8
Xloads4 0 bph4p bph4n vdda 0 listra_latch_input m=8
Xloads5 0 bph5p bph5n vdda 0 listra_latch_input m=8
Xloads6 0 bph6p bph6n vdda 0 listra_latch_input m=8
Xloads7 0 bph7p bph7n vdda 0 listra_latch_input m=8
Xloads8 0 bph8p bph8n vdda 0 listra_latch_input m=8
Xloads9 0 bph9p bph9n vdda 0 listra_latch_input m=8
Xloads10 0 bph10p bph10n vdda 0 listra_latch_input m=8
Xloads11 0 bph11p bph11n vdda 0 listra_latch_input m=8
Xloads12 0 bph12p bph12n vdda 0 listra_latch_input m=8
Xloads13 0 bph13p bph13n vdda 0 listra_latch_input m=8
Xloads14 0 bph14p bph14n vdda 0 listra_latch_input m=8
Xloads15 0 bph15p bph15n vdda 0 listra_latch_input m=8
Xloads16 0 bph16p bph16n vdda 0 listra_latch_input m=8
