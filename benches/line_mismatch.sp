LISTRA DLL started near lock, slot INL under mismatch
.include "$ROOT/circuits/listra_dll.spice"
.include "$ROOT/benches/trim_held.spice"

* vctrl at lock in the tt lock run
.param vstart = 0.874

* step windows as in the loops: the reference edges begin at 1 ns, and buffered ph0
* follows 550 ps later at tt (listra/step.py)
.param reference_at = 1n
.param ph0_at = 550p
.include "$ROOT/benches/step_window.spice"

* supply through package resistance
* vdda at the corner's supply, vdd (the corner sets the parameter vdda to the same value)
Vdda vdda_pin 0 {vdd}
Rdda vdda_pin vdda 0.5

* reference through 50 ohm, 50 ps edges
Vref ref_source 0 pulse(0 {vdda} 1n 50p 50p 1.95n 4n)
Rref ref_source ref_clk 50
Cclk_ref clk_ref 0 3f

* reset held off, trim as held
Vrst rst_source 0 {vdda}
Rrst rst_source rst_n 1k
Vtrim0 trim0_source 0 {trim0*vdda}
Rtrim0 trim0_source trim0 1k
Vtrim1 trim1_source 0 {trim1*vdda}
Rtrim1 trim1_source trim1 1k
Vtrim2 trim2_source 0 {trim2*vdda}
Rtrim2 trim2_source trim2 1k
Vtrim3 trim3_source 0 {trim3*vdda}
Rtrim3 trim3_source trim3 1k

Xdll ref_clk rst_n trim0 trim1 trim2 trim3
+ bph0p bph0n bph1p bph1n bph2p bph2n bph3p bph3n bph4p bph4n bph5p bph5n bph6p bph6n bph7p bph7n
+ bph8p bph8n bph9p bph9n bph10p bph10n bph11p bph11n bph12p bph12n bph13p bph13n bph14p bph14n bph15p bph15n bph16p bph16n
+ clk_ref vctrl locked vdda 0 listra_dll

* front end armed and idle
Varm arm_source 0 {vdda}
Rarm arm_source arm 1k
.include "$ROOT/benches/macro_loads.spice"

* start near lock with the start-up already released
* A start without an operating point (uic) puts every other node at 0 V, and the
* loop then takes longer than the run to settle.
.ic v(vctrl)={vstart} v(xdll.xbias.timer)={vdda}

* up and dn are taken at the PFD's flip-flop outputs, where its reset delay acts;
* the switch drivers after them are skewed on purpose (doc/notes/listra_pfd.md)
.save v(vdda) v(vctrl) v(xdll.ph16p) v(bph16p) v(bph16n) v(xdll.xpfd.upq) v(xdll.xpfd.dnq) v(xdll.hold) v(locked)
.save v(bph0p) v(bph0n) v(bph1p) v(bph1n) v(bph2p) v(bph2n) v(bph3p) v(bph3n) v(bph4p) v(bph4n) v(bph5p) v(bph5n) v(bph6p) v(bph6n) v(bph7p) v(bph7n) v(bph8p) v(bph8n) v(bph9p) v(bph9n) v(bph10p) v(bph10n) v(bph11p) v(bph11n) v(bph12p) v(bph12n) v(bph13p) v(bph13n) v(bph14p) v(bph14n) v(bph15p) v(bph15n)

.option klu

.control
set num_threads=1

tran 25p 120n 0 25p
wrdata lock_loop.txt v(vdda) v(vctrl) v(xdll.ph16p) v(bph16p) v(bph16n) v(xdll.xpfd.upq) v(xdll.xpfd.dnq) v(xdll.hold) v(locked)
wrdata lock_phases.txt v(bph0p) v(bph0n) v(bph1p) v(bph1n) v(bph2p) v(bph2n) v(bph3p) v(bph3n) v(bph4p) v(bph4n) v(bph5p) v(bph5n) v(bph6p) v(bph6n) v(bph7p) v(bph7n) v(bph8p) v(bph8n) v(bph9p) v(bph9n) v(bph10p) v(bph10n) v(bph11p) v(bph11n) v(bph12p) v(bph12n) v(bph13p) v(bph13n) v(bph14p) v(bph14n) v(bph15p) v(bph15n)
echo line waveforms written
.endc
.end
