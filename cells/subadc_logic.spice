* ==================================================================================================
* subadc_logic.spice : clock and decision-valid logic of the sub-ADC
* ==================================================================================================

.subckt subadc_logic SMP CLKC QHI QBHI QLO QBLO DV VDD VSS
* DV = 1 once both comparators have decided.

* ---- clock: three inverters from the MDAC's sampling edge ------------------------------------------
* The comparators must fire after the top-plate switches are off, because their kick reached the
* sample through the source impedance (-0.3 % of gain through 50 Ohm). The first inverter's low
* threshold and the two after it are the margin; one inverter was too early at ff_cold.
XK1 SB1  SMP VSS VSS sg13_lv_nmos w=1u   l=0.13u ng=1
XK2 SB1  SMP VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1
XK3 SB2  SB1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XK4 SB2  SB1 VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1
* two 4 um tail gates, ~10 fF in ~20 ps
XM1 CLKC SB2 VSS VSS sg13_lv_nmos w=1u   l=0.13u ng=1
XM2 CLKC SB2 VDD VDD sg13_lv_pmos w=2u   l=0.13u ng=1

* ---- decision valid ------------------------------------------------------------------------------
XM3  NH QHI  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XM4  NH QBHI VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XM5  PH QHI  VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1
XM6  NH QBHI PH  VDD sg13_lv_pmos w=1u   l=0.13u ng=1
XM7  NL QLO  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XM8  NL QBLO VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XM9  PL QLO  VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1
XM10 NL QBLO PL  VDD sg13_lv_pmos w=1u   l=0.13u ng=1
* DV drives the MDAC's reference decode
XM11 DV NH   VSS VSS sg13_lv_nmos w=1u   l=0.13u ng=1
XM12 DV NL   VSS VSS sg13_lv_nmos w=1u   l=0.13u ng=1
XM13 PD NH   VDD VDD sg13_lv_pmos w=2u   l=0.13u ng=1
XM14 DV NL   PD  VDD sg13_lv_pmos w=2u   l=0.13u ng=1

* ---- wiring, estimated: 1 fF + 0.5 fF a terminal ---------------------------------------------------
CWSMP  SMP  VSS 2f
CWCLKC CLKC VSS 2f
CWQHI  QHI  VSS 2f
CWQBHI QBHI VSS 2f
CWQLO  QLO  VSS 2f
CWQBLO QBLO VSS 2f
CWDV   DV   VSS 2.5f
CWSB1  SB1  VSS 3f
CWSB2  SB2  VSS 3f
CWNH   NH   VSS 3.5f
CWPH   PH   VSS 2f
CWNL   NL   VSS 3.5f
CWPL   PL   VSS 2f
CWPD   PD   VSS 2f
.ends subadc_logic
