* ==================================================================================================
* ringamp.spice : three-stage ring amplifier, fully differential
* ==================================================================================================

.subckt ringamp INP INN OUTP OUTN EN AZ CODE3 CODE2 CODE1 CODE0 VCMFB IB1 IB2 VB3N VB3P O1P O1N XP XN VDD VSS
* EN and CODE3-CODE0 are not used inside: the amplifier runs whenever AZ is low.

* ---- bias mirrors --------------------------------------------------------------------------------
XMB1  IB1 IB1 VDD VDD sg13_lv_pmos w=6u  l=0.5u ng=3
* a quarter of the stage-1 sources, 2 um fingers
XMT1P O1P IB1 VDD VDD sg13_lv_pmos w=24u l=0.5u ng=12
* stage-1 source: 4 x the diode, L = 0.5 um for output resistance; 24 um keeps it saturated with O1
* at 0.93 V in the slew at ss_hot (16 um left saturation from code 5 up)
XMT1N O1N IB1 VDD VDD sg13_lv_pmos w=24u l=0.5u ng=12
* own instance, mismatched independently
XMB2  IB2 IB2 VDD VDD sg13_lv_pmos w=3u  l=0.5u ng=1
* half of XMB1 at half the current
XMT2P XP  IB2 VDD VDD sg13_lv_pmos w=24u l=0.5u ng=12
* stage-2 source: 8 x the diode, sized as XMT1P
XMT2N XN  IB2 VDD VDD sg13_lv_pmos w=24u l=0.5u ng=12

* ---- stage 1 -------------------------------------------------------------------------------------
XCNP INP GNP cap_cmim w=11.55u l=11.55u
* 200 fF coupling, ~4 x the gate with its Miller part (100 fF cost 0.08 % of gain)
XCNN INN GNN cap_cmim w=11.55u l=11.55u
XM1NP O1P GNP   VSS VSS sg13_lv_nmos w=8u   l=0.13u ng=4
* minimum L for speed; 8 um keeps O1 near 0.6 V at 160 uA, ss 125 C
XDLP  O1P O1P   VSS VSS sg13_lv_nmos w=0.2u l=0.13u
* diode load: 0.2 um for stage-1 gain, which sets the speed of the final crawl with stage 3 near I3
XM1NN O1N GNN   VSS VSS sg13_lv_nmos w=8u   l=0.13u ng=4
XDLN  O1N O1N   VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XMCP  O1P VCMFB VSS VSS sg13_lv_nmos w=1u   l=0.5u
* CM steering: ~1/8 of I1/2 at balance; idac4's XNCM is its diode copy (VBCM)
XMCN  O1N VCMFB VSS VSS sg13_lv_nmos w=1u   l=0.5u
XIZ1N AZB AZ    VSS VSS sg13_lv_nmos w=1u   l=0.13u
* AZ inverter, ~25 fF of switch gates
XIZ1P AZB AZ    VDD VDD sg13_lv_pmos w=2u   l=0.13u
XSGNP GNP AZ    O1P VSS sg13_lv_nmos w=2u   l=0.13u ng=2
* auto-zero gate to drain: ~18 kOhm at 0.5-0.65 V, ss 1.08 V -40 C, where both halves sit near
* threshold (tau ~2 ns on ~110 fF)
XSGQP GNP AZB   O1P VDD sg13_lv_pmos w=4u   l=0.13u ng=2
XSGNN GNN AZ    O1N VSS sg13_lv_nmos w=2u   l=0.13u ng=2
XSGQN GNN AZB   O1N VDD sg13_lv_pmos w=4u   l=0.13u ng=2

* ---- stage 2 -------------------------------------------------------------------------------------
XC2P O1P G2P cap_cmim w=11.55u l=11.55u
* 200 fF coupling, as XCNP
XC2N O1N G2N cap_cmim w=11.55u l=11.55u
XM2NP XP  G2P VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4
* sets gm2 and X's rest (0.56-0.65 V, > 0.4 V left to the source); 4 um rang at ss -40 C
XM2NN XN  G2N VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4
XS2NP G2P AZ  XP  VSS sg13_lv_nmos w=2u l=0.13u ng=2
* auto-zero, as stage 1's. It opens on AZ before PH2 rises, because on EN it stored part of O1's
* step (12 mV of summing-node offset).
XS2QP G2P AZB XP  VDD sg13_lv_pmos w=4u l=0.13u ng=2
XS2NN G2N AZ  XN  VSS sg13_lv_nmos w=2u l=0.13u ng=2
XS2QN G2N AZB XN  VDD sg13_lv_pmos w=4u l=0.13u ng=2

