* ==================================================================================================
* strongarm.spice : four-input StrongARM comparator of the sub-ADC
* ==================================================================================================

.subckt strongarm INP INN REFP REFN CLK Q QB VDD VSS
* Q = 1 when V(INP) - V(INN) > V(REFP) - V(REFN); Q = QB = 0 while CLK is low, so Q or QB
* marks a valid decision.

* ---- tail and input pairs ------------------------------------------------------------------------
* 4 um tail: a short integration, DV ~0.5 ns at 2 mV (tt)
XMT TAIL CLK  VSS  VSS sg13_lv_nmos w=4u l=0.13u ng=1
* four equal devices of 2 um^2: 2.8 mV each, ~5.5 mV at the input
XM1 XA   INP  TAIL VSS sg13_lv_nmos w=4u l=0.5u  ng=1
XM4 XA   REFN TAIL VSS sg13_lv_nmos w=4u l=0.5u  ng=1
XM2 XB   INN  TAIL VSS sg13_lv_nmos w=4u l=0.5u  ng=1
XM3 XB   REFP TAIL VSS sg13_lv_nmos w=4u l=0.5u  ng=1

* ---- latch and precharge -------------------------------------------------------------------------
* minimum L for regeneration; its offset is divided by the input stage's gain
XM5  OA OB  XA  VSS sg13_lv_nmos w=2u l=0.13u ng=1
XM6  OB OA  XB  VSS sg13_lv_nmos w=2u l=0.13u ng=1
XM7  OA OB  VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XM8  OB OA  VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
* 20 fF nodes reset in < 0.2 ns
XM9  OA CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XM10 OB CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XM11 XA CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XM12 XB CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* ---- outputs, one inverter a side so the latch stays balanced -----------------------------------------
XM13 Q  OA VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XM14 Q  OA VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1
XM15 QB OB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XM16 QB OB VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1

* ---- wiring, estimated: 1 fF + 0.5 fF a terminal ---------------------------------------------------
CWINP  INP  VSS 1.5f
CWINN  INN  VSS 1.5f
CWREFP REFP VSS 1.5f
CWREFN REFN VSS 1.5f
CWCLK  CLK  VSS 3.5f
CWQ    Q    VSS 2f
CWQB   QB   VSS 2f
CWTAIL TAIL VSS 3.5f
CWXA   XA   VSS 3f
CWXB   XB   VSS 3f
CWOA   OA   VSS 4.5f
CWOB   OB   VSS 4.5f
.ends strongarm
