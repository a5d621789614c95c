* ==================================================================================================
* strongarm_det.spice : double-tail PMOS-input comparator of the settling detector
* ==================================================================================================

.subckt strongarm_det INP INN CK CKB Q QB VDD VSS
* Q = 1 when V(INP) > V(INN). The second stage stays off until DA/DB pass its threshold, so the
* latch cannot regenerate on its own imbalance before the first stage has integrated.

* ---- first stage: PMOS input pair, integrating on DA/DB --------------------------------------------
XMT TAIL CKB VDD  VDD sg13_lv_pmos w=2u    l=0.13u
* ~200 uA at tt: DA/DB reach XM5's threshold ~0.2 ns after the strobe (0.35 ns at ss -40 C)
XMK TAIL CK  VDD  VDD sg13_lv_pmos w=0.15u l=1u
* keeper, on in reset: ~5 uA holds TAIL near 0.75 V, which halves the kick on the inputs
XM1 DA   INP TAIL VDD sg13_lv_pmos w=12u   l=0.4u  ng=6
* 4.8 um^2 for 1.0 mV of threshold sigma; L = 0.4u keeps the 2 nm length mismatch at 0.5 %
XM2 DB   INN TAIL VDD sg13_lv_pmos w=12u   l=0.4u  ng=6
XM3 DA   CKB VSS  VSS sg13_lv_nmos w=0.5u  l=0.13u
* DA/DB reset to VSS; 0.5u halves the step that CKB's fall couples onto them
XM4 DB   CKB VSS  VSS sg13_lv_nmos w=0.5u  l=0.13u

* ---- second stage: NMOS pair on DA/DB, latch precharged high ----------------------------------------
XM5  SA DA VSS VSS sg13_lv_nmos w=3u   l=0.5u
* 1.5 um^2 (3.2 mV) divided by the first stage's gain; L = 0.5u for the length mismatch
XM6  SB DB VSS VSS sg13_lv_nmos w=3u   l=0.5u
XM9  OA OB SA  VSS sg13_lv_nmos w=2u   l=0.3u
* 0.6 um^2: 1.5 mV at the input after both stages' gain
XM10 OB OA SB  VSS sg13_lv_nmos w=2u   l=0.3u
XM7  OA OB VDD VDD sg13_lv_pmos w=2u   l=0.3u
XM8  OB OA VDD VDD sg13_lv_pmos w=2u   l=0.3u
XP1  OA CK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
* precharge, ~20 fF each in ~50 ps
XP2  OB CK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XP3  SA CK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XP4  SB CK VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* ---- output inverters and SR latch ----------------------------------------------------------------
XM12 S   OB VSS VSS sg13_lv_nmos w=1u   l=0.13u
* Trip near 0.3 V, because both latch outputs fall up to half the supply before they separate, and a
* mid-supply trip let S and R rise together.
XM13 S   OB VDD VDD sg13_lv_pmos w=0.5u l=0.5u
XM14 R   OA VSS VSS sg13_lv_nmos w=1u   l=0.13u
XM15 R   OA VDD VDD sg13_lv_pmos w=0.5u l=0.5u
XM16 Q   R  VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XM17 Q   QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XM18 PQ  R  VDD VDD sg13_lv_pmos w=2u   l=0.13u
XM19 Q   QB PQ  VDD sg13_lv_pmos w=2u   l=0.13u
XM20 QB  S  VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XM21 QB  Q  VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XM22 PQB S  VDD VDD sg13_lv_pmos w=2u   l=0.13u
XM23 QB  Q  PQB VDD sg13_lv_pmos w=2u   l=0.13u

* ---- wiring, estimated: 1 fF + 0.5 fF a terminal ---------------------------------------------------
CWINP  INP  VSS 1.5f
CWINN  INN  VSS 1.5f
CWCK   CK   VSS 3.5f
CWCKB  CKB  VSS 2.5f
CWQ    Q    VSS 3.5f
CWQB   QB   VSS 3.5f
CWTAIL TAIL VSS 3f
CWDA   DA   VSS 2.5f
CWDB   DB   VSS 2.5f
CWSA   SA   VSS 2.5f
CWSB   SB   VSS 2.5f
CWOA   OA   VSS 4.5f
CWOB   OB   VSS 4.5f
CWS    S    VSS 3f
CWR    R    VSS 3f
CWPQ   PQ   VSS 2f
CWPQB  PQB  VSS 2f
.ends strongarm_det
