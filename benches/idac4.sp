* ==================================================================================================
* idac4.sp : DC transfer of the bias DAC
* ==================================================================================================

* ---- sources: Iref = 10 uA, the code decoded from v(cs) -------------------------------------------
vpv pvdd 0 {vdd}
vsup vdd 0 {vdd}
vsref vddref 0 {vdd}
iin vddref iref 10u
vcs cs 0 0
bc3 code3 0 v = {vdd} * floor(v(cs)/8 + 0.01)
bc2 code2 0 v = {vdd} * (floor(v(cs)/4 + 0.01) - 2*floor(v(cs)/8 + 0.01))
bc1 code1 0 v = {vdd} * (floor(v(cs)/2 + 0.01) - 2*floor(v(cs)/4 + 0.01))
bc0 code0 0 v = {vdd} * (floor(v(cs) + 0.01) - 2*floor(v(cs)/2 + 0.01))
vrep rep_en 0 {vdd}
* ideal loads at VDD - 0.5 V, where the ringamp's PMOS diodes hold the pins (I(load) < 0: sunk by the DAC)
vl1m ib1m 0 {vdd-0.5}
vl2m ib2m 0 {vdd-0.5}
vl1r ib1r 0 {vdd-0.5}
vl2r ib2r 0 {vdd-0.5}

XDAC code3 code2 code1 code0 rep_en iref ib1m ib2m vbcm_m ib1r ib2r vbcm_r vdd 0 idac4

* the ringamp's CM steering device (1u/0.5u) fed by an ideal I1pin/2, to check VBCM_M against (bench only)
vstail vddtail 0 {vdd}
btail vddtail vtail i = -0.5 * i(vl1m)
XMTAIL vtail vtail 0 0 sg13_lv_nmos w=1u l=0.5u

.option method=gear reltol=1e-4
.save i(vl1m) i(vl2m) i(vl1r) i(vl2r) i(vsup) v(vbcm_m) v(vbcm_r) v(vtail) v(pvdd) @n.xdac.xncr.nsg13_lv_nmos[ids]

.control
* ---- codes 0, 7, 15 -------------------------------------------------------------------------------
dc vcs 0 15 1
let i1 = -1e6 * i(vl1m)
let i2 = -1e6 * i(vl2m)
let i1r = -1e6 * i(vl1r)
let i2r = -1e6 * i(vl2r)
let vbm = v(vbcm_m)
let vbr = v(vbcm_r)
foreach k 0 7 15
  let a = i1[$k]
  let b = i2[$k]
  let c = vbm[$k]
  let d = i1r[$k]
  let e = i2r[$k]
  let f = vbr[$k]
  echo "ib1m_ua_c$k = $&a"
  echo "ib2m_ua_c$k = $&b"
  echo "vbcm_m_c$k = $&c"
  echo "ib1r_ua_c$k = $&d"
  echo "ib2r_ua_c$k = $&e"
  echo "vbcm_r_c$k = $&f"
end
* ---- INL and DNL of I1 against the endpoint line, in units of (I1[15] - I1[0]) / 15 ----------------
* vbcm_err_mv: worst |VBCM_M - VGS of the steering device at I1pin/2|; idd_on_ua: the DAC's own current
let lsb = (i1[15] - i1[0]) / 15
let idx = vector(16)
let inl = (i1 - i1[0]) / lsb - idx
let dnl = (i1[1,15] - i1[0,14]) / lsb - 1
let inl_lsb = vecmax(abs(inl))
let dnl_lsb = vecmax(abs(dnl))
let ib2_ratio = i2[15] / i1[15]
let rep_ratio = i1r[15] / i1[15]
let rep_ratio_c0 = i1r[0] / i1[0]
let vbcm_err_mv = 1000 * vecmax(abs(vbm - v(vtail)))
let idd_on_ua = -1e6 * i(vsup)[15]
echo "iu1_ua = $&lsb"
echo "inl_lsb = $&inl_lsb"
echo "dnl_lsb = $&dnl_lsb"
echo "ib2_ratio = $&ib2_ratio"
echo "rep_ratio = $&rep_ratio"
echo "rep_ratio_c0 = $&rep_ratio_c0"
echo "vbcm_err_mv = $&vbcm_err_mv"
echo "idd_on_ua = $&idd_on_ua"
* ---- saturation: outputs at 0.16 V and 0.25 V, code 15 (R21) -------------------------------------
* 0.16 V is where the ringamp's PMOS diode leaves the pins at ss_hot; a ratio of 1 means saturated
let i15 = i1[15]
let i15r = i1r[15]
let vlv = v(pvdd)[0] - 0.5
set vlvs = "$&vlv"
alter vl1m dc = 0.16
alter vl2m dc = 0.16
alter vl1r dc = 0.16
alter vl2r dc = 0.16
dc vcs 15 15 1
let i15low = -1e6 * i(vl1m)
let sat_ratio = i15low / dc1.i15
let i15rlow = -1e6 * i(vl1r)
let sat_ratio_r = i15rlow / dc1.i15r
echo "sat_ratio = $&sat_ratio"
echo "sat_ratio_r = $&sat_ratio_r"
alter vl1m dc = 0.25
alter vl1r dc = 0.25
dc vcs 15 15 1
let sat_ratio_250 = -1e6 * i(vl1m) / dc1.i15
echo "sat_ratio_250 = $&sat_ratio_250"
alter vl1m dc = $vlvs
alter vl2m dc = $vlvs
alter vl1r dc = $vlvs
alter vl2r dc = $vlvs
* ---- REP_EN low, code 15: every replica branch off (R14) ------------------------------------------
alter vrep dc = 0
dc vcs 15 15 1
let ib1r_off = -1e6 * i(vl1r)
let ib2r_off = -1e6 * i(vl2r)
let icr_off = 1e6 * abs(@n.xdac.xncr.nsg13_lv_nmos[ids])
let idd_off = -1e6 * i(vsup)
echo "ib1r_off_ua = $&ib1r_off"
echo "ib2r_off_ua = $&ib2r_off"
echo "vbcmr_branch_off_ua = $&icr_off"
echo "idd_off_ua = $&idd_off"
.endc
.end
