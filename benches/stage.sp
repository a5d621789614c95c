* ==================================================================================================
* stage.sp : the whole stage, calibrated by the search logic
* ==================================================================================================
* After DONE, by k (cycles since the edge that raised DONE; the replica is off from k = 1):
*   k = 2..12   ramp, 11 points 107 mV apart over +-0.536 V differential, none within 40 mV of the
*               +-150 mV thresholds (R15); 3 to 4 points a D region for its slope
*   k = 13, 14  full-scale steps, -0.595 then +0.595 V; the second PH2 is held for its final value
*   k = 23 on   turn-round steps, six cycles each: the opposite full scale, then the step, whose PH2
*               is held 4 T for its final value; +-165, +-185, +-205 mV (in place the thresholds read
*               152-158 mV, and 152-193 mV with D after PH2, so one step is 0-20 mV past each), +-250 mV,
*               then -0.595 V after +0.595
* Above 60 MS/s the bench reads settling alone, so the ramp and the turn-round steps are left out and
* the full-scale steps come at k = 2, 3. The transient stops one cycle after the last final value.
.include cells/subadc.spice
.include cells/mainpath.spice
.include cells/detector.spice
.include cells/replica.spice
.include cells/stage.spice
.include $ROOT/benches/lib/cal_logic.inc

.param tper={1/fs}
.param t0=0.3u
.param nrst=4
.param nwait=12
.param nhold=8
.param vfs=0.595
.param vstep=0.1072
.param nramp={fs > 60e6 ? 0 : 11}
.param nturn={fs > 60e6 ? 0 : 9}
.param nthold=4
.param tlen={nthold + 2}
.param kturn={4 + nramp + nhold}
.param vt1=0.165
.param vt2=0.185
.param vt3=0.205
.param vt4=0.25
.include $ROOT/benches/lib/source.inc

* ---- supplies and references: every source that feeds the IP is counted in its power --------------
VDD  vdd   0 {vdd}
VRP  vrefp 0 {vrefp}
VRN  vrefn 0 {vrefn}
VCM  vcm   0 {vcm}
* parameters brought in as nodes for the .control section
VPT  pt   0 {tper}
VPV  pvdd 0 {vdd}
VPZ  pt0  0 {t0}
VPN  pnr  0 {nrst}
VPW  pnw  0 {nwait}
VPH  pnh  0 {nhold}
VPA  pna  0 {nramp}
VPU  pnu  0 {nturn}
VPL  pnl  0 {nthold}
VPK  pku  0 {kturn}
VPD  pad  0 {tadv}
VPE  pre  0 {tres}
VPR  pvr  0 {vrefp}
VPM  pvm  0 {vcm}
VPF  pvf  0 {vrefn}

* ---- phases, reset, logic, and the count after DONE ------------------------------------------------
.include $ROOT/benches/lib/clock.inc
.include $ROOT/benches/lib/after_done.inc
RCLK  clkr  clk   {rdrv}
XLOG  clk rstn 0 0 0 0 0 0 settled code3 code2 code1 code0 rep_en done fail settled_o vdd 0 cal_logic
* ---- held PH2s: the full-scale step's, then each turn-round step's (q counts from the first of them)
BTQ   tq   0 V = v(kh) - {kturn} - 1
BTR   tr   0 V = v(tq) - {tlen}*floor(v(tq)/{tlen} + 1e-3)
BHLD  hldr 0 V = ((v(kh) > {2.5+nramp}) && (v(kh) < {2.5+nramp+nhold})) ||
+ ((v(tq) > -0.5) && (v(tq) < {nturn*tlen - 0.5}) && (v(tr) < {nthold - 0.5})) ? 1 : 0
RHLD  hldr hld 1k
CHLD  hld  0 20f
BEND  kend 0 V = (v(kh) > {kturn + nturn*tlen - 0.5}) ? 1 : 0
BPH1  ph1d   0 V = v(ph1r)*(1-v(hld))
BPS   psd    0 V = v(psr)*(1-v(hld))
BPH1E ph1ed  0 V = v(ph1er)*(1-v(hld))
BPH2  ph2d   0 V = max(v(ph2r), {vdd}*v(hld))
BDST  dstbd  0 V = v(dstbr)*(1-v(hld))
BDST2 dstb2d 0 V = v(dstb2r)*(1-v(hld))
RPH1  ph1d   ph1   {rdrv}
RPS   psd    ps    {rdrv}
RPH1E ph1ed  ph1e  {rdrv}
RPH2  ph2d   ph2   {rdrv}
RDST  dstbd  dstb  {rdrv}
RDST2 dstb2d dstb2 {rdrv}

