LISTRA PFD and pump: net charge a period against phase error, under the loops' step control and at a fine step
.include "$ROOT/benches/trim_held.spice"

.param offset_ps = 0
* near every corner's lock point (0.85 to 0.92 V)
.param vctrl_start = 0.87
* step windows as in the loops: the reference edges begin at 1 ns, and buffered ph0
* follows 500 ps later at both ff corners (listra/step.py)
.param reference_at = 1n
.param ph0_at = 500p
.include "$ROOT/benches/step_window.spice"

* supply through package resistance
* vdda at the corner's supply, vdd (the corner sets the parameter vdda to the same value)
Vdda vdda_pin 0 {vdd}
Rdda vdda_pin vdda 0.5

* vctrl free on the pump's loop capacitor, so its mean moves by the pump's net charge
.ic v(vctrl)={vctrl_start}

* replica bias with its start-up released, for vbp
Rrst rst_n vdda 10k
Rharmonic harmonic 0 10k
Rshort short vdda 10k
Xbias vctrl vbp rst_n harmonic short bias_hold vdda 0 listra_bias
.ic v(xbias.timer)={vdda}

* ref and fb, each through 50 ohm and its own reference buffer, as ph0 reaches the PFD
* fb is ref moved by offset_ps, so the offset is the phase error at the PFD.
Vref ref_source 0 pulse(0 {vdda} 1n 50p 50p 1.95n 4n)
Rref ref_source ref_clk 50
Vfb fb_source 0 pulse(0 {vdda} {1n + offset_ps*1p} 50p 50p 1.95n 4n)
Rfb fb_source fb_clk 50
Xrefbuf ref_clk ph0p ph0n ref_copy vctrl vbp vdda 0 listra_ref_buffer
Xfbbuf fb_clk ph16p ph16n fb_copy vctrl vbp vdda 0 listra_ref_buffer
Cref_copy ref_copy 0 3f
Cfb_copy fb_copy 0 3f

* each output as a line node: the next element, its wire and two phase buffers
Xnext0 ph0p ph0n next0p next0n vctrl vbp vdda 0 listra_delay_cell
Xnext16 ph16p ph16n next16p next16n vctrl vbp vdda 0 listra_delay_cell
Cline0p ph0p 0 3f
Cline0n ph0n 0 3f
Cline16p ph16p 0 3f
Cline16n ph16n 0 3f
Xbuf0p ph0p bph0p vdda 0 listra_phase_buffer
Xbuf0n ph0n bph0n vdda 0 listra_phase_buffer
Xbuf16p ph16p bph16p vdda 0 listra_phase_buffer
Xbuf16n ph16n bph16n vdda 0 listra_phase_buffer

* buffered phases loaded as in listra_dll: eight latch inputs, wire, the dummy taps
Xloads0 0 bph0p bph0n vdda 0 listra_latch_input m=8
Xloads16 0 bph16p bph16n vdda 0 listra_latch_input m=8
Cwire0p bph0p 0 10f
Cwire0n bph0n 0 10f
Cwire16p bph16p 0 10f
Cwire16n bph16n 0 10f
XtapN0n 0 bph0n 0 0 sky130_fd_pr__nfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapP0n vdda bph0n vdda vdda sky130_fd_pr__pfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapN16n 0 bph16n 0 0 sky130_fd_pr__nfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
XtapP16n vdda bph16n vdda vdda sky130_fd_pr__pfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46

* start state released at 2 ns, so the PFD pairs fb with the ref edge after it
Vhold hold_source 0 pwl(0 {vdda} 2n {vdda} 2.05n 0)
Rhold hold_source hold 1k

* PFD, pump and dump buffer as in listra_dll
Xpfd bph0p bph16p hold vctrl vbp up upb dn dnb vdda 0 listra_pfd
Xcp up upb dn dnb trim0 trim1 trim2 trim3 vctrl dump vbp vdda 0 listra_cp
Xcpbuf vctrl dump vbp vdda 0 listra_cp_buffer
Vtrim0 trim0_source 0 {trim0*vdda}
Rtrim0 trim0_source trim0 1k
Vtrim1 trim1_source 0 {trim1*vdda}
Rtrim1 trim1_source trim1 1k
Vtrim2 trim2_source 0 {trim2*vdda}
Rtrim2 trim2_source trim2 1k
Vtrim3 trim3_source 0 {trim3*vdda}
Rtrim3 trim3_source trim3 1k

.save v(vctrl) v(bph0p) v(bph0n) v(xpfd.upq) v(xpfd.dnq)
.option klu

.control
set num_threads=1

* The pump's net charge over four periods is the move of vctrl's mean over a
* period, from the first period that the PFD compares to the fifth.
* A mean rather than a sample, because every element's edge kicks vctrl. Each
* offset runs once under the loops' control (25 ps cap, the windows' corners) and
* once at a 2 ps cap.
foreach offset -20 -12 -6 -2 0 2 6 12 20
  alterparam offset_ps = $offset
  reset
  tran 25p 33n 0 25p
  meas tran control_before avg v(vctrl) from=13n to=17n
  meas tran control_after avg v(vctrl) from=29n to=33n
  let control = control_after - control_before
  let control_points = length(time)
  set control_charge = "$&control"
  set control_count = "$&control_points"
  wrdata pump_charge_{$offset}.txt v(bph0p) v(bph0n) v(xpfd.upq) v(xpfd.dnq)
  destroy all
  reset
  tran 2p 33n 0 2p
  meas tran fine_before avg v(vctrl) from=13n to=17n
  meas tran fine_after avg v(vctrl) from=29n to=33n
  let fine = fine_after - fine_before
  let fine_points = length(time)
  echo charge_point $offset $control_charge $&fine $control_count $&fine_points
  destroy all
end
.endc
.end
