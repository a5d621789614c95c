* ==================================================================================================
* switches.sp : on-resistance and stress of the MDAC and CMFB switches
* ==================================================================================================
* The boosted switches work only while their boosters are clocked, so the phases run as in the stage
* and the level steps from 0.3 to 0.9 V a cycle. A 10 uA test current flows while each switch's
* phase is high, and Ron is read 1 ns before the phase falls.

.include $ROOT/benches/lib/sample.inc
.param itest=10u
.param tper={1/fs}
.param t0=5n

VDD  vdd  0 {vdd}
VRP  vrefp 0 {vrefp}
VRN  vrefn 0 {vrefn}
VCMS vcm  0 {vcm}
VBCM vbcm 0 0.44
* phases (logic level, 50 ps edges), all low before t0 so that the boosters charge first
VPH1  ph1  0 PULSE(0 {vdd} {t0} 50p 50p {tper/2-0.25n-50p} {tper})
VPS   ps   0 PULSE(0 {vdd} {t0} 50p 50p {tper/2-tsmp-50p} {tper})
VPH2  ph2  0 PULSE(0 {vdd} {t0+tper/2} 50p 50p {tper/2-0.25n-50p} {tper})
VDV   dv   0 PULSE(0 {vdd} {t0+tper/2+0.3n} 50p 50p {tper/2-0.55n-50p} {tper})
* the level: 0.3 V in cycles 0 and 1, then +0.1 V a cycle, changed 1 ns before each PH1 rises
VSIG  vsig 0 PWL(0 0.3 {t0+2*tper-1n} 0.3 {t0+2*tper-0.9n} 0.4 {t0+3*tper-1n} 0.4 {t0+3*tper-0.9n} 0.5
+ {t0+4*tper-1n} 0.5 {t0+4*tper-0.9n} 0.6 {t0+5*tper-1n} 0.6 {t0+5*tper-0.9n} 0.7
+ {t0+6*tper-1n} 0.7 {t0+6*tper-0.9n} 0.8 {t0+7*tper-1n} 0.8 {t0+7*tper-0.9n} 0.9)

XS   vsig vsig sp sn vsig vsig vrefp vcm vrefn 0 0 dv ph1 ps ph2 pe vdd 0 mdac
BSA  xs.bspa 0 I = {itest}*v(ph1)/{vdd}
BSB  xs.bspb 0 I = {itest}*v(ph1)/{vdd}
BSF  xs.bfp  0 I = {itest}*(v(ph1) + v(ph2))/{vdd}
BST  sp      0 I = {itest}*v(ps)/{vdd}
BRP  xs.bspa 0 I = {itest}*v(dv)/{vdd}
BRN  0 xs.bspb I = {itest}*v(dv)/{vdd}
XC   cop con cfb vcm vbcm ph1 ph2 vdd 0 cmfb
BCO  cop 0 I = {itest}*v(ph1)/{vdd}

VPT  pt   0 {tper}
VPZ  pt0  0 {t0}
VTS  psmp 0 {tsmp}
.tran 0.1n {t0+8*tper}

.control
run
let tp = v(pt)[0]
let tz = v(pt0)[0]
let ts = v(psmp)[0]
let vdd0 = v(vdd)[0]
let vrn0 = v(vrefn)[0]
let vrp0 = v(vrefp)[0]
let vcm0 = v(vcm)[0]
let it = 10e-6
let ron_in_max = 0
let ron_flip_max = 0
let ron_top = 0
let ron_refp = 0
let ron_refn = 0
let ron_cmreset = 0
let boost_min_v = 10
let stress_max_v = 0
let k = 1
while k lt 8
  let t1 = tz + k*tp + tp/2 - ts - 1e-9
  let t2 = tz + k*tp + tp - 1.3e-9
  meas tran lv find v(vsig) at=$&t1
  meas tran vsa find v(xs.bspa) at=$&t1
  meas tran vsb find v(xs.bspb) at=$&t1
  meas tran vf1 find v(xs.bfp) at=$&t1
  meas tran vtp find v(sp) at=$&t1
  meas tran vco find v(cop) at=$&t1
  meas tran vf2 find v(xs.bfp) at=$&t2
  meas tran vrp find v(xs.bspa) at=$&t2
  meas tran vrn find v(xs.bspb) at=$&t2
  let rin = max(lv - vsa, max(lv - vsb, lv - vf1))/it
  let rfl = (lv - vf2)/it
  let rtp = (vrn0 - vtp)/it
  let rrp = (vrp0 - vrp)/it
  let rrn = (vrn - vrn0)/it
  let rcm = (vcm0 - vco)/it
  echo "level $&lv: in $&rin flip $&rfl top $&rtp refp $&rrp refn $&rrn cmreset $&rcm"
  let ron_in_max = max(ron_in_max, rin)
  let ron_flip_max = max(ron_flip_max, rfl)
  let ron_top = max(ron_top, rtp)
  let ron_refp = max(ron_refp, rrp)
  let ron_refn = max(ron_refn, rrn)
  let ron_cmreset = max(ron_cmreset, rcm)
* input booster at the PH1 reading: gate drive, and every device's terminal voltages
  meas tran vg find v(xs.gip) at=$&t1
  meas tran vct find v(xs.xbip.ct) at=$&t1
  meas tran vcb find v(xs.xbip.cb) at=$&t1
  meas tran vx find v(xs.xbip.x) at=$&t1
  meas tran vck find v(xs.p1) at=$&t1
  let boost_min_v = min(boost_min_v, vg - lv)
  let stress_max_v = max(stress_max_v, vct - vcb)
  let stress_max_v = max(stress_max_v, vct - vx)
  let stress_max_v = max(stress_max_v, vg - vck)
  let stress_max_v = max(stress_max_v, vg - lv)
  let stress_max_v = max(stress_max_v, vg - vsa)
  let stress_max_v = max(stress_max_v, vct - vdd0)
  let k = k + 1
end
let ron_max_ohm = max(max(max(ron_in_max, ron_flip_max), max(ron_top, ron_refp)), max(ron_refn, ron_cmreset))
* transient peaks over the run: the same device voltages in all three booster kinds, edges included
let pk = maximum(v(xs.gip)-v(xs.bspb))
let pk = max(pk, maximum(v(xs.xbip.ct)-v(xs.xbip.x)))
let pk = max(pk, maximum(v(xs.gip)-v(xs.p1)))
let pk = max(pk, maximum(v(xs.xbip.ct)-v(xs.xbip.cb)))
let pk = max(pk, maximum(v(xs.xbip.x)-v(xs.xbip.cb)))
let pk = max(pk, maximum(v(xs.gfp)-v(xs.bfp)))
let pk = max(pk, maximum(v(xs.gfp)-v(xs.p2)))
let pk = max(pk, maximum(v(xs.xbfp.x)-v(xs.xbfp.cb)))
let pk = max(pk, maximum(v(xc.gso)-v(cop)))
let pk = max(pk, maximum(v(xc.gso)-v(xc.so)))
let stress_peak_v = max(pk, maximum(v(xc.xbso.x)-v(xc.xbso.cb)))
echo "ron_in_max = $&ron_in_max"
echo "ron_flip_max = $&ron_flip_max"
echo "ron_top = $&ron_top"
echo "ron_refp = $&ron_refp"
echo "ron_refn = $&ron_refn"
echo "ron_cmreset = $&ron_cmreset"
echo "ron_max_ohm = $&ron_max_ohm"
echo "boost_min_v = $&boost_min_v"
echo "stress_max_v = $&stress_max_v"
echo "stress_peak_v = $&stress_peak_v"
.endc
.end
