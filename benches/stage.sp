* stage bench: the whole first stage on transistors, calibrated by the search logic in ngspice (d_cosim)
*
* Sequence (T = 1/fs; cycle n spans t0 + nT .. t0 + (n+1)T; CLK rises at t0 + nT):
*   0 .. t0      phases idle in reset (PH1, PH1E high) while the bias settles from initial conditions at
*                its operating state (review R13; .ic with uic: the whole stage's DC point does not solve)
*   t0 ..        the phases run, reset held for 3.75 cycles (the CMFB refresh settles); reset is released
*                0.38 us after t = 0; the bias starts from its initial conditions, not from a 0 V supply
*                (the start bench shows that start-up, review R5), a quarter period before edge 4
*   after DONE   counted in cycles k from the edge that raised DONE (a held copy of DONE's time):
*                k = 2..18: ramp, 17 points 67 mV apart about 0 V differential (+-0.536 V), none within
*                16 mV of the +-150 mV thresholds (review R15); residue and D read each cycle. The plan's
*                33 points cost 16 more whole-stage cycles a run in CI (review R13); 17 leave 5 to 6
*                points in each D region for its slope
*                k = 19, 20: full-scale steps, input -0.595 then +0.595 V diff (residue -0.59, +0.59 V
*                from reset); the +0.59 V cycle's PH2 is held 20 T for its final value
* Printed: cycles, cal_code, settle_err_mv, gain_err_pct (worst D region), overrange, power_mw, and
* analog figures beside the counts (vb3n_mv, vout_cm_mv, rep_vd_mv, ...).
.include cells/subadc.spice
.include cells/detector.spice
.include cells/replica.spice
.include cells/stage.spice
.include $ROOT/benches/lib/cal_logic.inc

.param tper={1/fs}
.param t0=0.3u
.param nrst=4
.param thold={20/fs}
.param vfs=0.595
.param vstep=67m

VDD  vdd  0 {vdd}
VRP  vrefp 0 {vrefp}
VRN  vrefn 0 {vrefn}
VCM  vcm  0 {vcm}
* parameters brought in as nodes (for the .control section)
VPT  pt   0 {1/fs}
VPV  pvdd 0 {vdd}
VPZ  pt0  0 {t0}
VPN  pnr  0 {nrst}

* ---- phases (logic level, 50 ps edges); PH1/PH1E high and PH2/DSTB low before t0 -------------------
VPH1  ph1r  0 PULSE({vdd} 0 {t0+tper/2-0.25n} 50p 50p {tper/2+0.25n-50p} {tper})
VPH1E ph1er 0 PULSE({vdd} 0 {t0+tper/2-0.40n} 50p 50p {tper/2+0.40n-50p} {tper})
VPH2  ph2r  0 PULSE(0 {vdd} {t0+tper/2} 50p 50p {tper/2-0.25n-50p} {tper})
VDST  dstb  0 PULSE(0 {vdd} {t0+3*tper/4} 50p 50p {tper/4-0.25n-50p} {tper})
VCLK  clk   0 PULSE(0 {vdd} {t0} 50p 50p {tper/2-50p} {tper})
BPH1  ph1  0 V = v(ph1r)*(1-v(hld))
BPH1E ph1e 0 V = v(ph1er)*(1-v(hld))
BPH2  ph2  0 V = max(v(ph2r), {vdd}*v(hld))

* ---- calibration logic -----------------------------------------------------------------------------
VRST  rstn  0 PWL(0 0 {t0+(nrst-0.25)*tper} 0 {t0+(nrst-0.25)*tper+50p} {vdd})
XLOG  clk rstn 0 0 0 0 0 0 settled code3 code2 code1 code0 rep_en done fail settled_o vdd 0 cal_logic

* ---- schedule after DONE: DONE's time held on a capacitor (tracks time, in us, until DONE rises) ------
BTMU  tmu 0 V = time*1e6
BDNB  dnb 0 V = {vdd} - v(done)
STRK  tmu tdh dnb 0 SWT
CTDH  tdh 0 1p
.model SWT sw vt={vdd/2} vh=0 ron=1 roff=1e15
* k: cycles since the edge that raised DONE, counted 0.3 ns into each cycle (input changes during tracking)
BKC   kc 0 V = floor((time-{t0}-0.3n)/{tper}) - floor((v(tdh)*1e-6-{t0})/{tper})
* h: the same count from the start of PH2 (hold window)
BKH   kh 0 V = floor((time-{t0}-tper/2+0.1n)/{tper}) - floor((v(tdh)*1e-6-{t0})/{tper})
BHLD  hldr 0 V = (v(done) > {vdd/2} && v(kh) > 19.5) ? 1 : 0
RHLD  hldr hld 1k
CHLD  hld 0 20f

* ---- input: differential value by k ------------------------------------------------------------------
BVD   vd 0 V = (v(done) < {vdd/2}) ? 0 : (v(kc) < 1.5) ? 0 :
+ (v(kc) < 18.5) ? {vstep}*(v(kc) - 10) : (v(kc) < 19.5) ? {-vfs} : {vfs}
* smooth the steps (0.2 ns) so the input source adds no break points of its own
RVD   vd vds 1k
CVD   vds 0 0.2p
BIP   vinp 0 V = {vcm} + 0.5*v(vds)
BIN   vinn 0 V = {vcm} - 0.5*v(vds)

* ---- the stage and its load: the next stage's sampling capacitors, 200 fF a side of cap_cmim ---------
XST   vinp vinn outp outn vrefp vrefn vcm ph1 ph1e ph2 dstb code3 code2 code1 code0 rep_en settled
+ dp dn dv vdd 0 stage
XLDP  outp 0 cap_cmim w=11.55u l=11.55u
XLDN  outn 0 cap_cmim w=11.55u l=11.55u

* ---- initial state (review R13): the bias at its operating point, outputs and CM feedback at rest -----
.ic v(xst.xbia.vbn)=0.42 v(xst.xbia.vbp)=0.68 v(xst.vcmfb)=0.44 v(xst.xrep.rvcmfb)=0.44
+ v(outp)=0.6 v(outn)=0.6 v(xst.vb3n)=0.9 v(xst.vb3p)=0.26

.tran 0.5n {t0+(nrst+52+21)*tper+thold} uic

.control
save v(outp) v(outn) v(dp) v(dn) v(vd) v(done) v(rep_en) v(code3) v(code2) v(code1) v(code0)
+ v(xst.xrep.routp) v(xst.xrep.routn) v(settled) v(xst.vb3n) v(pt) v(pvdd) v(pt0) v(pnr) v(kc) i(vdd)
run
let tp = v(pt)[0]
let vv = v(pvdd)[0]
let vh = vv/2
let tz = v(pt0)[0]
let nrs = v(pnr)[0]
* logic alive: REP_EN high during reset
let trc = tz + tp
meas tran repen_rst find v(rep_en) at=$&trc
if repen_rst lt vh
  echo "ERROR: REP_EN low during reset: the calibration logic did not load"
  quit 1
end
* calibration: edges from the first after reset release (edge nrst) to the one that raises DONE
let tdl = tz + nrs*tp
let tdh = tz + (nrs + 53)*tp
meas tran tdone when v(done)=$&vh rise=1 from=$&tdl to=$&tdh
let kd = floor((tdone - tz)/tp)
let cycles = kd - nrs + 1
let tcc = tdone + 1e-9
meas tran c3 find v(code3) at=$&tcc
meas tran c2 find v(code2) at=$&tcc
meas tran c1 find v(code1) at=$&tcc
meas tran c0 find v(code0) at=$&tcc
let cal_code = 8*(c3 gt vh) + 4*(c2 gt vh) + 2*(c1 gt vh) + (c0 gt vh)
let trep = tz + (kd + 2)*tp
meas tran repen_after find v(rep_en) at=$&trep
if repen_after gt vh
  echo "ERROR: REP_EN still high after the search"
  quit 1
end
* ramp: residue at the end of PH2 (0.3 ns before PH2 falls), D in the middle of PH2
let vo = v(outp) - v(outn)
let sx = vector(3)
let sy = vector(3)
let sxx = vector(3)
let sxy = vector(3)
let cnt = vector(3)
let sx = sx*0
let sy = sy*0
let sxx = sxx*0
let sxy = sxy*0
let cnt = cnt*0
let overrange = 0
let k = 0
while k lt 17
  let te = tz + (kd + 2 + k + 1)*tp - 0.55e-9
  let tm = tz + (kd + 2 + k)*tp + 0.75*tp
  meas tran vr find vo at=$&te
  meas tran dpk find v(dp) at=$&tm
  meas tran dnk find v(dn) at=$&tm
  meas tran vdk find v(vd) at=$&tm
  let x = vdk
  let j = 1 + (dpk gt vh) - (dnk gt vh)
  let sx[$&j] = sx[$&j] + x
  let sy[$&j] = sy[$&j] + vr
  let sxx[$&j] = sxx[$&j] + x*x
  let sxy[$&j] = sxy[$&j] + x*vr
  let cnt[$&j] = cnt[$&j] + 1
  let avr = abs(vr)
  if avr gt 0.6
    let overrange = overrange + 1
  end
  let k = k + 1
end
let gain_err_pct = 0
let j = 0
while j lt 3
  let cj = cnt[$&j]
  if cj lt 3
    echo "ERROR: D region $&j holds fewer than 3 ramp points"
    quit 1
  end
  let slope = (cnt[$&j]*sxy[$&j] - sx[$&j]*sy[$&j])/(cnt[$&j]*sxx[$&j] - sx[$&j]*sx[$&j])
  let gerr = 100*(slope/2 - 1)
  echo "gain_region$&j = $&gerr"
  let age = abs(gerr)
  let agp = abs(gain_err_pct)
  if age gt agp
    let gain_err_pct = gerr
  end
  let j = j + 1
end
* power: supply current over 16 cycles of the ramp and steps (after DONE, replica off)
let tp0 = tz + (kd + 3)*tp
let tp1 = tp0 + 16*tp
meas tran iavg avg i(vdd) from=$&tp0 to=$&tp1
let power_mw = -iavg*vv*1000
* full-scale step: the held PH2 of cycle k = 20, at the normal end of PH2 and at the end of the hold
let tpe = tz + (kd + 21)*tp - 0.55e-9
let tfin = tz + (kd + 20.5)*tp + 20*tp - 0.1e-9
meas tran vend find vo at=$&tpe
meas tran vfin find vo at=$&tfin
let settle_err_mv = 1000*abs(vend - vfin)
let tpn = tz + (kd + 20)*tp - 0.55e-9
meas tran vneg find vo at=$&tpn
* analog figures beside the counts
meas tran vb3n find v(xst.vb3n) at=$&tdone
let vb3n_mv = 1000*vb3n
let tcm = tz + (kd + 12)*tp - 0.55e-9
meas tran vcmp find v(outp) at=$&tcm
meas tran vcmn find v(outn) at=$&tcm
let vout_cm_mv = 500*(vcmp + vcmn)
let tds = tdone - 0.25*tp
meas tran rcmp find v(xst.xrep.routp) at=$&tds
meas tran rcmn find v(xst.xrep.routn) at=$&tds
let rep_cm_mv = 500*(rcmp + rcmn)
let rep_vd_mv = 1000*(rcmp - rcmn)
let vneg_mv = 1000*vneg
let vfin_mv = 1000*vfin
let vend_mv = 1000*vend
echo "cycles = $&cycles"
echo "cal_code = $&cal_code"
echo "settle_err_mv = $&settle_err_mv"
echo "vend_mv = $&vend_mv"
echo "vfin_mv = $&vfin_mv"
echo "vneg_mv = $&vneg_mv"
echo "gain_err_pct = $&gain_err_pct"
echo "overrange = $&overrange"
echo "power_mw = $&power_mw"
echo "vb3n_mv = $&vb3n_mv"
echo "vout_cm_mv = $&vout_cm_mv"
echo "rep_cm_mv = $&rep_cm_mv"
echo "rep_vd_mv = $&rep_vd_mv"
.endc
.end
