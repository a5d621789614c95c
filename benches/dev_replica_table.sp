* dev_replica_table: the replica loop at every code (codes 0..15 forced), its error at the detector's two
* decisions and its flag.
* Blocks: replica (ringamp, cmfb, mdac, phase_gate, detector) + cgm_bias + idac4 + ref_ladder; the code
* comes from ideal sources, REP_EN is high. One transient: NW warm-up cycles at code 0 (the replica's
* CMFB settles, review R17), then NB cycles a code; figures from the last cycle of each block.
* Phases (T = 1/fs): PH1 0 .. T/2-0.25 ns, PH1E 0 .. T/2-0.40 ns, PH2 T/2 .. T-0.25 ns,
* DSTB2 3T/4-TQ/2 .. 3T/4+TQ/2-0.3 ns, DSTB 3T/4+TQ/2 .. T-0.25 ns (TQ: the strobe spacing, 1.3 ns).
* VB3NR/VB3PR: cgm_bias's (vbsel = 0), or by default (vbsel = 1) ideal sources that follow the main's
* VB3N/VB3P with dvb less switch drive (VB3N - dvb, VB3P + dvb; dvb = 45 mV restores the replica's
* dead zone at half the bank current), until cgm_bias makes those levels itself.
* Printed per code k: rep_e1_mv<k>, rep_e2_mv<k> (V(ROUTP,ROUTN) - 0.54 V at the DSTB2 and DSTB rises),
* flag<k> (SETTLED at 0.97 T of the block's last cycle), rep_cm_mv<k> (output CM at the DSTB rise),
* rep_dz_mv<k> (the replica ringamp's stage-2 drains A - B at the end of PH2: its dead zone),
* then first_flag (first code with flag 1, 16 if none) and flag_reversals (1 -> 0 steps over the codes).
* Run: signoff sim CONFIG dev_replica_table --corner tt (CONFIG lists ringamp, cmfb, mdac, cgm_bias,
* idac4, ref_ladder, phase_gate, det_frontend, strongarm_det, det_logic).
.include cells/detector.spice
.include cells/replica.spice

.param tper={1/fs}
.param t0=0.1u
.param nw=6
.param nb=4
.param tq=1.3n
.param vbsel=1
.param dvb=0.045

VDD  vdd  0 {vdd}
VRP  vrefp 0 {vrefp}
VRN  vrefn 0 {vrefn}
VCM  vcm  0 {vcm}
VPT  pt   0 {1/fs}
VPV  pvdd 0 {vdd}
VPQ  ptq  0 {tq}
VREN rep_en 0 {vdd}

VPH1  ph1  0 PULSE({vdd} 0 {t0+tper/2-0.25n} 50p 50p {tper/2+0.25n-50p} {tper})
VPH1E ph1e 0 PULSE({vdd} 0 {t0+tper/2-0.40n} 50p 50p {tper/2+0.40n-50p} {tper})
VPH2  ph2  0 PULSE(0 {vdd} {t0+tper/2} 50p 50p {tper/2-0.25n-50p} {tper})
VDS2  dstb2 0 PULSE(0 {vdd} {t0+0.75*tper-tq/2} 50p 50p {tq-0.4n} {tper})
VDS   dstb 0 PULSE(0 {vdd} {t0+0.75*tper+tq/2} 50p 50p {tper/4-tq/2-0.25n-50p} {tper})
* code of block b: cycle n counted 0.3 ns into each cycle after the warm-up
BNC   nc 0 V = floor((time-{t0}-0.3n)/{tper}) - {nw}
BBC   bc 0 V = (v(nc) < 0) ? 0 : max(0, min(15, floor(v(nc)/{nb})))
BC3   code3 0 V = {vdd}*(floor(v(bc)/8) - 2*floor(v(bc)/16))
BC2   code2 0 V = {vdd}*(floor(v(bc)/4) - 2*floor(v(bc)/8))
BC1   code1 0 V = {vdd}*(floor(v(bc)/2) - 2*floor(v(bc)/4))
BC0   code0 0 V = {vdd}*(v(bc) - 2*floor(v(bc)/2))

XLAD vrefp vrefn t75p t75n t285p t285n t240p t240n vdd 0 ref_ladder
XBIA iref vb3n vb3p vb3nrc vb3prc vdd 0 cgm_bias
XDAC code3 code2 code1 code0 rep_en iref ib1m ib2m vbcm_m ib1r ib2r vbcm_r vdd 0 idac4
* the main's bias pins, held by PMOS diodes as the main ringamp's (XMB1/XMB2) would
XDM1 ib1m ib1m vdd vdd sg13_lv_pmos w=2u l=0.5u
XDM2 ib2m ib2m vdd vdd sg13_lv_pmos w=2u l=0.5u
* VB3NR/VB3PR: cgm_bias's or ideal
BNR  vbnri 0 V = v(vb3n) - {dvb}
BPR  vbpri 0 V = v(vb3p) + {dvb}
RNA  vb3nrc vb3nr {1m + 1e12*vbsel}
RNB  vbnri vb3nr {1e12*(1-vbsel) + 1m}
RPA  vb3prc vb3pr {1m + 1e12*vbsel}
RPB  vbpri vb3pr {1e12*(1-vbsel) + 1m}

XREP t285p t285n vrefp vcm vrefn ph1 ph1e ph2 dstb dstb2 rep_en
+ code3 code2 code1 code0 ib1r ib2r vbcm_r vb3nr vb3pr settled vdd 0 replica
CLS  settled 0 10f
.ic v(xbia.vbn)=0.42 v(xbia.vbp)=0.68 v(xrep.rvcmfb)=0.44 v(xrep.routp)=0.6 v(xrep.routn)=0.6 v(vb3n)=0.9 v(vb3p)=0.26

.tran 0.5n {t0+(nw+16*nb)*tper} uic
.control
save v(xrep.routp) v(xrep.routn) v(settled) v(pt) v(pvdd) v(ptq) v(xrep.xra.vb3nf) v(xrep.xra.vb3pf) v(xrep.xra.ap) v(xrep.xra.bp)
run
let tp = v(pt)[0]
let tq = v(ptq)[0]
let vh = v(pvdd)[0]/2
let vr = v(xrep.routp) - v(xrep.routn)
let vc = 0.5*(v(xrep.routp) + v(xrep.routn))
let tz = 0.1e-6 + 6*tp
let first = 16
let rev = 0
let prev = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let tb = tz + ($k*4 + 3)*tp
  let t1 = tb + 0.75*tp - tq/2 + 25e-12
  let t2 = tb + 0.75*tp + tq/2 + 25e-12
  let tf = tb + 0.97*tp
  meas tran e1 find vr at=$&t1
  meas tran e2 find vr at=$&t2
  meas tran cm find vc at=$&t2
  meas tran fl find v(settled) at=$&tf
  let te = tb + 0.97*tp
  meas tran dza find v(xrep.xra.ap) at=$&te
  meas tran dzb find v(xrep.xra.bp) at=$&te
  let dz = 1000*(dza - dzb)
  echo "rep_dz_mv$k = $&dz"
  let e1m = 1000*(e1 - 0.54)
  let e2m = 1000*(e2 - 0.54)
  let cmm = 1000*cm
  let f = fl gt vh
  echo "rep_e1_mv$k = $&e1m"
  echo "rep_e2_mv$k = $&e2m"
  echo "rep_cm_mv$k = $&cmm"
  echo "flag$k = $&f"
  if f gt 0.5
    if first gt 15.5
      let first = $k
    end
  end
  if prev gt 0.5
    if f lt 0.5
      let rev = rev + 1
    end
  end
  let prev = f
end
echo "first_flag = $&first"
echo "flag_reversals = $&rev"
meas tran vbnf find v(xrep.xra.vb3nf) at=$&tz
meas tran vbpf find v(xrep.xra.vb3pf) at=$&tz
echo "vb3nr_v = $&vbnf"
echo "vb3pr_v = $&vbpf"
write replica_table.raw vr v(settled)
echo "run_complete = 1"
.endc
.end
