* ==================================================================================================
* subadc_logic.spice : clock and decision-valid logic of the sub-ADC
* ==================================================================================================
* CLKC = NOT SMP, where SMP is the MDAC's buffered sampling phase (mdac's PE): the comparators reset
* while it is high and evaluate after its fall.
* DV = (QHI | QBHI) & (QLO | QBLO) = NOR(NOR(QHI,QBHI), NOR(QLO,QBLO)): both comparators have decided.
.subckt subadc_logic SMP CLKC QHI QBHI QLO QBLO DV VDD VSS

* ---- clock: one inverter on the MDAC's sampling edge -----------------------------------------------
* The comparators' tails pull charge through the input gates as they fire. Clocked from PH1E, they put
* that kick on VINP/VINN while the top-plate switches were still turning off, so the sample took it
* through the source impedance (-0.3 % of gain through 50 Ohm at tt, R37). Clocked from PE, CLKC starts
* to rise only once PE is below this inverter's threshold (~0.5 V, wide NMOS), where the top-plate
* switches (source at VREFN) are already off, and the tails conduct one edge later still.
XM1  CLKC SMP VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
* drives the two 4 um tail gates and the clock's wiring (~25 fF)
XM2  CLKC SMP VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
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
CWNH     NH     VSS  3.5f
CWPH     PH     VSS  2f
CWNL     NL     VSS  3.5f
CWPL     PL     VSS  2f
CWPD     PD     VSS  2f
.ends subadc_logic
