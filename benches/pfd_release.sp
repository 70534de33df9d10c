LISTRA PFD: release of the start state across one reference period

.param period = 4n
.param steps = 16
.param release_step = 0
.param line_delay_ps = 3940
.param line_delay = {line_delay_ps*1p}
.param release_at = {4n + release_step*period/steps}
* the line's locked vctrl, chosen for the corner in the control block
.param vctrl_bias = 0.875

* supply and bias
* vdda at the corner's supply, vdd (the corner sets the parameter vdda to the same value)
Vdda vdda 0 {vdd}
Vctrl vctrl_source 0 {vctrl_bias}
Rctrl vctrl_source vctrl 1k
Cctrl vctrl 0 1p
* replica leg for vbp, sized as a starving pair
XREPN vbp vctrl 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XREPP vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Btemp celsius 0 v=temper

* ref and fb at 250 MHz through 50 ohm, 60 ps edges
Vref ref_source 0 pulse(0 {vdda} 1n 60p 60p {period/2-60p} {period})
Rref ref_source ref 50
Vfb fb_source 0 pulse(0 {vdda} {1n+line_delay} 60p 60p {period/2-60p} {period})
Rfb fb_source fb 50

* hold falls at release_at
Vhold hold_source 0 pwl(0 {vdda} {release_at} {vdda} {release_at+50p} 0)
Rhold hold_source hold 50

Xpfd ref fb hold vctrl vbp up upb dn dnb vdda 0 listra_pfd

* steering switches as load
Vswitch switch 0 {vdda/2}
XLUP switch up switch vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLUPB switch upb switch vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLDN switch dn switch 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLDNB switch dnb switch 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* up and dn are judged at the flip-flop outputs, where the detector decides; the
* switch gates are written too, for their swing
.save v(ref) v(fb) v(hold) v(xpfd.upq) v(xpfd.dnq) v(up) v(upb) v(dn) v(dnb) v(celsius) v(vdda)

.control
set num_threads=1

* Each corner, told apart by supply and temperature, has its line's locked vctrl
* (lock bench, schematic) and its shortest line, the line at vctrl = vdda from
* buffered ph0 to buffered ph16 with the reference buffer and all 34 phase
* buffers (development deck, schematic); doc/notes/pfd_release_corners.md.
op
let supply = v(vdda)
let temperature = v(celsius)
let locked = 0.875
let shortest = 1645
if supply < 1.75
  let locked = 0.917
  let shortest = 2163
  if temperature > 50
    let locked = 0.882
    let shortest = 2125
  end
end
if supply > 1.85
  let locked = 0.879
  let shortest = 1303
  if temperature > 50
    let locked = 0.850
    let shortest = 1391
  end
end
let middle = floor((shortest + 4000)/2)
set locked_vctrl = "$&locked"
set shortest_line = "$&shortest"
set middle_line = "$&middle"
echo locked vctrl $locked_vctrl V, shortest line $shortest_line ps
alterparam vctrl_bias = $locked_vctrl
destroy all

* line delays from the shortest through slightly fast and locked to slightly slow
foreach delay $shortest_line $middle_line 3940 4000 4060
  alterparam line_delay_ps = $delay
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    alterparam release_step = $k
    reset
    tran 5p 28n 0 20p
    wrdata pfd_release_{$delay}_{$k}.txt v(ref) v(fb) v(hold) v(xpfd.upq) v(xpfd.dnq) v(up) v(upb) v(dn) v(dnb)
    destroy all
  end
end
.endc
.end