* ---- input, differential, by k, through the driver's source resistance ----------------------------
* turn-round step j: sign +, - by turns for j < 8 and - for the last; after the opposite full scale
BTJ   tj 0 V = floor((v(kc) - {kturn})/{tlen} + 1e-3)
BTS   ts 0 V = (v(tj) < 7.5) ? 1 - 2*(v(tj) - 2*floor(v(tj)/2 + 1e-3)) : -1
BTA   ta 0 V = (v(tj) < 1.5) ? {vt1} : (v(tj) < 3.5) ? {vt2} : (v(tj) < 5.5) ? {vt3} : (v(tj) < 7.5) ? {vt4} : {vfs}
BTV   tv 0 V = (v(kc) - {kturn} - {tlen}*v(tj) < 0.5) ? -v(ts)*{vfs} : v(ts)*v(ta)
BVD   vd 0 V = (v(kc) < 1.5) ? 0 : (v(kc) < {1.5+nramp}) ? {vstep}*(v(kc) - 7) : (v(kc) < {2.5+nramp}) ? {-vfs} :
+ (v(kc) < {kturn - 0.5}) || (v(tj) > {nturn - 0.5}) ? {vfs} : v(tv)
* smoothed (0.2 ns) so that the input adds no break points of its own
RVD   vd vds 1k
CVD   vds 0 0.2p
BIP   vsp  0 V = {vcm} + 0.5*v(vds)
BIN   vsn  0 V = {vcm} - 0.5*v(vds)
RSP   vsp  vinp {rsrc}
RSN   vsn  vinn {rsrc}

* ---- the stage and its load: the next stage's sampling capacitors, 200 fF a side of cap_cmim -------
XST   vinp vinn outp outn vrefp vrefn vcm ph1 ps ph1e ph2 dstb dstb2 code3 code2 code1 code0 rep_en settled
+ dp dn dv vdd 0 stage
XLDP  outp 0 cap_cmim w=11.55u l=11.55u
XLDN  outn 0 cap_cmim w=11.55u l=11.55u

* ---- initial state: the bias at its operating point, outputs and CM feedback at rest (R13) ---------
.ic v(xst.xbia.vbn)=0.42 v(xst.xbia.vbp)=0.68 v(xst.xmp.vcmfb)=0.44 v(xst.xrep.rvcmfb)=0.44
+ v(outp)=0.6 v(outn)=0.6

.tran 0.5n {t0+(nrst+nwait+48+6+nramp+nhold+nturn*tlen)*tper} 0 {tmax} uic

.control
save v(outp) v(outn) v(dp) v(dn) v(dv) v(vd) v(done) v(rep_en) v(code3) v(code2) v(code1) v(code0)
+ v(xst.xrep.routp) v(xst.xrep.routn) v(settled) v(xst.vb3n) v(pt) v(pvdd) v(pt0) v(pnr) v(pnw) v(pnh)
+ v(pvr) v(pvm) v(pvf) v(pna) v(pnu) v(pnl) v(pku) v(pad) v(pre) v(kend) i(vdd) i(vrp) i(vrn) i(vcm)
stop when v(kend) > 0.5
run
let tp = v(pt)[0]
let vv = v(pvdd)[0]
let vh = vv/2
let tz = v(pt0)[0]
let nrs = v(pnr)[0]
let nw = v(pnw)[0]
let nh = v(pnh)[0]
let nra = v(pna)[0]
let ntu = v(pnu)[0]
let nth = v(pnl)[0]
let ktu = v(pku)[0]
let tadv_s = v(pad)[0]
let tres_s = v(pre)[0]
* ---- the logic loaded: REP_EN high in reset
let trc = tz + tp
meas tran repen_rst find v(rep_en) at=$&trc
if repen_rst lt vh
  echo "ERROR: REP_EN low during reset: the calibration logic did not load"
  quit 1
