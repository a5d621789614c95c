* dev_main_table: the main path's settling error at the end of PH2 at every code (codes 0..15 forced)
* Blocks: mdac + ringamp + cmfb + cgm_bias + idac4 (no sub-ADC, no replica, no logic): D and the code
* are ideal sources. One transient: NW warm-up cycles at code 0, then a block of 5 cycles a code k:
*   p0 input -0.595 V diff (D = -1); p1 +0.595 V (D = +1), residue read at the end of PH2 (ve);
*   p2 +0.595 V with its PH2 held 2T longer (p2..p4): the same step's final value (vf) read at p4 + 0.4725T.
* main_err_mv<k> = |ve - vf| (as the cal bench); main_dz_mv<k>: the ringamp's stage-2 drains A - B at the
* end of PH2 (its dead zone), main_cm_mv<k> the output common mode there. Run: signoff sim CONFIG dev_main_table --corner tt, with
* CONFIG listing the cells mdac, ringamp, cmfb, cgm_bias, idac4 (see build/dev/dev.toml in the report).
.param tper={1/fs}
.param t0=0.1u
.param nw=4
.param nb=5
.param vfs=0.595

VDD  vdd  0 {vdd}
VRP  vrefp 0 {vrefp}
VRN  vrefn 0 {vrefn}
VCM  vcm  0 {vcm}
VPT  pt   0 {1/fs}
VPV  pvdd 0 {vdd}

VPH1  ph1r  0 PULSE({vdd} 0 {t0+tper/2-0.25n} 50p 50p {tper/2+0.25n-50p} {tper})
VPH1E ph1er 0 PULSE({vdd} 0 {t0+tper/2-0.40n} 50p 50p {tper/2+0.40n-50p} {tper})
VPH2  ph2r  0 PULSE(0 {vdd} {t0+tper/2} 50p 50p {tper/2-0.25n-50p} {tper})
* D valid 0.2 ns before PH2 (the sub-ADC's DV), back to zero 0.1 ns into the next PH1 (review R10)
VDV   dvr   0 PULSE(0 {vdd} {t0+tper/2-0.2n} 50p 50p {tper/2+0.05n} {tper})
* n: cycle index after the warm-up, counted 0.3 ns into each cycle; b: block (code); p: position
BNC   nc 0 V = floor((time-{t0}-0.3n)/{tper}) - {nw}
BBK   bk 0 V = (v(nc) < 0) ? -1 : floor(v(nc)/{nb})
BPK   pk 0 V = v(nc) - {nb}*v(bk)
* the same counts from the start of PH2 (hold window: PH2 of p2 through the start of p4's PH2)
BNH   nh 0 V = floor((time-{t0}-tper/2+0.1n)/{tper}) - {nw}
BBH   bh 0 V = (v(nh) < 0) ? -1 : floor(v(nh)/{nb})
BPH   ph 0 V = v(nh) - {nb}*v(bh)
BHLD  hldr 0 V = (v(bh) > -0.5 && v(bh) < 15.5 && v(ph) > 1.5 && v(ph) < 3.5) ? 1 : 0
RHLD  hldr hld 1k
CHLD  hld 0 20f
BPH1  ph1  0 V = v(ph1r)*(1-v(hld))
BPH1E ph1e 0 V = v(ph1er)*(1-v(hld))
BPH2  ph2  0 V = max(v(ph2r), {vdd}*v(hld))
BDV   dv   0 V = max(v(dvr), {vdd}*v(hld))
* code of block b (0 during the warm-up and after the last block)
BBC   bc 0 V = max(0, min(15, v(bk)))
BC3   code3 0 V = {vdd}*(floor(v(bc)/8) - 2*floor(v(bc)/16))
BC2   code2 0 V = {vdd}*(floor(v(bc)/4) - 2*floor(v(bc)/8))
BC1   code1 0 V = {vdd}*(floor(v(bc)/2) - 2*floor(v(bc)/4))
BC0   code0 0 V = {vdd}*(v(bc) - 2*floor(v(bc)/2))
* input sign: p0 negative, otherwise positive (warm-up cycles alternate)
BSG   sg 0 V = (v(nc) < 0) ? ((floor((time-{t0}-0.3n)/{tper}) - 2*floor((time-{t0}-0.3n)/(2*tper))) > 0.5 ? 1 : -1) : ((v(pk) < 0.5) ? -1 : 1)
BVD   vdr 0 V = {vfs}*v(sg)
RVD   vdr vds 1k
CVD   vds 0 0.2p
BIP   vinp 0 V = {vcm} + 0.5*v(vds)
BIN   vinn 0 V = {vcm} - 0.5*v(vds)
BDP   dp 0 V = (v(sg) > 0) ? v(dv) : 0
BDN   dn 0 V = (v(sg) < 0) ? v(dv) : 0
VREN  rep_en 0 0

XBIA iref vb3n vb3p vb3nr vb3pr vdd 0 cgm_bias
XDAC code3 code2 code1 code0 rep_en iref ib1m ib2m vbcm_m ib1r ib2r vbcm_r vdd 0 idac4
XMD  vinp vinn sump sumn outp outn vrefp vcm vrefn dp dn dv ph1 ph1e ph2 vdd 0 mdac
XRA  sump sumn outp outn ph2 ph1 code3 code2 code1 code0 vcmfb ib1m ib2m vb3n vb3p o1p o1n xp xn vdd 0 ringamp
XCM  outp outn vcmfb vcm vbcm_m ph1 ph2 vdd 0 cmfb
XLDP outp 0 cap_cmim w=11.55u l=11.55u
XLDN outn 0 cap_cmim w=11.55u l=11.55u
.ic v(xbia.vbn)=0.42 v(xbia.vbp)=0.68 v(vcmfb)=0.44 v(outp)=0.6 v(outn)=0.6 v(vb3n)=0.9 v(vb3p)=0.26

.tran 0.5n {t0+(nw+16*nb+1)*tper} uic
.control
save v(outp) v(outn) v(vcmfb) v(pt) v(pvdd) v(xra.ap) v(xra.bp)
run
let tp = v(pt)[0]
let vo = v(outp) - v(outn)
let tz = 0.1e-6 + 4*tp
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let te = tz + ($k*5 + 2)*tp - 0.0275*tp
  meas tran ve find vo at=$&te
  let tf = tz + ($k*5 + 4)*tp + 0.4725*tp
  meas tran vf find vo at=$&tf
  meas tran vc find v(outp) at=$&te
  meas tran vc2 find v(outn) at=$&te
  meas tran dza find v(xra.ap) at=$&te
  meas tran dzb find v(xra.bp) at=$&te
  let dz = 1000*(dza - dzb)
  echo "main_dz_mv$k = $&dz"
  let main_err_mv = 1000*abs(ve - vf)
  let main_cm_mv = 500*(vc + vc2)
  let main_final_mv = 1000*vf
  echo "main_err_mv$k = $&main_err_mv"
  echo "main_final_mv$k = $&main_final_mv"
  echo "main_cm_mv$k = $&main_cm_mv"
end
write main_table.raw vo v(vcmfb)
echo "run_complete = 1"
.endc
.end
