LISTRA pump: up and dn currents against vctrl and the trim code
* vctrl and the dump node are held by sources, the replica bias sets vbp from
* vctrl, one pump has up alone on and a second one dn alone, and each pump's
* vctrl pin is fed through an ammeter. The first sweep prints, a line a point,
* code, vctrl, up and dn in uA and up/dn, then vds less vdsat (V) of the dn
* source, its cascode, the up source and its cascode. The second steps the code
* from 0 to 15 at vctrl = 0.875 V (the lock at tt) and prints the smallest step
* of up/dn, which is negative if the ratio is not monotonic.

* vdda at the corner's supply, vdd (the corner sets the parameter vdda to the same value)
Vdd vdda 0 {vdd}
Vc vctrl 0 0.9
* detector inputs: no harmonic, line short
Rharmonic harmonic 0 10k
Rshort short vdda 10k
Xbias vctrl vbp vdda harmonic short hold vdda 0 listra_bias

* up only: up high, upb low, dn low, dnb high
VmA vctrl va 0
VdA dA 0 0.9
XcpA vdda 0 0 vdda t0 t1 t2 t3 va dA vbp vdda 0 listra_cp
* dn only
VmB vctrl vb 0
VdB dB 0 0.9
XcpB 0 vdda vdda 0 t0 t1 t2 t3 vb dB vbp vdda 0 listra_cp

Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0

.control
set num_threads=1
foreach code 0 8 15
  let c = $code
  let b0 = c - 2*floor(c/2)
  let b1 = floor(c/2) - 2*floor(c/4)
  let b2 = floor(c/4) - 2*floor(c/8)
  let b3 = floor(c/8)
  op
  let lv = v(vdda)
  let s0 = b0*lv
  let s1 = b1*lv
  let s2 = b2*lv
  let s3 = b3*lv
  alter Vt0 dc = s0
  alter Vt1 dc = s1
  alter Vt2 dc = s2
  alter Vt3 dc = s3
  setplot const
  let vc = 0.75
  while const.vc lt 1.01
    alter Vc dc = const.vc
    alter VdA dc = const.vc
    alter VdB dc = const.vc
    op
    let iup = -i(VmA)*1e6
    let idn = i(VmB)*1e6
    let ratio = iup/idn
    echo ratio_point $code $&const.vc $&iup $&idn $&ratio
    let m_nd = @m.xcpb.xnd.msky130_fd_pr__nfet_01v8[vds] - @m.xcpb.xnd.msky130_fd_pr__nfet_01v8[vdsat]
    let m_ndc = @m.xcpb.xndc.msky130_fd_pr__nfet_01v8[vds] - @m.xcpb.xndc.msky130_fd_pr__nfet_01v8[vdsat]
    let m_pu = @m.xcpa.xpu.msky130_fd_pr__pfet_01v8[vds] - @m.xcpa.xpu.msky130_fd_pr__pfet_01v8[vdsat]
    let m_puc = @m.xcpa.xpuc.msky130_fd_pr__pfet_01v8[vds] - @m.xcpa.xpuc.msky130_fd_pr__pfet_01v8[vdsat]
    echo saturation_margin $code $&const.vc $&m_nd $&m_ndc $&m_pu $&m_puc
    setplot const
    let vc = vc + 0.05
  end
end

* monotonic over the codes at the lock
alter Vc dc = 0.875
alter VdA dc = 0.875
alter VdB dc = 0.875
set smallest = 1
set previous = 0
op
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let c = $code
  let b0 = c - 2*floor(c/2)
  let b1 = floor(c/2) - 2*floor(c/4)
  let b2 = floor(c/4) - 2*floor(c/8)
  let b3 = floor(c/8)
  let lv = v(vdda)
  let s0 = b0*lv
  let s1 = b1*lv
  let s2 = b2*lv
  let s3 = b3*lv
  alter Vt0 dc = s0
  alter Vt1 dc = s1
  alter Vt2 dc = s2
  alter Vt3 dc = s3
  op
  let ratio = -i(VmA)/i(VmB)
  echo code_point $code $&ratio
  let step = ratio - $previous
  if $code > 0
    if step < $smallest
      set smallest = "$&step"
    end
  end
  set previous = "$&ratio"
end
let ratio_step_min_pct = $smallest*100
echo ratio_step_min_pct = $&ratio_step_min_pct
.endc
.end
