* ==================================================================================================
* bootsw.spice : gate booster for bootstrapped NMOS switches
* ==================================================================================================
* A DC operating point with CK held high does not boost G (no charge pump at DC): a bench that takes an
* .op or .ac with a booster's phase held high must set G itself.
.subckt bootsw IN G CK CKB VDD VSS

* ---- the boosting capacitor -----------------------------------------------------------------------
XCB   CT CB cap_cmim w=16.3u l=16.3u
* Cb ~400 fF: ~7x the gate load of three 8 um switches and the cell's own devices: k ~ 0.88

* ---- precharge (CK low) ----------------------------------------------------------------------------
* CKB comes from the parent. Where IN may take a brief current (a signal, or a sampled output) it must be
* the early complement (the inverter that drives CK's buffer): XM1 then grounds CB as G starts to fall,
* and the turn-off takes ~0.15 ns with XM3's V_DS at most 1.31 V. Where IN is a reference (VCM) it must be
* the late complement (an inverter after CK), so that IN gives no current, but CB then dips ~0.1 V below
* VSS and X - CB reaches ~1.4 V for some 20 ps at ff, -40 C (switches bench, stress_peak_v).
XM1   CB CKB VSS VSS sg13_lv_nmos w=2u l=0.13u
* CB to VSS: pulls Cb's bottom plate down in ~50 ps at the end of the on phase, so CT drops back to VDD
XM2   CT G VDD CT sg13_lv_pmos w=1u l=0.13u
* CT to VDD while G is low: recharges Cb in the 10 ns off phase; off once G ~ CT (gate and source equal)
XM3   G VDD CK VSS sg13_lv_nmos w=6u l=0.13u
* discharges G into CK (low); while CK is high its source sits at VDD, so V_DS = G - VDD < VDD

* ---- boost (CK high): G = IN + k VDD, k = Cb/(Cb + load) ~ 0.88 -------------------------------------
* The PMOS wells of XM2 and XM5 sit on CT, the highest node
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
