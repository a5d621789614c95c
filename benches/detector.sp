* ==================================================================================================
* detector.sp : the settling detector's window edges and kick
* ==================================================================================================
* Each output is driven as the replica near settled: a source behind 350 fF (the replica's output
* node) and 2.4 kOhm (1/wC at its ringing frequency), so on the kick's time scale only C acts. Vd
* steps 2 mV a cycle across each edge at three output common modes (-50, 0, +50 mV), and each edge
* is read at the first decision, where the drive is still recovering from the plates' step.

.include cells/detector.spice
.include $ROOT/benches/lib/strobe.inc
.include $ROOT/benches/lib/sample.inc

.param tper={1/fs}
.param nw=26

VDD  vdd  0 {vdd}
VRP  vrefp 0 {vrefp}
VRN  vrefn 0 {vrefn}
VCM  vcm  0 {vcm}
VPT  pt   0 {1/fs}
VPV  pvdd 0 {vdd}
VPS  psep 0 {tdsep}
VREN rep_en 0 {vdd}

VPE   ph1e  0 PULSE({vdd} 0 {tper/2-tph1e} 50p 50p {tper/2+tph1e-50p} {tper})
VP2   ph2   0 PULSE(0 {vdd} {tper/2} 50p 50p {tper/2-0.25n-50p} {tper})
VDS2  dstb2 0 PULSE(0 {vdd} {0.75*tper-tdsep} 50p 50p {tdsep} {tper})
VDS   dstb  0 PULSE(0 {vdd} {0.75*tper+tdsep} 50p 50p {tper/4-tdsep-0.25n-50p} {tper})
* s: 0 in reset, 1 in the amplify phase (the replica's output step, smoothed)
VS    sr    0 PULSE(0 1 {tper/2} 50p 50p {tper/2-0.25n-50p} {tper})
RS    sr    s 1k
CS    s     0 0.2p
* Vd of cycle n (n counted from 0.3 ns into the cycle)
BNC   nc 0 V = floor((time-0.3n)/{tper})
BVD   vd 0 V = (v(nc) < {nw-0.5}) ? 0.46225 + 2m*v(nc) : 0.58225 + 2m*(v(nc)-{nw})

* three drives: dcm = -50, 0, +50 mV
BP0 sp0 0 V = {vcm} + v(s)*(-0.05 + 0.5*v(vd))
BN0 sn0 0 V = {vcm} + v(s)*(-0.05 - 0.5*v(vd))
BP1 sp1 0 V = {vcm} + v(s)*(0.5*v(vd))
BN1 sn1 0 V = {vcm} + v(s)*(-0.5*v(vd))
BP2 sp2 0 V = {vcm} + v(s)*(0.05 + 0.5*v(vd))
BN2 sn2 0 V = {vcm} + v(s)*(0.05 - 0.5*v(vd))
* the source side of each C is the source itself: a disturbance at opX is what the detector injected
CP0 sp0 op0 350f
RP0 sp0 op0 2.4k
CN0 sn0 on0 350f
RN0 sn0 on0 2.4k
CP1 sp1 op1 350f
RP1 sp1 op1 2.4k
CN1 sn1 on1 350f
RN1 sn1 on1 2.4k
CP2 sp2 op2 350f
RP2 sp2 op2 2.4k
CN2 sn2 on2 350f
RN2 sn2 on2 2.4k

X0 op0 on0 vrefp vrefn ph1e ph2 dstb dstb2 rep_en set0 vdd 0 detector
X1 op1 on1 vrefp vrefn ph1e ph2 dstb dstb2 rep_en set1 vdd 0 detector
X2 op2 on2 vrefp vrefn ph1e ph2 dstb dstb2 rep_en set2 vdd 0 detector
CL0 set0 0 10f
CL1 set1 0 10f
CL2 set2 0 10f

.tran 0.5n {2*nw*tper} 0 2n
.control
save v(set0) v(set1) v(set2) v(op0) v(on0) v(op1) v(on1) v(op2) v(on2) v(x1.xlp) v(x1.xln) v(dstb2) v(x1.xclo.ob) v(pt) v(pvdd) v(psep)
run
let tp = v(pt)[0]
let vh = v(pvdd)[0]/2
let tsep = v(psep)[0]
let nw = 26
let ta0 = tp
let ta1 = nw*tp
let tb0 = nw*tp + 0.5*tp
let tb1 = 2*nw*tp
let wlo = 0
let whi = 0
let wlo_set = 0
let whi_set = 0
foreach i 0 1 2
  let vdi = v(op$i) - v(on$i)
  meas tran tl$i when v(set$i)=$&vh rise=1 from=$&ta0 to=$&ta1
  meas tran th$i when v(set$i)=$&vh fall=1 from=$&tb0 to=$&tb1
  let kl = floor(tl$i/tp)
  let kh = floor(th$i/tp)
  let t1 = (kl-1)*tp + 0.75*tp - tsep
  let t2 = kl*tp + 0.75*tp - tsep
  meas tran la find vdi at=$&t1
  meas tran lb find vdi at=$&t2
  let t1 = (kh-1)*tp + 0.75*tp - tsep
  let t2 = kh*tp + 0.75*tp - tsep
  meas tran ha find vdi at=$&t1
  meas tran hb find vdi at=$&t2
  let lo = 500*(la + lb)
  let hi = 500*(ha + hb)
  echo "det_lo_mv_cm$i = $&lo"
  echo "det_hi_mv_cm$i = $&hi"
  if abs(lo - 480) gt abs(wlo)
    let wlo = lo - 480
  end
  if abs(hi - 600) gt abs(whi)
    let whi = hi - 600
  end
end
echo "det_lo_err_mv = $&wlo"
echo "det_hi_err_mv = $&whi"
* kick: cycles near the low edge, both decisions; excursion from the value at each strobe's rise
let dp = v(op1)
let dd = v(op1) - v(on1)
let kmax = 0
let kdmax = 0
let xkmax = 0
foreach c 8 11 14
  foreach s -1 1
    let ts = $c*tp + 0.75*tp + $s*tsep
    let te = ts + 0.6e-9
    meas tran p0 find dp at=$&ts
    meas tran d0 find dd at=$&ts
    meas tran kp max dp from=$&ts to=$&te
    meas tran kn min dp from=$&ts to=$&te
    meas tran dk1 max dd from=$&ts to=$&te
    meas tran dk2 min dd from=$&ts to=$&te
    meas tran xa max v(x1.xlp) from=$&ts to=$&te
    meas tran xb min v(x1.xlp) from=$&ts to=$&te
    let k1 = max(abs(kp - p0), abs(kn - p0))
    let k2 = max(abs(dk1 - d0), abs(dk2 - d0))
    let k3 = xa - xb
    if k1 gt kmax
      let kmax = k1
    end
    if k2 gt kdmax
      let kdmax = k2
    end
    if k3 gt xkmax
      let xkmax = k3
    end
  end
end
let kick_mv = 1000*kmax
let kick_diff_mv = 1000*kdmax
let xin_kick_mv = 1000*xkmax
echo "kick_mv = $&kick_mv"
echo "kick_diff_mv = $&kick_diff_mv"
echo "xin_kick_mv = $&xin_kick_mv"
* the low comparator's input at the first decision of the cycle where SETTLED rose (dcm = 0)
let kl = floor(tl1/tp)
let tx = kl*tp + 0.75*tp - tsep
meas tran xp find v(x1.xlp) at=$&tx
meas tran xn find v(x1.xln) at=$&tx
let xin_mv = 1000*(xp - xn)
let xin_cm_mv = 500*(xp + xn)
echo "xin_mv = $&xin_mv"
echo "xin_cm_mv = $&xin_cm_mv"
* decision time: DSTB2's rise to the low comparator's OB falling (its A side won: Vd above the edge)
let td = kl*tp + 0.5*tp
meas tran dly trig v(dstb2) val=$&vh rise=1 td=$&td targ v(x1.xclo.ob) val=$&vh fall=1 td=$&td
let det_delay_ps = 1e12*dly
echo "det_delay_ps = $&det_delay_ps"
.endc
.end
