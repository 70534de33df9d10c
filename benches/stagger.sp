LISTRA stagger chain: tap delays and steps against vctrl
.include "$ROOT/circuits/listra_bank.spice"

.param vctrl_bias = 0.874

* supply and control voltage
* vdda at the corner's supply, vdd (the corner sets the parameter vdda to the same value)
Vdda vdda 0 {vdd}
Vctrl vctrl_source 0 {vctrl_bias}
Rctrl vctrl_source vctrl 1k
Cctrl vctrl 0 1p

* edge in through 50 ohm, 50 ps
Vin in_source 0 pulse(0 {vdda} 1n 50p 50p 20n 40n)
Rin in_source in 50

Xstagger in tap0 tap1 tap2 tap3 vctrl vdda 0 listra_stagger

* a bank on every tap
Vinp inp 0 {vdda/2 + 0.05}
Vinn inn 0 {vdda/2 - 0.05}
Xbank0 tap0 inp inn inp inn inp inn inp inn inp inn inp inn inp inn inp inn inp inn inp inn inp inn inp inn inp inn inp inn inp inn inp inn inp inn
+ q0_0 q0_1 q0_2 q0_3 q0_4 q0_5 q0_6 q0_7 q0_8 q0_9 q0_10 q0_11 q0_12 q0_13 q0_14 q0_15 vdda 0 listra_bank
Xbank1 tap1 inp inn inp inn inp inn inp inn inp inn inp inn inp inn inp inn inp inn inp inn inp inn inp inn inp inn inp inn inp inn inp inn inp inn
+ q1_0 q1_1 q1_2 q1_3 q1_4 q1_5 q1_6 q1_7 q1_8 q1_9 q1_10 q1_11 q1_12 q1_13 q1_14 q1_15 vdda 0 listra_bank
Xbank2 tap2 inp inn inp inn inp inn inp inn inp inn inp inn inp inn inp inn inp inn inp inn inp inn inp inn inp inn inp inn inp inn inp inn inp inn
+ q2_0 q2_1 q2_2 q2_3 q2_4 q2_5 q2_6 q2_7 q2_8 q2_9 q2_10 q2_11 q2_12 q2_13 q2_14 q2_15 vdda 0 listra_bank
Xbank3 tap3 inp inn inp inn inp inn inp inn inp inn inp inn inp inn inp inn inp inn inp inn inp inn inp inn inp inn inp inn inp inn inp inn inp inn
+ q3_0 q3_1 q3_2 q3_3 q3_4 q3_5 q3_6 q3_7 q3_8 q3_9 q3_10 q3_11 q3_12 q3_13 q3_14 q3_15 vdda 0 listra_bank

.save v(vdda) v(vctrl) v(in) v(tap0) v(tap1) v(tap2) v(tap3)
+ v(xstagger.t3p1) v(xstagger.t3p2) v(xstagger.t0p1) v(xstagger.t0p2)

.control
set num_threads=1

* Rising edges are found by counting the samples below half supply on a
* 1 ps grid, since every node starts low and rises once.
* figures at the nominal point, the locked vctrl at tt
set nominal = 0.874
echo vctrl_V tap0 tap1 tap2 tap3 step1 step2 step3 slow_pair fast_pair (ps)
foreach vc 0.85 0.9 0.95 1.0 1.8 $nominal
  alterparam vctrl_bias = $vc
  reset
  tran 1p 6n 0 20p
  linearize v(vdda) v(vctrl) v(in) v(tap0) v(tap1) v(tap2) v(tap3) v(xstagger.t3p1) v(xstagger.t3p2) v(xstagger.t0p1) v(xstagger.t0p2)
  let half = 0.5*v(vdda)[0]
  let vctrl_v = v(vctrl)[0]
  let t_in = length(time)*mean(v(in) lt half)
  let tap0_ps = length(time)*mean(v(tap0) lt half) - t_in
  let tap1_ps = length(time)*mean(v(tap1) lt half) - t_in
  let tap2_ps = length(time)*mean(v(tap2) lt half) - t_in
  let tap3_ps = length(time)*mean(v(tap3) lt half) - t_in
  let slow_pair_ps = length(time)*mean(v(xstagger.t3p2) lt half) - length(time)*mean(v(xstagger.t3p1) lt half)
  let fast_pair_ps = length(time)*mean(v(xstagger.t0p2) lt half) - length(time)*mean(v(xstagger.t0p1) lt half)
  let step1 = tap1_ps - tap0_ps
  let step2 = tap2_ps - tap1_ps
  let step3 = tap3_ps - tap2_ps
  echo $&vctrl_v $&tap0_ps $&tap1_ps $&tap2_ps $&tap3_ps $&step1 $&step2 $&step3 $&slow_pair_ps $&fast_pair_ps
  if $vc = $nominal
    let step_ps = (tap3_ps - tap0_ps)/3
    let step_min_ps = min(step1, min(step2, step3))
    let step_max_ps = max(step1, max(step2, step3))
    print vctrl_v tap0_ps tap1_ps tap2_ps tap3_ps step_ps step_min_ps step_max_ps slow_pair_ps fast_pair_ps
  end
  destroy all
end
.endc
.end
