* ==================================================================================================
* subadc.sp : thresholds, valid delay and kickback of the sub-ADC
* ==================================================================================================

.include cells/subadc.spice

* ramp parameters (volts): window starts, step, cycles per window
.param va=-190.2m vb=109.8m st=2m nw=40
.param tper={1/fs}
.param tsoff={1/(2*fs)-0.4n+25p}

* supplies and references
VDD  vdd  0 {vdd}
VSS  vss  0 0
VRP  vrefp 0 {vrefp}
VRN  vrefn 0 {vrefn}
* period and vdd brought in as nodes for .control
VPT  pt   0 {1/fs}
VPV  pvdd 0 {vdd}

XLAD vrefp vrefn t75p t75n t285p t285n t240p t240n vdd vss ref_ladder

* ---- SMP at PH1E's timing; the comparators fire ~0.1 ns after its fall (ts_k = k T + T/2 - 0.375 ns) --
VPH  smp  0 PULSE(0 {vdd} 0 50p 50p {1/(2*fs)-0.4n-50p} {1/fs})

* ---- input ramp: window A about -150 mV, then window B about +150 mV, one step a cycle --------------
* Every grid point lies 0.2 mV (pass 2: 0.3 mV) off a threshold (R15). Line A runs through
* Vd(ts_1) = va, st a cycle, to ts_nw and jumps early in cycle nw+1 (PH1E high); line B runs through
* Vd(ts_(nw+1)) = vb, st a cycle, to ts_2nw, then holds.
VDR  vdr 0 PWL(0 {va-st*(tper+tsoff)/tper}
+  {nw*tper+tsoff} {va+st*(nw-1)}
+  {(nw+1)*tper+0.5n} {va+st*(nw-1)+st*(tper-tsoff+0.5n)/tper}
+  {(nw+1)*tper+2.5n} {vb-st*(tsoff-2.5n)/tper}
+  {2*nw*tper+tsoff} {vb+st*(nw-1)}
+  {(2*nw+10)*tper} {vb+st*(nw-1)})
BIP  vps 0 V = {vcm} + 0.5*V(vdr)
BIN  vns 0 V = {vcm} - 0.5*V(vdr)
* input drive: 10 ohm for the ramp; 300 ohm (the MDAC input switch's bound) in cycle 2nw+1; floating in 2nw+2
VSWA swa 0 PWL(0 1 {(2*nw+1)*tper+2n} 1 {(2*nw+1)*tper+2.05n} 0)
VSWB swb 0 PWL(0 1 {(2*nw+2)*tper+2n} 1 {(2*nw+2)*tper+2.05n} 0)
SIPA vps vinp swa 0 SWR
SINA vns vinn swa 0 SWR
RIPB vps vpb 290
RINB vns vnb 290
SIPB vpb vinp swb 0 SWR
SINB vnb vinn swb 0 SWR
CIP  vinp 0 200f
CIN  vinn 0 200f
.model SWR sw vt=0.5 vh=0 ron=10 roff=1e13

XDUT vinp vinn t75p t75n smp dp dn dv vdd vss subadc
* bench loads: one mdac decode gate per output
CLDP dp 0 5f
CLDN dn 0 5f
CLDV dv 0 5f

* sample-and-holds of DP and DN, 2 .. 3 ns after each strobe: a threshold is one edge of a held signal
* inside a from/to range, so a threshold outside its window leaves no edge and voids the run
VSC  sc 0 PULSE(0 1 {1/(2*fs)-0.4n+25p+2n} 20p 20p 1n {1/fs})
SHP  dp dph sc 0 SWSH
SHN  dn dnh sc 0 SWSH
CHP  dph 0 100f
CHN  dnh 0 100f
.model SWSH sw vt=0.5 vh=0 ron=1k roff=1e13

.tran 1n {(2*nw+3)/fs} 0 2n

.control
save v(smp) v(dph) v(dnh) v(dv) v(vinp) v(vinn) v(vps) v(vns) v(pt) v(pvdd)
* ---- pass 1: 2 mV steps over +-40 mV about each threshold ----
run
let tp = v(pt)[0]
let vh = v(pvdd)[0]/2
let tso = tp/2 - 0.4e-9 + 25e-12
let nw = 40
let fa = 1*tp + tso + 3.5e-9
let ta = (nw+1)*tp + tso + 1e-9
meas tran tlo1 when v(dnh)=$&vh fall=1 from=$&fa to=$&ta
let fb = (nw+1)*tp + tso + 3.5e-9
let tb = 2*nw*tp + tso + 3.5e-9
meas tran thi1 when v(dph)=$&vh rise=1 from=$&fb to=$&tb
* last pass-1 point with DN = 1, and last with DP = 0
let alast = -190.2e-3 + 2e-3*(floor(tlo1/tp) - 2)
let bprev = 109.8e-3 + 2e-3*(floor(thi1/tp) - nw - 2)
* kickback, driven through 300 ohm (cycle 2nw+1) and floating (cycle 2nw+2), from 0.2 ns before the strobe
let tk0 = (2*nw+1)*tp + tso - 0.2e-9
let tk1 = tk0 + 4e-9
let vdif = (v(vinp) - v(vinn)) - (v(vps) - v(vns))
meas tran vdmax max vdif from=$&tk0 to=$&tk1
meas tran vdmin min vdif from=$&tk0 to=$&tk1
let kick_mv = 1000*(abs(vdmax) + abs(vdmin) + abs(abs(vdmax) - abs(vdmin)))/2
let tf0 = tk0 + tp
let tf1 = tf0 + 4e-9
meas tran vp0 find v(vinp) at=$&tf0
meas tran vn0 find v(vinn) at=$&tf0
meas tran vpmax max v(vinp) from=$&tf0 to=$&tf1
meas tran vpmin min v(vinp) from=$&tf0 to=$&tf1
meas tran vnmax max v(vinn) from=$&tf0 to=$&tf1
meas tran vnmin min v(vinn) from=$&tf0 to=$&tf1
let kp = (vpmax - vpmin + abs(vpmax + vpmin - 2*vp0))/2
let kn = (vnmax - vnmin + abs(vnmax + vnmin - 2*vn0))/2
let kick_float_mv = 1000*(kp + kn + abs(kp - kn))/2
* ---- pass 2: 0.5 mV steps over 7 mV about each crossing (alterparam, same mismatch sample) ----
* hi_err_mv, lo_err_mv: threshold minus +-150 mV, mid-point of the last and first decision
let va2 = alast - 4e-3
let vb2 = bprev - 1e-3
* carry the pass-1 results across the new plot as shell variables
set va2s = $&va2
set vb2s = $&vb2
set kds = $&kick_mv
set kfs = $&kick_float_mv
alterparam va = $va2s
alterparam vb = $vb2s
alterparam st = 0.5m
alterparam nw = 14
reset
run
let tp = v(pt)[0]
let vh = v(pvdd)[0]/2
let tso = tp/2 - 0.4e-9 + 25e-12
let va2 = $va2s
let vb2 = $vb2s
let kick_mv = $kds
let kick_float_mv = $kfs
let nw = 14
let fa = 1*tp + tso + 3.5e-9
let ta = (nw+1)*tp + tso + 1e-9
meas tran tlo when v(dnh)=$&vh fall=1 from=$&fa to=$&ta
let fb = (nw+1)*tp + tso + 3.5e-9
let tb = 2*nw*tp + tso + 3.5e-9
meas tran thi when v(dph)=$&vh rise=1 from=$&fb to=$&tb
let kl = floor(tlo/tp)
let kh = floor(thi/tp)
let thr_lo = va2 + 0.5e-3*(kl-1) - 0.25e-3
let thr_hi = vb2 + 0.5e-3*(kh-nw-1) - 0.25e-3
let hi_err_mv = (thr_hi - 0.15)*1000
let lo_err_mv = (thr_lo + 0.15)*1000
* DV delay at ~2.25 mV overdrive: hi comparator in cycle kh+4, lo comparator in cycle kl-5
let td1 = (kh+4)*tp
let td2 = (kl-5)*tp
meas tran dvd1 trig v(smp) val=$&vh fall=1 td=$&td1 targ v(dv) val=$&vh rise=1 td=$&td1
meas tran dvd2 trig v(smp) val=$&vh fall=1 td=$&td2 targ v(dv) val=$&vh rise=1 td=$&td2
let dv_delay_ps = 1e12*(dvd1 + dvd2 + abs(dvd1 - dvd2))/2
echo "hi_err_mv = $&hi_err_mv"
echo "lo_err_mv = $&lo_err_mv"
echo "dv_delay_ps = $&dv_delay_ps"
echo "kick_mv = $&kick_mv"
echo "kick_float_mv = $&kick_float_mv"
.endc
.end
