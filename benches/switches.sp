* switches bench: on-resistance of the MDAC's and the CMFB's switches (review R11, project row Ron <= 300 Ohm)
* Each switch is closed by its phase held at DC; a 10 uA test current is drawn from its capacitor-side node
* (the node has no other DC path: capacitors and open switches), so Ron = (V(driven side) - V(node)) / 10 uA.
* The input, flip and common-mode switches are swept over 0.3 .. 0.9 V (the signal range); the reference
* switches are read at their own level. Printed in Ohm: ron_in_max (Cs and Cf input switches, worst over the
* sweep), ron_flip_max (Cf to the output in PH2), ron_top (summing node to VCM), ron_refp, ron_refn,
* ron_refcm (Cs to VREFP, VREFN, VCM), ron_cmreset (output reset to VCM in the CMFB), and ron_max_ohm, the
* worst of the switches that carry the signal or VCM (input, flip, top, reference-to-VCM, output reset).
.param itest=10u

VDD  vdd  0 {vdd}
VRP  vrefp 0 {vrefp}
VRN  vrefn 0 {vrefn}
VCMS vcm  0 {vcm}
VSIG vsig 0 0.6
VHI  hi   0 {vdd}

* sampling configuration: PH1, PH1E high
XS   vsig vsig sp sn op on vrefp vcm vrefn 0 0 0 hi hi 0 vdd 0 mdac
ISI  xs.bsp 0 {itest}
ISF  xs.bfp 0 {itest}
IST  sp 0 {itest}
* amplify configuration, D = 0: PH2 high, DV high, Cs to VCM; the output driven by the sweep
XA   vcm vcm ap an vsig vsig vrefp vcm vrefn 0 0 hi 0 0 hi vdd 0 mdac
IAF  xa.bfp 0 {itest}
IAC  xa.bsp 0 {itest}
* amplify configuration, D = +1: Cs(P) to VREFP, Cs(N) to VREFN
XD   vcm vcm dp dn dop don vrefp vcm vrefn hi 0 hi 0 0 hi vdd 0 mdac
IDP  xd.bsp 0 {itest}
IDN  xd.bsn 0 {-itest}
* CMFB output reset (PH1 high): current drawn from the output through the switch to VCM
XC   cop con cfb vcm vcm hi 0 vdd 0 cmfb
ICO  cop 0 {itest}

.dc VSIG 0.3 0.9 0.01

.control
run
let ron_in = (v(vsig) - v(xs.bsp))/10e-6
let ron_inf = (v(vsig) - v(xs.bfp))/10e-6
let ron_flip = (v(vsig) - v(xa.bfp))/10e-6
meas dc ron_in_a max ron_in
meas dc ron_in_b max ron_inf
meas dc ron_flip_max max ron_flip
let ron_in_max = max(ron_in_a, ron_in_b)
let ron_top = (v(vcm) - v(sp))/10e-6
let ron_refcm = (v(vcm) - v(xa.bsp))/10e-6
let ron_refp = (v(vrefp) - v(xd.bsp))/10e-6
let ron_refn = (v(xd.bsn) - v(vrefn))/10e-6
let ron_cmreset = (v(vcm) - v(cop))/10e-6
meas dc rtop find ron_top at=0.6
meas dc rrcm find ron_refcm at=0.6
meas dc rrp find ron_refp at=0.6
meas dc rrn find ron_refn at=0.6
meas dc rcmr find ron_cmreset at=0.6
let ron_max_ohm = max(max(max(ron_in_max, ron_flip_max), max(rtop, rrcm)), rcmr)
echo "ron_in_max = $&ron_in_max"
echo "ron_flip_max = $&ron_flip_max"
echo "ron_top = $&rtop"
echo "ron_refp = $&rrp"
echo "ron_refn = $&rrn"
echo "ron_refcm = $&rrcm"
echo "ron_cmreset = $&rcmr"
echo "ron_max_ohm = $&ron_max_ohm"
.endc
.end
