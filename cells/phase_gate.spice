* phase_gate: the replica's phases, gated by REP_EN (architecture, replica row: REP_EN low stops them).
* Each output = phase AND REP_EN (NAND2 + inverter). With REP_EN low every replica phase rests low:
* ringamp disabled, switches open, detector precharged, so the replica draws no dynamic supply current.
* The inverters drive the replica's own phase buffers (a few fF), so logic sizes serve.
.subckt phase_gate PH1 PH1E PH2 DSTB REP_EN RPH1 RPH1E RPH2 RDSTB VDD VSS
XA1 NA REP_EN VDD VDD sg13_lv_pmos w=1u l=0.13u
* NAND2(PH1, REP_EN): equal pull-up and series pull-down strength to an 0.5/1 um inverter
XA2 NA PH1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XA3 NA PH1 XA VSS sg13_lv_nmos w=1u l=0.13u
XA4 XA REP_EN VSS VSS sg13_lv_nmos w=1u l=0.13u
XA5 RPH1 NA VSS VSS sg13_lv_nmos w=1u l=0.13u
* output inverter: also drives the replica ringamp's AZ switches
XA6 RPH1 NA VDD VDD sg13_lv_pmos w=2u l=0.13u
XB1 NB REP_EN VDD VDD sg13_lv_pmos w=1u l=0.13u
* NAND2(PH1E, REP_EN)
XB2 NB PH1E VDD VDD sg13_lv_pmos w=1u l=0.13u
XB3 NB PH1E XB VSS sg13_lv_nmos w=1u l=0.13u
XB4 XB REP_EN VSS VSS sg13_lv_nmos w=1u l=0.13u
XB5 RPH1E NB VSS VSS sg13_lv_nmos w=1u l=0.13u
XB6 RPH1E NB VDD VDD sg13_lv_pmos w=2u l=0.13u
XC1 NC REP_EN VDD VDD sg13_lv_pmos w=1u l=0.13u
* NAND2(PH2, REP_EN)
XC2 NC PH2 VDD VDD sg13_lv_pmos w=1u l=0.13u
XC3 NC PH2 XC VSS sg13_lv_nmos w=1u l=0.13u
XC4 XC REP_EN VSS VSS sg13_lv_nmos w=1u l=0.13u
XC5 P2G NC VSS VSS sg13_lv_nmos w=1u l=0.13u
* PH2 and REP_EN
XC6 P2G NC VDD VDD sg13_lv_pmos w=2u l=0.13u
* rising edge of the replica's PH2 delayed ~1.5 ns (review R3, the strobe as a design quantity): the
* detector's strobe at half the amplify phase then reads the replica 3.5 ns into its step, on its first
* overshoot, whose height falls steadily with the code; the fall is not delayed (no overlap with PH1)
XRD P2G P2R VSS rppd w=0.5u l=38u
*    ~20 kOhm
XCD P2R VSS cap_cmim w=8.2u l=8.2u
*    100 fF: tau = 2 ns; the NAND below trips at ~0.7 tau
XE1 RPB P2G VDD VDD sg13_lv_pmos w=1u l=0.13u
* NAND2(P2G, P2R): low only when PH2 & REP_EN has been high for the delay
XE2 RPB P2R VDD VDD sg13_lv_pmos w=1u l=0.13u
XE3 RPB P2G XE VSS sg13_lv_nmos w=1u l=0.13u
XE4 XE P2R VSS VSS sg13_lv_nmos w=1u l=0.13u
XE5 RPH2 RPB VSS VSS sg13_lv_nmos w=1u l=0.13u
* output inverter: drives the replica ringamp's EN buffer and mdac's PH2 buffer
XE6 RPH2 RPB VDD VDD sg13_lv_pmos w=2u l=0.13u
XD1 ND REP_EN VDD VDD sg13_lv_pmos w=1u l=0.13u
* NAND2(DSTB, REP_EN)
XD2 ND DSTB VDD VDD sg13_lv_pmos w=1u l=0.13u
XD3 ND DSTB XD VSS sg13_lv_nmos w=1u l=0.13u
XD4 XD REP_EN VSS VSS sg13_lv_nmos w=1u l=0.13u
XD5 RDSTB ND VSS VSS sg13_lv_nmos w=2u l=0.13u
* output inverter: drives the two detector comparators' clock (tail and precharge gates, ~30 fF)
XD6 RDSTB ND VDD VDD sg13_lv_pmos w=4u l=0.13u
.ends phase_gate
