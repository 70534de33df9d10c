LISTRA edge catch: start and stop order, shortest pair

* supply and control voltage
* vdda at the corner's supply, vdd (the corner sets the parameter vdda to the same value)
Vdda vdda 0 {vdd}
Vctrl vctrl_source 0 0.9
Rctrl vctrl_source vctrl 1k
Cctrl vctrl 0 1p

* arm from the logic, through 50 ohm
Varm arm_source 0 pwl(0 0 2n 0 2.05n {vdda} 20n {vdda} 20.05n 0 22n 0 22.05n {vdda}
+ 37n {vdda} 37.05n 0 39n 0 39.05n {vdda} 51n {vdda} 51.05n 0 53n 0 53.05n {vdda}
+ 61n {vdda} 61.05n 0 63n 0 63.05n {vdda})
Rarm arm_source arm 50

* start at 10.05 ns, stop 4.1 ns later, then a stop at 25 ns before a start at 28 ns and a stop at 33 ns
* odd sequences: two starts (41 and 44 ns) before a stop (47 ns), a lone stop (55 ns), and a
* start one period after the catches are armed again (67.05 ns, where ready rises) with its stop
Vstart start_source 0 pwl(0 0 10.05n 0 10.1n {vdda} 11.05n {vdda} 11.1n 0 28n 0 28.05n {vdda} 29n {vdda} 29.05n 0
+ 41n 0 41.05n {vdda} 42n {vdda} 42.05n 0 44n 0 44.05n {vdda} 45n {vdda} 45.05n 0
+ 67.05n 0 67.1n {vdda} 68.05n {vdda} 68.1n 0)
Vstop stop_source 0 pwl(0 0 14.15n 0 14.2n {vdda} 15.15n {vdda} 15.2n 0 25n 0 25.05n {vdda} 26n {vdda} 26.05n 0
+ 33n 0 33.05n {vdda} 34n {vdda} 34.05n 0 47n 0 47.05n {vdda} 48n {vdda} 48.05n 0
+ 55n 0 55.05n {vdda} 56n {vdda} 56.05n 0 71.15n 0 71.2n {vdda} 72.15n {vdda} 72.2n 0)
Rstart start_source start 50
Rstop stop_source stop 50

Xstart start arm vdda start_q vdda 0 listra_edge
Xstop stop arm start_q stop_q vdda 0 listra_edge

* each catch drives its stagger chain
Xstart_chain start_q start_tap0 start_tap1 start_tap2 start_tap3 vctrl vdda 0 listra_stagger
Xstop_chain stop_q stop_tap0 stop_tap1 stop_tap2 stop_tap3 vctrl vdda 0 listra_stagger

.save v(vdda) v(start) v(stop) v(start_q) v(stop_q)

.control
set num_threads=1
tran 1p 75n 0 20p

* 1 ps grid: an index is a time in ps
linearize v(vdda) v(start) v(stop) v(start_q) v(stop_q)
let half = 0.5*v(vdda)[0]
let failures = 0

* start then stop
if (v(start_q)[9900] gt half) or (v(start_q)[12000] lt half) or (v(stop_q)[14000] gt half) or (v(stop_q)[16000] lt half)
  let failures = failures + 1
  echo start then stop caught wrong
end

* disarm clears both
if (v(start_q)[21500] gt half) or (v(stop_q)[21500] gt half)
  let failures = failures + 1
  echo disarm did not clear
end

* stop before start ignored, the next stop caught
if (v(stop_q)[27000] gt half) or (v(start_q)[30000] lt half) or (v(stop_q)[32500] gt half) or (v(stop_q)[35000] lt half)
  let failures = failures + 1
  echo stop before start not ignored
end
* odd sequences, counted apart
let odd = 0

* a second start before the stop changes nothing
if (v(start_q)[38500] gt half) or (v(stop_q)[38500] gt half)
  let odd = odd + 1
  echo disarm before the two starts did not clear
end
if (v(start_q)[43000] lt half) or (v(stop_q)[46000] gt half) or (v(start_q)[49000] lt half) or (v(stop_q)[49000] lt half)
  let odd = odd + 1
  echo two starts before a stop caught wrong
end

* a lone stop is ignored
if (v(stop_q)[57000] gt half) or (v(stop_q)[60500] gt half) or (v(start_q)[60500] gt half)
  let odd = odd + 1
  echo lone stop not ignored
end

* a start right after ready
if (v(start_q)[66900] gt half) or (v(start_q)[69000] lt half) or (v(stop_q)[71000] gt half) or (v(stop_q)[73000] lt half)
  let odd = odd + 1
  echo start right after ready caught wrong
end
let odd_wrong_outcomes = odd
let edge_ok = (failures eq 0)
print edge_ok odd_wrong_outcomes

* catch delays, counted as samples below half supply, each node rising once in its window
let start_in = v(start)[5000,10900]
let start_out = v(start_q)[5000,10900]
let stop_in = v(stop)[13000,15000]
let stop_out = v(stop_q)[13000,15000]
let catch_delay_ps = length(start_out)*mean(start_out lt half) - length(start_in)*mean(start_in lt half)
let stop_delay = length(stop_out)*mean(stop_out lt half) - length(stop_in)*mean(stop_in lt half)
let pair_error_ps = stop_delay - catch_delay_ps
print catch_delay_ps pair_error_ps
.endc
.end
