* subadc_logic: clock and decision-valid logic of the sub-ADC, kit transistors only.
* CLKC = NOT PH1E: the comparators reset while PH1E is high and evaluate from its fall.
* DV = (QHI | QBHI) & (QLO | QBLO) = NOR(NOR(QHI,QBHI), NOR(QLO,QBLO)): both comparators have decided.
.subckt subadc_logic PH1E CLKC QHI QBHI QLO QBLO DV VDD VSS
* clock inverter: drives the two 2 um tail gates (~10 fF) in ~20 ps
XM1  CLKC PH1E VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XM2  CLKC PH1E VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
* NOR(QHI, QBHI): series PMOS 2x wider for balanced edges; minimum-ish, one gate of load
XM3  NH QHI  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XM4  NH QBHI VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XM5  PH QHI  VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XM6  NH QBHI PH  VDD sg13_lv_pmos w=1u l=0.13u ng=1
* NOR(QLO, QBLO)
XM7  NL QLO  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XM8  NL QBLO VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XM9  PL QLO  VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XM10 NL QBLO PL  VDD sg13_lv_pmos w=1u l=0.13u ng=1
* DV = NOR(NH, NL): drives the mdac's reference-switch enable, so 1 um / 2 um
XM11 DV NH VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XM12 DV NL VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XM13 PD NH VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XM14 DV NL PD  VDD sg13_lv_pmos w=2u l=0.13u ng=1
.ends subadc_logic
