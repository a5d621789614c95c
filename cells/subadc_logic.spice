* ==================================================================================================
* subadc_logic.spice : clock and decision-valid logic of the sub-ADC
* ==================================================================================================
.subckt subadc_logic SMP CLKC QHI QBHI QLO QBLO DV VDD VSS

* ---- clock: three inverters from the MDAC's sampling edge ------------------------------------------
* The comparators' tails pull charge through the input gates as they fire. Firing on PH1E's own edge
* put that kick on VINP/VINN while the top-plate switches were still turning off, so the sample took it
* through the source impedance (-0.3 % of gain through 50 Ohm at tt, R37). The clock is taken from PE
* after it falls; the first inverter's strong NMOS sets a low threshold, so PE is near VSS by then.
* A single inverter on PE was too early at ff_cold, 1.32 V (-0.07 % of gain through 50 Ohm), where its
* threshold nears VREFN + Vt: the two further inverters are the margin.
XK1  SB1  SMP  VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XK2  SB1  SMP  VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XK3  SB2  SB1  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XK4  SB2  SB1  VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
* drives the two 4 um tail gates (~10 fF) in ~20 ps
XM1  CLKC SB2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XM2  CLKC SB2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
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

* ---- wiring, estimated: 1 fF + 0.5 fF a device terminal on the node ------------------------------
CWSMP    SMP    VSS  2f
CWCLKC   CLKC   VSS  2f
CWQHI    QHI    VSS  2f
CWQBHI   QBHI   VSS  2f
CWQLO    QLO    VSS  2f
CWQBLO   QBLO   VSS  2f
CWDV     DV     VSS  2.5f
CWSB1    SB1    VSS  3f
CWSB2    SB2    VSS  3f
CWNH     NH     VSS  3.5f
CWPH     PH     VSS  2f
CWNL     NL     VSS  3.5f
CWPL     PL     VSS  2f
CWPD     PD     VSS  2f
.ends subadc_logic
