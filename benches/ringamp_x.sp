* ringamp_x bench: the drawn ringamp alone in a gain-of-one switched-capacitor loop, at tt (row ringamp_x_err)
*
* The ringamp as extracted from its layout (signoff/core.toml) with ideal bias, ideal switches and ideal
* 200 fF capacitors around it; no mdac, cmfb, idac4 or cgm_bias. Each side (the ringamp's halves are two
* single-ended loops) is an inverting charge amplifier: Cs from the input to the summing node, Cf from
* the summing node to the output.
*   PH1 (AZ high, 10.25 ns): every stage auto-zeroed; the summing node, Cf's far plate, the output and
*     Cs's input plate at VCM.
*   PH2 (EN high, 9.75 ns): Cf's far plate on the output; the input plates step by +-vin/2, so that each
*     output moves by -+vin/2.
* The input alternates +-0.5 V differential for three cycles; the figure is read at the end of PH2 of the
* third: err_mv = |vout + vin| (ideal gain -1), the loop's settling and finite-gain error together.
* Bias at code 15, where the stage runs at tt in this cut (I1pin 124.5 uA, I2pin 62.2 uA as idac4 gives at
* tt), VB3N/VB3P at the tt levels of cgm_bias (0.265 V, VDD - 0.32 V), VCMFB at VBCM's level there (0.728 V;
* each side's loop sets its own output level); a dev run of the bias alone at tt gave these levels.
* Printed: err_mv, vout_mv (settled differential output), cm_mv (output common mode). Some 10 s of CPU.
.param tper={1/fs}
.param t0=2n
.param vin=0.5
.param i1pin=124.5u
.param i2pin=62.2u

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

* charge amplifiers (ideal capacitors and switches)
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