end
* ---- calibration: edges from the logic's first (edge nrst) to the one that raised DONE
let tdl = tz + nrs*tp
let tdh = tz + (nrs + nw + 49)*tp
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
* ---- the replica's output common mode and differential at the strobe of each vote (R17)
let rep_cm_min_mv = 1e4
let c = 0
while c le cal_code
  let tv = tz + (nrs + nw + 3*c + 1)*tp + 0.75*tp - tadv_s - 0.05e-9
  meas tran rcp find v(xst.xrep.routp) at=$&tv
  meas tran rcn find v(xst.xrep.routn) at=$&tv
  let rcm = 500*(rcp + rcn)
  let rvd = 1000*(rcp - rcn)
  echo "vote at code $&c: replica output CM $&rcm mV, differential $&rvd mV"
  if rcm lt rep_cm_min_mv
    let rep_cm_min_mv = rcm
  end
  let c = c + 1
end
let rep_cm_vote_mv = rcm
let rep_vd_vote_mv = rvd
* ---- ramp: residue at the end of PH2, D in the middle of PH2; gain per D region, overrange; power of
* ---- every source that feeds the IP over ten ramp cycles after DONE (replica off, R24)
let vo = v(outp) - v(outn)
if nra gt 0
  let sx = vector(3)*0
  let sy = vector(3)*0
  let sxx = vector(3)*0
  let sxy = vector(3)*0
  let cnt = vector(3)*0
  let overrange = 0
  let k = 2
  while k le 1 + nra
    let te = tz + (kd + k + 1)*tp - tres_s
    let tm = tz + (kd + k)*tp + 0.75*tp
    meas tran vr find vo at=$&te
    meas tran dpk find v(dp) at=$&tm
    meas tran dnk find v(dn) at=$&tm
    meas tran vdk find v(vd) at=$&tm
    let j = 1 + (dpk gt vh) - (dnk gt vh)
    let sx[$&j] = sx[$&j] + vdk
    let sy[$&j] = sy[$&j] + vr
    let sxx[$&j] = sxx[$&j] + vdk*vdk
    let sxy[$&j] = sxy[$&j] + vdk*vr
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
  let tp0 = tz + (kd + 3)*tp
  let tp1 = tp0 + 10*tp
  meas tran idd avg i(vdd) from=$&tp0 to=$&tp1
  meas tran irp avg i(vrp) from=$&tp0 to=$&tp1
  meas tran irn avg i(vrn) from=$&tp0 to=$&tp1
  meas tran icm avg i(vcm) from=$&tp0 to=$&tp1
  let vrp = v(pvr)[0]
  let vcmv = v(pvm)[0]
  let vrn = v(pvf)[0]
  let power_vdd_mw = -1000*vv*idd
  let power_ref_mw = -1000*(vrp*irp + vrn*irn + vcmv*icm)
  let power_mw = power_vdd_mw + power_ref_mw
end
* ---- full-scale step: +0.59 V residue, at half PH2, at its normal end, after the held PH2 (R22)
let tpn = tz + (kd + 3 + nra)*tp - tres_s
let thf = tz + (kd + 3.75 + nra)*tp
let tpe = tz + (kd + 4 + nra)*tp - tres_s
let tfin = tz + (kd + 3.5 + nra + nh)*tp
meas tran vneg find vo at=$&tpn
meas tran vhalf find vo at=$&thf
meas tran vend find vo at=$&tpe
meas tran vfin find vo at=$&tfin
let settle_err_mv = 1000*abs(vend - vfin)
* ---- turn-round steps: residue at the normal end of PH2 against the held one, D in the middle of PH2,
* ---- and DV's lead on PH2's rise (negative when D comes late)
let turn_err_mv = 0
let turn_worst_in_mv = 0
let dv_lead_min_ps = 1e6
let j = 0
while j lt ntu
  let ks = ktu + j*(nth + 2) + 1
  let tsm = tz + (kd + ks + 0.75)*tp
  let tse = tz + (kd + ks + 1)*tp - tres_s
  let tsf = tz + (kd + ks + nth + 0.5)*tp
  let tsp = tz + (kd + ks - 0.25)*tp
  meas tran tvin find v(vd) at=$&tsm
  meas tran tvpr find v(vd) at=$&tsp
  meas tran tdp find v(dp) at=$&tsm
  meas tran tdn find v(dn) at=$&tsm
  meas tran tve find vo at=$&tse
  meas tran tvf find vo at=$&tsf
  let tsa = tz + (kd + ks)*tp + 1e-9
  let tsb = tz + (kd + ks + 0.5)*tp + 5e-9
  meas tran tdvr when v(dv)=$&vh rise=1 from=$&tsa to=$&tsb
  let tlead = 1e12*(tz + (kd + ks + 0.5)*tp - tadv_s - tdvr)
  let dv_lead_min_ps = min(dv_lead_min_ps, tlead)
  let td = (tdp gt vh) - (tdn gt vh)
  let terr = 1000*abs(tve - tvf)
  let tin = 1000*tvin
  let tpr = 1000*tvpr
  let tfm = 1000*tvf
  echo "turn-round step $&j: input $&tin mV after $&tpr mV, D $&td ($&tlead ps before PH2), final residue $&tfm mV, error $&terr mV"
  if terr gt turn_err_mv
    let turn_err_mv = terr
    let turn_worst_in_mv = tin
  end
  let j = j + 1