* ---- stage 3 -------------------------------------------------------------------------------------
XC3PP XP GPP  cap_cmim w=12.65u l=12.65u
* 240 fF against the gate's 20-30 fF of wiring, which divided X's swing to 0.76 at 120 fF
XC3NP XP GNP3 cap_cmim w=12.65u l=12.65u
XC3PN XN GPN  cap_cmim w=12.65u l=12.65u
XC3NN XN GNN3 cap_cmim w=12.65u l=12.65u
XM3PP OUTP GPP  VDD   VDD sg13_lv_pmos w=1u   l=0.26u
* slews the ~350 fF output 0.6 V in ~1.5 ns at ss -40 C; wider rang longer; L = 0.26 um for gain
XM3NP OUTP GNP3 VSS   VSS sg13_lv_nmos w=0.5u l=0.26u
* half the PMOS width for mobility; one finger, as its 150 copies in cgm_bias
XM3PN OUTN GPN  VDD   VDD sg13_lv_pmos w=1u   l=0.26u
XM3NN OUTN GNN3 VSS   VSS sg13_lv_nmos w=0.5u l=0.26u
XR3AP GPP  AZ   VB3PF VSS sg13_lv_nmos w=1u   l=0.13u
* gate reset to VB3N/VB3P: ~40 kOhm at 0.65 V, ss -40 C, within 2.3 mV by the end of PH1
XR3BP GPP  AZB  VB3PF VDD sg13_lv_pmos w=2u   l=0.13u
XR3CP GNP3 AZ   VB3NF VSS sg13_lv_nmos w=1u   l=0.13u
XR3DP GNP3 AZB  VB3NF VDD sg13_lv_pmos w=2u   l=0.13u
XR3AN GPN  AZ   VB3PF VSS sg13_lv_nmos w=1u   l=0.13u
XR3BN GPN  AZB  VB3PF VDD sg13_lv_pmos w=2u   l=0.13u
XR3CN GNN3 AZ   VB3NF VSS sg13_lv_nmos w=1u   l=0.13u
XR3DN GNN3 AZB  VB3NF VDD sg13_lv_pmos w=2u   l=0.13u

* ---- stage-3 gate levels, filtered ----------------------------------------------------------------
XRFN VB3N VB3NF VSS rppd w=0.5u l=20u
* ~10 kOhm with 2 pF: 20 ns, so each reset's 250 fF of gate charge moves the level ~1 mV
XCFN VB3NF VSS cap_cmim w=36u l=36u
* 2 pF
XRFP VB3P VB3PF VSS rppd w=0.5u l=20u
XCFP VB3PF VDD cap_cmim w=36u l=36u

* ---- wiring --------------------------------------------------------------------------------------
* drawn core's extraction, each net's total coupling lumped to VSS
CWINP   INP   VSS 2.56f
CWINN   INN   VSS 2.56f
CWGNP   GNP   VSS 25.94f
CWGNN   GNN   VSS 27.78f
CWO1P   O1P   VSS 23.10f
CWO1N   O1N   VSS 24.93f
CWG2P   G2P   VSS 18.92f
CWG2N   G2N   VSS 18.48f
CWXP    XP    VSS 32.90f
CWXN    XN    VSS 32.84f
CWGPP   GPP   VSS 35.39f
CWGPN   GPN   VSS 34.08f
CWGNP3  GNP3  VSS 23.51f
CWGNN3  GNN3  VSS 23.02f
CWOUTP  OUTP  VSS 18.61f
CWOUTN  OUTN  VSS 18.78f
CWVCMFB VCMFB VSS 5.48f
CWIB1   IB1   VSS 20.20f
CWIB2   IB2   VSS 28.43f
CWAZ    AZ    VSS 31.52f
CWAZB   AZB   VSS 41.16f
CWVB3N  VB3N  VSS 0.28f
CWVB3P  VB3P  VSS 0.29f
CWVB3NF VB3NF VSS 61.34f
CWVB3PF VB3PF VSS 63.26f
CWEN    EN    VSS 0.09f
CWCODE3 CODE3 VSS 0.10f
CWCODE2 CODE2 VSS 0.10f
CWCODE1 CODE1 VSS 0.10f
CWCODE0 CODE0 VSS 0.10f
.ends ringamp
