* ==================================================================================================
* start.sp : start-up of the constant-Gm bias from 0 V
* ==================================================================================================

* ---- supplies: XA's ramps from 0 V in 1 us, XR's is steady ----------------------------------------
vsup vdda 0 pwl(0 0 1u {vdd})
vref vddr 0 {vdd}
vpv pvdd 0 {vdd}

* ---- XA: the bias with its start-up leg; XR: the core alone, the reference ------------------------
* A stuck leg moves XA and not XR
XA irefa vb3na vb3pa vb3nra vb3pra vdda 0 cgm_bias
XR irefr vb3nr vb3pr vb3nrr vb3prr vbnr vbpr vddr 0 cgm_core

* ammeters into diode loads like idac4's input diode (bench only)
via irefa da 0
vir irefr dr 0
XMDA da da 0 0 sg13_lv_nmos w=4u l=2u ng=4
XMDR dr dr 0 0 sg13_lv_nmos w=4u l=2u ng=4

* conducting state of the reference (no start-up leg): VBN about one VGS up, VBP one VSG down
.nodeset v(vbnr)=0.45 v(vbpr)={vdd-0.5}

.option method=gear reltol=1e-4
.save i(vsup) i(via) i(vir) v(vb3na) v(vb3pa) v(pvdd) @n.xa.xsu3.nsg13_lv_nmos[ids] @n.xa.xsu1.nsg13_lv_pmos[ids]

.control
* ---- the reference's operating point, then the ramp -----------------------------------------------
op
let iref_op = i(vir)
let vdd_op = v(pvdd)
* keep the reference as shell variables: vectors stay in the op plot
set iref0_s = $&iref_op
set vdd_s = $&vdd_op
tran 2n 3u 0 5n
meas tran irefa_3u find i(via) at=3u
meas tran irefr_3u find i(vir) at=3u
meas tran leg_a find @n.xa.xsu3.nsg13_lv_nmos[ids] at=3u
meas tran bleed_a find @n.xa.xsu1.nsg13_lv_pmos[ids] at=3u
meas tran isup_a find i(vsup) at=3u
meas tran vb3n find v(vb3na) at=3u
meas tran vb3p find v(vb3pa) at=3u
let iref0 = $iref0_s
let vdd_v = $vdd_s
if (iref0 < 1e-6)
  echo "error: the reference without its start-up leg holds no current"
  quit 1
end
* ---- figures at 3 us, 2 us after the ramp: IREF against the reference, the leg's injector and bleed -
let th90 = 0.9 * iref0
meas tran t90 when i(via)=$&th90 cross=1
let t_start_us = 1e6 * t90
let isup_ua = -1e6 * isup_a
let iref_pct = 100 * irefa_3u / iref0
let iref_ref_ua = 1e6 * iref0
let startup_leg_ua = 1e6 * abs(leg_a)
let startup_bleed_ua = 1e6 * abs(bleed_a)
echo "iref_pct = $&iref_pct"
echo "iref_ref_ua = $&iref_ref_ua"
echo "startup_leg_ua = $&startup_leg_ua"
echo "startup_bleed_ua = $&startup_bleed_ua"
echo "vb3n = $&vb3n"
echo "vb3p = $&vb3p"
echo "isup_ua = $&isup_ua"
echo "t_start_us = $&t_start_us"
echo "vdd_v = $&vdd_v"
.endc
.end
