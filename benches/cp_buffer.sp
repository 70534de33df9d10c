LISTRA pump dump buffer, loop gain with the pump as load
.include "$ROOT/benches/trim_held.spice"

.param vlock = 0.95

* vdda at the corner's supply, vdd (the corner sets the parameter vdda to the same value)
Vdd vdda 0 {vdd}

* vctrl held at its locked value, ac stimulus
Vctrl vctrl 0 dc {vlock} ac 1

* replica bias for vbp, reset held off
Rrst rst_n vdda 10k
* detector inputs: no harmonic, line short
Rharmonic harmonic 0 10k
Rshort short vdda 10k
Xbias vctrl vbp rst_n harmonic short hold vdda 0 listra_bias

* pump idle, both sources steered to dump
Rup up 0 1k
Rupb upb vdda 1k
Rdn dn 0 1k
Rdnb dnb vdda 1k
Vtrim0 trim0 0 {trim0*vdda}
Vtrim1 trim1 0 {trim1*vdda}
Vtrim2 trim2 0 {trim2*vdda}
Vtrim3 trim3 0 {trim3*vdda}
Xcp up upb dn dnb trim0 trim1 trim2 trim3 vctrl dump vbp vdda 0 listra_cp

Xbuf vctrl dump vbp vdda 0 listra_cp_buffer

.control
set num_threads=1
op
let offset_mv = (v(dump) - v(vctrl)) * 1000
echo dump offset (mV) $&offset_mv

* The buffer is its own unity feedback, so the loop gain is H/(1-H).
ac dec 40 1k 10g
let loop = v(dump) / (1 - v(dump))
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac unity_hz when loop_db=0 fall=1 > /dev/null
meas ac loop_phase find loop_deg at=unity_hz > /dev/null
meas ac dc_gain_db find loop_db at=1e3 > /dev/null
let phase_margin_deg = 180 + loop_phase
print phase_margin_deg
echo unity-gain frequency (Hz) $&unity_hz, low-frequency loop gain (dB) $&dc_gain_db
.endc
.end
