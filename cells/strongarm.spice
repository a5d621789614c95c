* ==================================================================================================
* strongarm.spice : four-input StrongARM comparator of the sub-ADC
* ==================================================================================================
.subckt strongarm INP INN REFP REFN CLK Q QB VDD VSS

* ---- evaluate while CLK is high: Q = 1 when V(INP) - V(INN) > V(REFP) - V(REFN) ----------------------
* With equal input and reference common modes the two sides mirror each other at the threshold, so it
* sits on the reference difference whatever the pairs' linearity.
* tail switch: 4 um, so the tail node falls fast and the integration is short (DV ~0.5 ns at 2 mV, tt);
* 2 um measured 60 ps slower
XMT  TAIL CLK VSS  VSS sg13_lv_nmos w=4u l=0.13u ng=1
* input pair and reference pair, all four equal: W*L = 2 um^2 gives sigma_Vt = 3.9/sqrt(2) = 2.8 mV each,
* ~5.5 mV at the input for the four of them; L = 0.5 um also halves short-channel DIBL asymmetry
XM1  XA INP  TAIL VSS sg13_lv_nmos w=4u l=0.5u ng=1
XM4  XA REFN TAIL VSS sg13_lv_nmos w=4u l=0.5u ng=1
XM2  XB INN  TAIL VSS sg13_lv_nmos w=4u l=0.5u ng=1
XM3  XB REFP TAIL VSS sg13_lv_nmos w=4u l=0.5u ng=1
* cross-coupled latch: minimum L for the regeneration time constant; its Vt mismatch (~6 mV N, 3.5 mV P) is
* divided by the input stage's gain during integration, so it adds little to the input-referred offset
XM5  OA OB XA VSS sg13_lv_nmos w=2u l=0.13u ng=1
XM6  OB OA XB VSS sg13_lv_nmos w=2u l=0.13u ng=1
XM7  OA OB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XM8  OB OA VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1

* ---- precharge while CLK is low: Q = QB = 0, so Q or QB is a valid flag -----------------------------
* precharge switches: 1 um resets 20 fF nodes in < 0.2 ns, well inside the 9.6 ns reset
XM9  OA CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XM10 OB CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XM11 XA CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XM12 XB CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
* output inverters, one on each side so the latch stays balanced: minimum-ish, drive one gate and the mdac decode
XM13 Q  OA VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XM14 Q  OA VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XM15 QB OB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XM16 QB OB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* ---- wiring, estimated: 1 fF + 0.5 fF a device terminal on the node ------------------------------
CWINP    INP    VSS  1.5f
CWINN    INN    VSS  1.5f
CWREFP   REFP   VSS  1.5f
CWREFN   REFN   VSS  1.5f
CWCLK    CLK    VSS  3.5f
CWQ      Q      VSS  2f
CWQB     QB     VSS  2f
CWTAIL   TAIL   VSS  3.5f
CWXA     XA     VSS  3f
CWXB     XB     VSS  3f
CWOA     OA     VSS  4.5f
CWOB     OB     VSS  4.5f
.ends strongarm
