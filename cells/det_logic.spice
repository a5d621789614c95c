* det_logic: SETTLED = LOK & HOK (replica output above the window's low edge and below its high edge).
* Both inputs are latched decisions of strongarm_det, so SETTLED holds until the next DSTB decision.
.subckt det_logic LOK HOK SETTLED VDD VSS
* NAND2: minimum-ish devices, one gate of load each
XM1  NS LOK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XM2  NS HOK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XM3  NS LOK NX  VSS sg13_lv_nmos w=1u l=0.13u ng=1
XM4  NX HOK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* output inverter: drives the d_cosim bridge / the cal logic's input (~10 fF)
XM5  SETTLED NS VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XM6  SETTLED NS VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
.ends det_logic
