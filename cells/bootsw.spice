* ==================================================================================================
* bootsw.spice : gate booster for bootstrapped NMOS switches
* ==================================================================================================
* While CK is low, Cb charges to VDD (CB at VSS through XM1, CT at VDD through XM2) and G is held at VSS.
* While CK is high, Cb stands between IN and G: CB goes to IN through XM4, CT drives G through XM5, so
* G = IN + k VDD (k = Cb / (Cb + load), ~0.88 with three 8 um switches) and the switches that G drives
* keep V_GS ~ k VDD over the whole signal range. Every device sees at most VDD across any two terminals
* once the nodes settle (X follows CB, XM3's source is CK, which is at VDD while G is boosted).
* CKB is CK's complement, from the parent. Where IN may take a brief current (a signal, or an output whose
* value has been sampled) CKB should be the EARLY complement (the inverter that drives CK's buffer): XM1
* then grounds CB as G starts to fall, CT and G follow it down, and the turn-off takes ~0.15 ns with XM3's
* V_DS <= 1.31 V (IN gives ~35 fC through XM4 meanwhile). Where IN is a reference (VCM), CKB should be
* the LATE complement (an inverter after CK): no current from IN, but CB dips ~0.1 V below VSS as G
* falls, so X - CB reaches ~1.4 V for some 20 ps at ff, -40 C (switches bench, stress_peak_v); with a
* signal IN the late order also leaves XM3 at ~1.4 V as CK falls ahead of G.
* XM3 discharges G into CK's driver. The PMOS wells of XM2 and XM5 sit on CT, the highest node.
* A DC operating point with CK held high does not boost G (there is no charge pump at DC): a bench that
* takes an .op or .ac with a booster's phase held high must set G itself.
*
.subckt bootsw IN G CK CKB VDD VSS

* ---- the boosting capacitor -----------------------------------------------------------------------
XCB   CT CB cap_cmim w=16.3u l=16.3u
* Cb ~400 fF: ~7x the gate load of three 8 um switches and the cell's own devices: k ~ 0.88

* ---- precharge (CK low) ----------------------------------------------------------------------------
XM1   CB CKB VSS VSS sg13_lv_nmos w=2u l=0.13u
* CB to VSS: pulls Cb's bottom plate down in ~50 ps at the end of the on phase, so CT drops back to VDD
XM2   CT G VDD CT sg13_lv_pmos w=1u l=0.13u
* CT to VDD while G is low: recharges Cb in the 10 ns off phase; off once G ~ CT (gate and source equal)
XM3   G VDD CK VSS sg13_lv_nmos w=6u l=0.13u
* discharges G into CK (low); while CK is high its source sits at VDD, so V_DS = G - VDD < VDD

* ---- boost (CK high) --------------------------------------------------------------------------------
XM4   CB G IN VSS sg13_lv_nmos w=3u l=0.13u
* CB to IN: gate boosted like the switches it serves; the switches' gate charge returns through their
* channels, so IN gives only ~20 fC as the boost starts (tt)
XM5   G X CT CT sg13_lv_pmos w=8u l=0.13u
* CT to G: ~500 Ohm at ss, -40 C: G reaches IN + 0.8 VDD ~0.2 ns after CK at ss, -40 C (0.1 ns at tt)
XM6   X CK CB VSS sg13_lv_nmos w=2u l=0.13u
* X to CB when CK rises: turns XM5 on (CB is still near VSS)
XM7   X G CB VSS sg13_lv_nmos w=0.5u l=0.13u
* X to CB once G is high: X follows CB above VDD - Vt, so XM5 sees V_GS = CT - CB = k VDD, not more
XM8   X CK VDD VDD sg13_lv_pmos w=1u l=0.13u
* X to VDD while CK is low: XM5 off (its source CT is at VDD then)

* ---- wiring, estimated: 1 fF + 0.5 fF a device terminal on the node ------------------------------
CWIN    IN    VSS  1.5f
CWG     G     VSS  3.5f
CWCK    CK    VSS  2.5f
CWCKB   CKB   VSS  1.5f
CWCT    CT    VSS  2.5f
CWCB    CB    VSS  3.5f
CWX     X     VSS  3f
.ends bootsw
