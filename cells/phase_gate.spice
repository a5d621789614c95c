* ==================================================================================================
* phase_gate.spice : the replica's phases, gated by REP_EN
* ==================================================================================================
.subckt phase_gate PH1 PH1E PH2 DSTB DSTB2 REP_EN RPH1 RPH1E RPH2 RDSTB RDSTB2 VDD VSS

* Each output is phase AND REP_EN through the same two gates, with no added delay: the replica's
* amplify phase is the main's (R19), and with REP_EN low every replica phase rests low, so the replica
* draws no dynamic current (R14).

* ---- PH1: drives the replica mdac's PH1 buffer, ringamp AZ inverter, cmfb phase inverter --------------
XA1 NA REP_EN VDD VDD sg13_lv_pmos w=1u l=0.13u
* NAND2(PH1, REP_EN) pull-ups: 1u, as strong as the series 1u NMOS pair below (mobility ~2)
XA2 NA PH1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XA3 NA PH1 XA VSS sg13_lv_nmos w=1u l=0.13u
* series pull-down: 1u each
XA4 XA REP_EN VSS VSS sg13_lv_nmos w=1u l=0.13u
XA5 RPH1 NA VSS VSS sg13_lv_nmos w=1u l=0.13u
* output inverter: ~15 fF of buffer and switch gates in ~40 ps
XA6 RPH1 NA VDD VDD sg13_lv_pmos w=2u l=0.13u

* ---- PH1E: replica mdac's top-plate buffer and the detector's front-end reset ---------------------
XB1 NB REP_EN VDD VDD sg13_lv_pmos w=1u l=0.13u
* NAND2(PH1E, REP_EN), as above
XB2 NB PH1E VDD VDD sg13_lv_pmos w=1u l=0.13u
XB3 NB PH1E XB VSS sg13_lv_nmos w=1u l=0.13u
XB4 XB REP_EN VSS VSS sg13_lv_nmos w=1u l=0.13u
XB5 RPH1E NB VSS VSS sg13_lv_nmos w=1u l=0.13u
* output inverter, as RPH1's
XB6 RPH1E NB VDD VDD sg13_lv_pmos w=2u l=0.13u

* ---- PH2: replica ringamp EN buffer, mdac PH2 buffer, cmfb, detector reference switches -----------
XC1 NC REP_EN VDD VDD sg13_lv_pmos w=1u l=0.13u
* NAND2(PH2, REP_EN), as above
XC2 NC PH2 VDD VDD sg13_lv_pmos w=1u l=0.13u
XC3 NC PH2 XC VSS sg13_lv_nmos w=1u l=0.13u
XC4 XC REP_EN VSS VSS sg13_lv_nmos w=1u l=0.13u
XC5 RPH2 NC VSS VSS sg13_lv_nmos w=1u l=0.13u
* output inverter, as RPH1's
XC6 RPH2 NC VDD VDD sg13_lv_pmos w=2u l=0.13u

* ---- DSTB, DSTB2: the detector's two strobes (its clock NOR, ~5 fF each) --------------------------
XD1 ND REP_EN VDD VDD sg13_lv_pmos w=1u l=0.13u
* NAND2(DSTB, REP_EN), as above
XD2 ND DSTB VDD VDD sg13_lv_pmos w=1u l=0.13u
XD3 ND DSTB XD VSS sg13_lv_nmos w=1u l=0.13u
XD4 XD REP_EN VSS VSS sg13_lv_nmos w=1u l=0.13u
XD5 RDSTB ND VSS VSS sg13_lv_nmos w=1u l=0.13u
* output inverter, as RPH1's (same delay as DSTB2's path)
XD6 RDSTB ND VDD VDD sg13_lv_pmos w=2u l=0.13u
XF1 NF REP_EN VDD VDD sg13_lv_pmos w=1u l=0.13u
* NAND2(DSTB2, REP_EN), as above
XF2 NF DSTB2 VDD VDD sg13_lv_pmos w=1u l=0.13u
XF3 NF DSTB2 XF VSS sg13_lv_nmos w=1u l=0.13u
XF4 XF REP_EN VSS VSS sg13_lv_nmos w=1u l=0.13u
XF5 RDSTB2 NF VSS VSS sg13_lv_nmos w=1u l=0.13u
* output inverter, as RDSTB's
XF6 RDSTB2 NF VDD VDD sg13_lv_pmos w=2u l=0.13u

* ---- wiring, estimated: 1 fF + 0.5 fF a device terminal on the node ------------------------------
CWPH1      PH1      VSS  2f
CWPH1E     PH1E     VSS  2f
CWPH2      PH2      VSS  2f
CWDSTB     DSTB     VSS  2f
CWDSTB2    DSTB2    VSS  2f
CWREP_EN   REP_EN   VSS  6f
CWRPH1     RPH1     VSS  2f
CWRPH1E    RPH1E    VSS  2f
CWRPH2     RPH2     VSS  2f
CWRDSTB    RDSTB    VSS  2f
CWRDSTB2   RDSTB2   VSS  2f
CWNA       NA       VSS  3.5f
CWXA       XA       VSS  2f
CWNB       NB       VSS  3.5f
CWXB       XB       VSS  2f
CWNC       NC       VSS  3.5f
CWXC       XC       VSS  2f
CWND       ND       VSS  3.5f
CWXD       XD       VSS  2f
CWNF       NF       VSS  3.5f
CWXF       XF       VSS  2f
.ends phase_gate
