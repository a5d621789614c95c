* ==================================================================================================
* phase_gate.spice : the replica's phases, each gated by REP_EN
* ==================================================================================================

.subckt phase_gate PH1 PH1E PH2 DSTB DSTB2 REP_EN RPH1 RPH1E RPH2 RDSTB RDSTB2 VDD VSS
* Five identical paths (NAND2 and inverter) and no added delay, so the replica's phases keep
* the main's timing within a gate's skew.

* ---- PH1: mdac buffer, ringamp AZ, cmfb -------------------------------------------------------------
XA1 NA   REP_EN VDD VDD sg13_lv_pmos w=1u l=0.13u
* pull-ups as strong as the series NMOS pair
XA2 NA   PH1    VDD VDD sg13_lv_pmos w=1u l=0.13u
XA3 NA   PH1    XA  VSS sg13_lv_nmos w=1u l=0.13u
XA4 XA   REP_EN VSS VSS sg13_lv_nmos w=1u l=0.13u
XA5 RPH1 NA     VSS VSS sg13_lv_nmos w=1u l=0.13u
* ~15 fF of buffer and switch gates in ~40 ps
XA6 RPH1 NA     VDD VDD sg13_lv_pmos w=2u l=0.13u

* ---- PH1E: mdac top plates, detector reset ------------------------------------------------------
XB1 NB    REP_EN VDD VDD sg13_lv_pmos w=1u l=0.13u
XB2 NB    PH1E   VDD VDD sg13_lv_pmos w=1u l=0.13u
XB3 NB    PH1E   XB  VSS sg13_lv_nmos w=1u l=0.13u
XB4 XB    REP_EN VSS VSS sg13_lv_nmos w=1u l=0.13u
XB5 RPH1E NB     VSS VSS sg13_lv_nmos w=1u l=0.13u
XB6 RPH1E NB     VDD VDD sg13_lv_pmos w=2u l=0.13u

* ---- PH2: ringamp, mdac, cmfb, detector plates ------------------------------------------------------
XC1 NC   REP_EN VDD VDD sg13_lv_pmos w=1u l=0.13u
XC2 NC   PH2    VDD VDD sg13_lv_pmos w=1u l=0.13u
XC3 NC   PH2    XC  VSS sg13_lv_nmos w=1u l=0.13u
XC4 XC   REP_EN VSS VSS sg13_lv_nmos w=1u l=0.13u
XC5 RPH2 NC     VSS VSS sg13_lv_nmos w=1u l=0.13u
XC6 RPH2 NC     VDD VDD sg13_lv_pmos w=2u l=0.13u

* ---- DSTB, DSTB2: the detector's strobes -------------------------------------------------------------
XD1 ND     REP_EN VDD VDD sg13_lv_pmos w=1u l=0.13u
XD2 ND     DSTB   VDD VDD sg13_lv_pmos w=1u l=0.13u
XD3 ND     DSTB   XD  VSS sg13_lv_nmos w=1u l=0.13u
XD4 XD     REP_EN VSS VSS sg13_lv_nmos w=1u l=0.13u
XD5 RDSTB  ND     VSS VSS sg13_lv_nmos w=1u l=0.13u
XD6 RDSTB  ND     VDD VDD sg13_lv_pmos w=2u l=0.13u
XF1 NF     REP_EN VDD VDD sg13_lv_pmos w=1u l=0.13u
XF2 NF     DSTB2  VDD VDD sg13_lv_pmos w=1u l=0.13u
XF3 NF     DSTB2  XF  VSS sg13_lv_nmos w=1u l=0.13u
XF4 XF     REP_EN VSS VSS sg13_lv_nmos w=1u l=0.13u
XF5 RDSTB2 NF     VSS VSS sg13_lv_nmos w=1u l=0.13u
XF6 RDSTB2 NF     VDD VDD sg13_lv_pmos w=2u l=0.13u

* ---- wiring, estimated: 1 fF + 0.5 fF a terminal ---------------------------------------------------
CWPH1    PH1    VSS 2f
CWPH1E   PH1E   VSS 2f
CWPH2    PH2    VSS 2f
CWDSTB   DSTB   VSS 2f
CWDSTB2  DSTB2  VSS 2f
CWREP_EN REP_EN VSS 6f
CWRPH1   RPH1   VSS 2f
CWRPH1E  RPH1E  VSS 2f
CWRPH2   RPH2   VSS 2f
CWRDSTB  RDSTB  VSS 2f
CWRDSTB2 RDSTB2 VSS 2f
CWNA     NA     VSS 3.5f
CWXA     XA     VSS 2f
CWNB     NB     VSS 3.5f
CWXB     XB     VSS 2f
CWNC     NC     VSS 3.5f
CWXC     XC     VSS 2f
CWND     ND     VSS 3.5f
CWXD     XD     VSS 2f
CWNF     NF     VSS 3.5f
CWXF     XF     VSS 2f
.ends phase_gate
