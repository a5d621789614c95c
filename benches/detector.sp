* detector bench: the settling detector's two window edges (review R16)
* Ideal VREFP/VREFN feed ref_ladder and the detector's high edge; T240P/T240N (ladder) its low edge. DSTB is high
* from T/2+T/4 to T-0.25 ns (50 ps edges); the strobe is its rise (ts_k = k*T + 3T/4 + 25 ps). The difference
* Vd = V(VOP)-V(VON) about CM = vcm + dcm ramps one step a cycle through window A about 480 mV (cycles 1..N),
* then window B about 600 mV (N+1..2N), 0.2 mV off the nominal edges. Pass 1: 2 mV steps, +-30 mV; pass 2
* (alterparam, same sample): 0.5 mV steps over 7 mV about each pass-1 crossing. SETTLED (held by the detector's
* SR latches) rises once in window A and falls once in window B; each is measured inside a from/to range, so
* an edge outside its window voids the run.
* Printed: det_lo_mv (should be 480), det_hi_mv (600), det_lo_err_mv, det_hi_err_mv, det_delay_ps (DSTB rise
* to the low-edge comparator's decision at ~2.25 mV overdrive).
.include cells/detector.spice

.param va=450.2m vb=570.2m st=2m nw=30 dcm=0
.param tper={1/fs}
.param tsoff={0.75/fs+25p}

VDD  vdd  0 {vdd}
VSS  vss  0 0
VRP  vrefp 0 {vrefp}
VRN  vrefn 0 {vrefn}
VPT  pt   0 {1/fs}
VPV  pvdd 0 {vdd}

XLAD vrefp vrefn t75p t75n t285p t285n t240p t240n vdd vss ref_ladder

* DSTB: high T/2+T/4 .. T-0.25 ns
VDS  dstb 0 PULSE(0 {vdd} {0.75/fs} 50p 50p {0.25/fs-0.25n-50p} {1/fs})

VDR  vdr 0 PWL(0 {va-st*(tper+tsoff)/tper}
+  {nw*tper+tsoff} {va+st*(nw-1)}
+  {(nw+1)*tper+0.5n} {va+st*(nw-1)+st*(tper-tsoff+0.5n)/tper}
+  {(nw+1)*tper+2.5n} {vb-st*(tsoff-2.5n)/tper}
+  {2*nw*tper+tsoff} {vb+st*(nw-1)}
+  {(2*nw+10)*tper} {vb+st*(nw-1)})
BOP  vop 0 V = {vcm+dcm} + 0.5*V(vdr)
BON  von 0 V = {vcm+dcm} - 0.5*V(vdr)

XDUT vop von t240p t240n vrefp vrefn dstb settled vdd vss detector
CLS  settled 0 10f

.tran 1n {(2*nw+1)/fs} 0 2n

.control
save v(dstb) v(settled) v(xdut.xclo.oa) v(pt) v(pvdd)
run
let tp = v(pt)[0]
let vh = v(pvdd)[0]/2
let tso = 0.75*tp + 25e-12
let nw = 30
let fa = 1*tp + tso + 3.5e-9
let ta = (nw+1)*tp
meas tran tlo1 when v(settled)=$&vh rise=1 from=$&fa to=$&ta
let fb = (nw+1)*tp + tso + 3.5e-9
let tb = (2*nw+1)*tp
meas tran thi1 when v(settled)=$&vh fall=1 from=$&fb to=$&tb
* pass-2 windows start 1 mV below the last pass-1 point on the near side of each edge
let aprev = 450.2e-3 + 2e-3*(floor(tlo1/tp) - 2) - 1e-3
let bprev = 570.2e-3 + 2e-3*(floor(thi1/tp) - nw - 2) - 1e-3
set va2s = $&aprev
set vb2s = $&bprev
alterparam va = $va2s
alterparam vb = $vb2s
alterparam st = 0.5m
alterparam nw = 14
reset
run
let tp = v(pt)[0]
let vh = v(pvdd)[0]/2
let tso = 0.75*tp + 25e-12
let va2 = $va2s
let vb2 = $vb2s
let nw = 14
let fa = 1*tp + tso + 3.5e-9
let ta = (nw+1)*tp
meas tran tlo when v(settled)=$&vh rise=1 from=$&fa to=$&ta
let fb = (nw+1)*tp + tso + 3.5e-9
let tb = (2*nw+1)*tp
meas tran thi when v(settled)=$&vh fall=1 from=$&fb to=$&tb
let kl = floor(tlo/tp)
let kh = floor(thi/tp)
let det_lo = va2 + 0.5e-3*(kl-1) - 0.25e-3
let det_hi = vb2 + 0.5e-3*(kh-nw-1) - 0.25e-3
let det_lo_mv = det_lo*1000
let det_hi_mv = det_hi*1000
let det_lo_err_mv = det_lo_mv - 480
let det_hi_err_mv = det_hi_mv - 600
let td1 = (kl+4)*tp
* SETTLED is held, so the decision time is read on the low-edge comparator's falling precharged node
meas tran dd1 trig v(dstb) val=$&vh rise=1 td=$&td1 targ v(xdut.xclo.oa) val=$&vh fall=1 td=$&td1
let det_delay_ps = 1e12*dd1
echo "det_lo_mv = $&det_lo_mv"
echo "det_hi_mv = $&det_hi_mv"
echo "det_lo_err_mv = $&det_lo_err_mv"
echo "det_hi_err_mv = $&det_hi_err_mv"
echo "det_delay_ps = $&det_delay_ps"
.endc
.end
