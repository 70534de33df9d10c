LISTRA delay line alone at vctrl = vdda
.include "$ROOT/circuits/listra_delay_line.spice"
.include "$ROOT/circuits/listra_delay_cell.spice"

Vdd vdda 0 {vdd}

* vctrl at the supply, where the line starts
Vctrl vctrl 0 {vdd}

* vbp from one element's starving pair, as the replica bias makes it
XNR vbp vctrl 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPR vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ph0 pair from 50 ps ramps
Vinp ph0p 0 pwl(0 0 0.5n 0 0.55n {vdd})
Vinn ph0n 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0)

* each phase carries a phase buffer's input stage
.subckt phase_load in vdda vss
XP mid in vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.42 ps=2.42
XN mid in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends
Xline ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n ph4p ph4n ph5p ph5n ph6p ph6n ph7p ph7n ph8p ph8n
+ ph9p ph9n ph10p ph10n ph11p ph11n ph12p ph12n ph13p ph13n ph14p ph14n ph15p ph15n ph16p ph16n
+ vctrl vbp vdda 0 listra_delay_line
XL0p ph0p vdda 0 phase_load
XL0n ph0n vdda 0 phase_load
XL1p ph1p vdda 0 phase_load
XL1n ph1n vdda 0 phase_load
XL2p ph2p vdda 0 phase_load
XL2n ph2n vdda 0 phase_load
XL3p ph3p vdda 0 phase_load
XL3n ph3n vdda 0 phase_load
XL4p ph4p vdda 0 phase_load
XL4n ph4n vdda 0 phase_load
XL5p ph5p vdda 0 phase_load
XL5n ph5n vdda 0 phase_load
XL6p ph6p vdda 0 phase_load
XL6n ph6n vdda 0 phase_load
XL7p ph7p vdda 0 phase_load
XL7n ph7n vdda 0 phase_load
XL8p ph8p vdda 0 phase_load
XL8n ph8n vdda 0 phase_load
XL9p ph9p vdda 0 phase_load
XL9n ph9n vdda 0 phase_load
XL10p ph10p vdda 0 phase_load
XL10n ph10n vdda 0 phase_load
XL11p ph11p vdda 0 phase_load
XL11n ph11n vdda 0 phase_load
XL12p ph12p vdda 0 phase_load
XL12n ph12n vdda 0 phase_load
XL13p ph13p vdda 0 phase_load
XL13n ph13n vdda 0 phase_load
XL14p ph14p vdda 0 phase_load
XL14n ph14n vdda 0 phase_load
XL15p ph15p vdda 0 phase_load
XL15n ph15n vdda 0 phase_load
XL16p ph16p vdda 0 phase_load
XL16n ph16n vdda 0 phase_load

.save v(ph0p) v(ph0n) v(ph4p) v(ph4n) v(ph12p) v(ph12n) v(ph16p) v(ph16n)

.control
set num_threads=1
tran 5p 10n
meas tran t0 when v(ph0p)=v(ph0n) rise=1
meas tran t4 when v(ph4p)=v(ph4n) rise=1
meas tran t12 when v(ph12p)=v(ph12n) rise=1
meas tran t16 when v(ph16p)=v(ph16n) rise=1
let line_ns = (t16 - t0) * 1e9
let element_ps = (t12 - t4) / 8 * 1e12
print line_ns
print element_ps
.endc
.end
