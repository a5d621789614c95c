* ==================================================================================================
* ringamp_x.sp : the drawn ringamp alone in a gain-of-one loop
* ==================================================================================================
* The extracted ringamp with ideal bias, switches and 200 fF capacitors round it, and no mdac, cmfb,
* idac4 or cgm_bias. Each half is an inverting charge amplifier (Cs in, Cf across).

.param tper={1/fs}
.param t0=2n
.param vin=0.5
.param i1pin=124.5u
.param i2pin=62.2u

* ---- bias at code 15, the tt levels of idac4 and cgm_bias (dev run of the bias alone) -------------
VDD  vdd  0 {vdd}
VCM  vcm  0 {vcm}
VB3N vb3n 0 0.265
VB3P vb3p 0 {vdd-0.32}
VCMF vcmfb 0 0.728
IIB1 ib1 0 {i1pin}
IIB2 ib2 0 {i2pin}
VCOD code 0 0
VPT  pt   0 {1/fs}

* phases: AZ (PH1) falls 0.25 ns before EN (PH2) rises, as in the stage
VAZ  az  0 PULSE({vdd} 0 {t0+tper/2-0.25n} 50p 50p {tper/2+0.25n-50p} {tper})
VEN  en  0 PULSE(0 {vdd} {t0+tper/2} 50p 50p {tper/2-0.25n-50p} {tper})
* input: +vin, -vin, +vin differential in PH2 of cycles 0, 1, 2; VCM + 0 in PH1
VSG  sg  0 PWL(0 1 {t0+tper} 1 {t0+tper+0.1n} -1 {t0+2*tper} -1 {t0+2*tper+0.1n} 1)
BINP inp 0 V = {vcm} + 0.5*{vin}*v(sg)*v(en)/{vdd}
BINN inn 0 V = {vcm} - 0.5*{vin}*v(sg)*v(en)/{vdd}

* ---- charge amplifiers (ideal capacitors and switches) --------------------------------------------
* PH1 (AZ): every stage auto-zeroed, the summing node, Cf's far plate, the output and Cs's input at VCM
.model SWI sw vt={vdd/2} vh=0 ron=50 roff=1e13
CSP  inp sump 200f
CFP  sump fp 200f
S1P  sump vcm az 0 SWI
S2P  fp   vcm az 0 SWI
S3P  fp   outp en 0 SWI
S4P  outp vcm az 0 SWI
CSN  inn sumn 200f
CFN  sumn fn 200f
S1N  sumn vcm az 0 SWI
S2N  fn   vcm az 0 SWI
S3N  fn   outn en 0 SWI
S4N  outn vcm az 0 SWI
CLP  outp 0 200f
CLN  outn 0 200f

XRA sump sumn outp outn en az code code code code vcmfb ib1 ib2 vb3n vb3p o1p o1n xp xn vdd 0 ringamp

.tran 20p {t0+3*tper}

.control
* ---- err_mv = |vout + vin| at the end of the third PH2 (ideal gain -1) ----------------------------
save v(outp) v(outn) v(pt)
run
let tp = v(pt)[0]
let te = 2e-9 + 3*tp - 0.3e-9
let vo = v(outp) - v(outn)
meas tran vout find vo at=$&te
meas tran vcp find v(outp) at=$&te
meas tran vcn find v(outn) at=$&te
let err_mv = 1000*abs(vout + 0.5)
let vout_mv = 1000*vout
let cm_mv = 500*(vcp + vcn)
echo "err_mv = $&err_mv"
echo "vout_mv = $&vout_mv"
echo "cm_mv = $&cm_mv"
.endc
.end
