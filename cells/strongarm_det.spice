* strongarm_det: four-input StrongARM for the replica's settling detector (offset sigma <= 4 mV, review R7),
* with an SR latch that HOLDS the decision from the strobe until the next decision (second review,
* case 1: the logic reads SETTLED at the next CLK edge, after the strobe has fallen).
* Decision: Q = 1 when (V(INP) - V(INN)) - (V(REFP) - V(REFN)) > 0, else QB = 1; QB = NOT Q.
* CLK (= DSTB) low: precharge, latch holds; CLK high: evaluate, the latch takes the new decision.
* At the detector's window edges (0.48 and 0.60 V diff about 0.6 V) the gates at 0.30-0.36 V are near off, so
* only two of the four input devices carry gm and set the offset: sigma_in ~ 2*sqrt(2)*sigma_Vt.
.subckt strongarm_det INP INN REFP REFN CLK Q QB VDD VSS
* tail switch: 4 um for the larger input devices' drain capacitance
XMT  TAIL CLK VSS  VSS sg13_lv_nmos w=4u l=0.13u ng=1
* input and reference pairs: W*L = 8 um^2, sigma_Vt = 3.9/sqrt(8) = 1.4 mV, ~3.9 mV at the window edges;
* W/L = 8 keeps gm/C at the strobe; CLK low leaves them source-floating, so the replica sees mostly overlap C
XM1  XA INP  TAIL VSS sg13_lv_nmos w=8u l=1u ng=1
XM4  XA REFN TAIL VSS sg13_lv_nmos w=8u l=1u ng=1
XM2  XB INN  TAIL VSS sg13_lv_nmos w=8u l=1u ng=1
XM3  XB REFP TAIL VSS sg13_lv_nmos w=8u l=1u ng=1
* cross-coupled latch: L = 0.3 um for matching (sigma_Vt ~3.6 mV N, 2 mV P, divided by the input stage's gain)
XM5  OA OB XA VSS sg13_lv_nmos w=3u l=0.3u ng=1
XM6  OB OA XB VSS sg13_lv_nmos w=3u l=0.3u ng=1
XM7  OA OB VDD VDD sg13_lv_pmos w=3u l=0.3u ng=1
XM8  OB OA VDD VDD sg13_lv_pmos w=3u l=0.3u ng=1
* precharge switches: 2 um resets the ~40 fF drain nodes in < 0.3 ns (DSTB is low for ~15 ns)
XM9  OA CLK VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XM10 OB CLK VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XM11 XA CLK VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XM12 XB CLK VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
* output inverters on the precharged nodes: both sides see the same load in every cycle (a NAND latch hung on
* OA/OB loads them by its held state and gave ~19 mV of hysteresis); S = 1 when side A wins
XM13 S  OA VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XM14 S  OA VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XM15 R  OB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XM16 R  OB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
* NOR SR latch (S = R = 0 in precharge: hold): Q = NOR(R, QB), QB = NOR(S, Q); series PMOS 2 um for the rise
XM17 Q   R   VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XM18 Q   QB  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XM19 PQ  R   VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XM20 Q   QB  PQ  VDD sg13_lv_pmos w=2u l=0.13u ng=1
XM21 QB  S   VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XM22 QB  Q   VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XM23 PQB S   VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XM24 QB  Q   PQB VDD sg13_lv_pmos w=2u l=0.13u ng=1
.ends strongarm_det
