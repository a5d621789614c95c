* ==================================================================================================
* bootsw.spice : gate booster for bootstrapped NMOS switches
* ==================================================================================================

.subckt bootsw IN G CK CKB VDD VSS
* CKB: the early complement of CK where IN may take a brief current (a signal), the late one
* where IN is a reference (VCM), so no current is drawn from it. An .op with CK held high does
* not boost G: a bench taking one must set G itself.

* ---- the boosting capacitor -----------------------------------------------------------------------
XCB CT CB cap_cmim w=16.3u l=16.3u
* Cb ~400 fF: ~7 x the gate load of three 8 um switches, k ~ 0.88

* ---- precharge (CK low) ----------------------------------------------------------------------------
XM1 CB CKB VSS VSS sg13_lv_nmos w=2u l=0.13u
* pulls CB down in ~50 ps
XM2 CT G   VDD CT  sg13_lv_pmos w=1u l=0.13u
* recharges Cb while G is low; well on CT, the highest node
XM3 G  VDD CK  VSS sg13_lv_nmos w=6u l=0.13u
* discharges G into CK's driver; V_DS = G - VDD < VDD while CK is high

* ---- boost (CK high) --------------------------------------------------------------------------------
XM4 CB G  IN  VSS sg13_lv_nmos w=3u   l=0.13u
* CB to IN, boosted like the switches it serves: IN gives ~20 fC as the boost starts
XM5 G  X  CT  CT  sg13_lv_pmos w=8u   l=0.13u
* ~500 Ohm at ss -40 C: G reaches IN + 0.8 VDD ~0.2 ns after CK
XM6 X  CK CB  VSS sg13_lv_nmos w=2u   l=0.13u
* turns XM5 on as CK rises
XM7 X  G  CB  VSS sg13_lv_nmos w=0.5u l=0.13u
* X follows CB once G is high, so XM5 sees V_GS = k VDD, not more
XM8 X  CK VDD VDD sg13_lv_pmos w=1u   l=0.13u
* XM5 off while CK is low

* ---- wiring, estimated: 1 fF + 0.5 fF a device terminal on the node ------------------------------
CWIN  IN  VSS 1.5f
CWG   G   VSS 3.5f
CWCK  CK  VSS 2.5f
CWCKB CKB VSS 1.5f
CWCT  CT  VSS 2.5f
CWCB  CB  VSS 3.5f
CWX   X   VSS 3f
.ends bootsw