end
* ---- analog figures beside the counts
meas tran vb3n find v(xst.vb3n) at=$&tdone
let vb3n_mv = 1000*vb3n
let tcm = tz + (kd + 3 + nra - 6*(nra gt 0))*tp - tres_s
meas tran vcmp find v(outp) at=$&tcm
meas tran vcmn find v(outn) at=$&tcm
let vout_cm_mv = 500*(vcmp + vcmn)
let vneg_mv = 1000*vneg
let vhalf_mv = 1000*vhalf
let vend_mv = 1000*vend
let vfin_mv = 1000*vfin
let tlast = time[length(time) - 1]
let sim_cycles = (tlast - tz)/tp
echo "cycles = $&cycles"
echo "sim_cycles = $&sim_cycles"
echo "cal_code = $&cal_code"
echo "settle_err_mv = $&settle_err_mv"
echo "vhalf_mv = $&vhalf_mv"
echo "vend_mv = $&vend_mv"
echo "vfin_mv = $&vfin_mv"
echo "vneg_mv = $&vneg_mv"
if nra gt 0
  echo "gain_err_pct = $&gain_err_pct"
  echo "overrange = $&overrange"
  echo "power_mw = $&power_mw"
  echo "power_vdd_mw = $&power_vdd_mw"
  echo "power_ref_mw = $&power_ref_mw"
end
if ntu gt 0
  echo "turn_err_mv = $&turn_err_mv"
  echo "turn_worst_in_mv = $&turn_worst_in_mv"
  echo "dv_lead_min_ps = $&dv_lead_min_ps"
end
echo "vb3n_mv = $&vb3n_mv"
echo "vout_cm_mv = $&vout_cm_mv"
echo "rep_cm_vote_mv = $&rep_cm_vote_mv"
echo "rep_cm_min_mv = $&rep_cm_min_mv"
echo "rep_vd_vote_mv = $&rep_vd_vote_mv"
* ---- raw data for doc/plots.py: the two full-scale steps and the held PH2, v(outp) - v(outn)
* The window's points are written on their own scale, so the plot's scale is set to them last of all.
let tw0 = tz + (kd + 2 + nra)*tp
let tw1 = tw0 + 3*tp
let iw0 = mean(time lt tw0)*length(time)
let iw1 = mean(time lt tw1)*length(time)
let t_ns = 1e9*(time[$&iw0,$&iw1] - tw0)
let vo_mv = 1000*vo[$&iw0,$&iw1]
let wper = 1e9*tp
let wrise = 1e9*(1.5*tp - tadv_s)
let wend = 1e9*(tpe - tw0)
let wfin = 1e9*(tfin - tw0)
echo "# step_response.txt: generated by benches/stage.sp" > step_response.txt
echo "# period_ns $&wper" >> step_response.txt
echo "# ph2_rise_ns $&wrise" >> step_response.txt
echo "# end_read_ns $&wend" >> step_response.txt
echo "# final_read_ns $&wfin" >> step_response.txt
echo "# final_mv $&vfin_mv" >> step_response.txt
echo "# cal_code $&cal_code" >> step_response.txt
set wr_vecnames
set wr_singlescale
set appendwrite
setscale t_ns
wrdata step_response.txt vo_mv
.endc
.end
