* ==================================================================================================
* ringamp.spice : three-stage ring amplifier, every stage auto-zeroed
* ==================================================================================================
* EN and CODE3..CODE0 are kept in the port list and unused inside
.subckt ringamp INP INN OUTP OUTN EN AZ CODE3 CODE2 CODE1 CODE0 VCMFB IB1 IB2 VB3N VB3P O1P O1N XP XN VDD VSS

* ---- bias mirrors --------------------------------------------------------------------------------
* Each side is its own three-stage loop, and the two share only VCMFB. Per side, I1/2 = I2 = 4 I1pin.
XMB1  IB1 IB1 VDD VDD sg13_lv_pmos w=6u l=0.5u ng=3
* 2 um fingers; a quarter of the stage-1 sources, as they were widened
XMT1P O1P IB1 VDD VDD sg13_lv_pmos w=24u l=0.5u ng=12
* stage-1 current source, INP side: 4 x the diode, L = 0.5 um for output resistance. 24 um (was 16):
* at ss_hot, 1.08 V, O1 reaches 0.93 V in the slew, and at 16 um the sources left saturation from
* code 5 up, so the error grew with the code (ss_hot minimum 1.86 mV, now 1.59 mV; dev runs)
XMT1N O1N IB1 VDD VDD sg13_lv_pmos w=24u l=0.5u ng=12
* stage-1 current source, INN side: its own instance (mismatched independently)
XMB2  IB2 IB2 VDD VDD sg13_lv_pmos w=3u l=0.5u ng=1
* half of XMB1 at half the current; one 3 um finger against the sources' 2 um ones
XMT2P XP IB2 VDD VDD sg13_lv_pmos w=24u l=0.5u ng=12
* stage-2 current source, INP side: 8 x the diode; as XMT1P (its drain loads X, P2)
XMT2N XN IB2 VDD VDD sg13_lv_pmos w=24u l=0.5u ng=12
* stage-2 current source, INN side

* ---- stage 1 -------------------------------------------------------------------------------------
* Stages 1 and 2 are AC-coupled and auto-zeroed gate to drain while AZ is high, so O1 and X rest at each
* stage's own trip point. AZ falls 0.25 ns before PH2 rises, so every stage holds its level before the
* summing nodes step. Released on EN instead, the stage-3 gates kept part of X's swing (-0.53 % of gain).
XCNP  INP GNP cap_cmim w=11.55u l=11.55u
* 200 fF coupling to the NMOS gate: ~4x the gate with its Miller part; at 100 fF the division cost loop gain
* (-0.23 % against -0.15 % of gain at tt, dev runs)
XCNN  INN GNN cap_cmim w=11.55u l=11.55u
XM1NP O1P GNP VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4
* stage-1 NMOS, INP side: minimum L for speed; 8 um keeps O1 (its V_GS) near 0.6 V at 160 uA, ss 125 C
XDLP  O1P O1P VSS VSS sg13_lv_nmos w=0.2u l=0.13u
* diode load, 0.2 um (was 0.3): the last millivolts are a crawl with stage 3 near I3, whose speed
* follows stage 1's gain; ss_hot code 5 then ends 1.1 mV short, not 2.2 (0.15 um no better, 0.6 um
* worse at ss_hot; dev runs)
XM1NN O1N GNN VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4
XDLN  O1N O1N VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XMCP  O1P VCMFB VSS VSS sg13_lv_nmos w=1u l=0.5u
* CM steering, INP side: ~1/8 of I1/2 at balance; idac4's XNCM is its diode copy (VBCM); unchanged
XMCN  O1N VCMFB VSS VSS sg13_lv_nmos w=1u l=0.5u
* CM steering, INN side: its own instance
XIZ1N AZB AZ VSS VSS sg13_lv_nmos w=1u l=0.13u
* AZ inverter: drives the auto-zero switches of stages 1 and 2 and the stage-3 gate resets (~25 fF)
XIZ1P AZB AZ VDD VDD sg13_lv_pmos w=2u l=0.13u
XSGNP GNP AZ O1P VSS sg13_lv_nmos w=2u l=0.13u ng=2
* stage-1 auto-zero (AZ high), gate to drain: a transmission gate at 0.5-0.65 V, where at ss, 1.08 V,
* -40 C both halves sit near threshold; this size gives ~18 kOhm there (tau ~2 ns on ~110 fF, settled in
* PH1); at 0.5u/0.5u the gate stayed 150 mV from its drain at the end of PH1 (design notes)
XSGQP GNP AZB O1P VDD sg13_lv_pmos w=4u l=0.13u ng=2
XSGNN GNN AZ O1N VSS sg13_lv_nmos w=2u l=0.13u ng=2
XSGQN GNN AZB O1N VDD sg13_lv_pmos w=4u l=0.13u ng=2

* ---- stage 2 -------------------------------------------------------------------------------------
XC2P  O1P G2P cap_cmim w=11.55u l=11.55u
* 200 fF coupling O1 -> stage-2 gate: ~4x the gate with its Miller part (as XCNP)
XC2N  O1N G2N cap_cmim w=11.55u l=11.55u
XM2NP XP G2P VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4
* stage-2 NMOS: auto-zeroed at I2, so its size sets only gm2, the load on O1 and X's rest (its V_GS:
* 0.56-0.65 V, leaving the current source > 0.4 V); 4 um rang more at ss -40 C (dev runs)
XM2NN XN G2N VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4
XS2NP G2P AZ XP VSS sg13_lv_nmos w=2u l=0.13u ng=2
* stage-2 auto-zero (AZ high), gate to drain, sized as stage 1's. It opens with stage 1's, before PH2
* rises: on EN it stored part of O1's step at each PH2 edge (12 mV of summing-node offset, dev run)
XS2QP G2P AZB XP VDD sg13_lv_pmos w=4u l=0.13u ng=2
XS2NN G2N AZ XN VSS sg13_lv_nmos w=2u l=0.13u ng=2
XS2QN G2N AZB XN VDD sg13_lv_pmos w=4u l=0.13u ng=2

* ---- stage 3 -------------------------------------------------------------------------------------
* The gates are AC-coupled from X and reset to VB3N/VB3P, where cgm_bias's 150-fold copies carry Icgm,
* so at rest stage 3 runs at Icgm/150 whatever the code
XC3PP XP GPP cap_cmim w=12.65u l=12.65u
* 240 fF X -> stage-3 gate: the gate's own wiring (20-30 fF) divided X's swing to 0.76 with 120 fF,
* and the PMOS then pulled the output up at 28 mV/ns at ss_hot (16.5 mV short at code 15, 1.8 mV with
* 240 fF, dev runs); large also because X's rail-to-rail slew makes the reset switch leak Q/C
XC3NP XP GNP3 cap_cmim w=12.65u l=12.65u
XC3PN XN GPN cap_cmim w=12.65u l=12.65u
XC3NN XN GNN3 cap_cmim w=12.65u l=12.65u
XM3PP OUTP GPP VDD VDD sg13_lv_pmos w=1u l=0.26u
* stage-3 PMOS: fully on it slews the ~350 fF output 0.6 V in ~1.5 ns at ss -40 C; half the first cut's
* width (twice as wide rang longer at ss -40 C); L = 0.26 um for its weak-inversion gain (~90)
XM3NP OUTP GNP3 VSS VSS sg13_lv_nmos w=0.5u l=0.26u
* stage-3 NMOS: half the PMOS width for mobility; one finger, as its 150 replicas in cgm_bias
XM3PN OUTN GPN VDD VDD sg13_lv_pmos w=1u l=0.26u
XM3NN OUTN GNN3 VSS VSS sg13_lv_nmos w=0.5u l=0.26u
XR3AP GPP AZ VB3PF VSS sg13_lv_nmos w=1u l=0.13u
* gate reset (AZ high): each stage-3 gate to its replica level through a transmission gate (0.28-0.98 V
* over the corners; 1u/2u: ~40 kOhm at 0.65 V, ss -40 C). With 240 fF on the gate the level still ends
* PH1 within 2.3 mV of VB3N/VB3P at ss_cold (dev run)
XR3BP GPP AZB VB3PF VDD sg13_lv_pmos w=2u l=0.13u
XR3CP GNP3 AZ VB3NF VSS sg13_lv_nmos w=1u l=0.13u
XR3DP GNP3 AZB VB3NF VDD sg13_lv_pmos w=2u l=0.13u
XR3AN GPN AZ VB3PF VSS sg13_lv_nmos w=1u l=0.13u
XR3BN GPN AZB VB3PF VDD sg13_lv_pmos w=2u l=0.13u
XR3CN GNN3 AZ VB3NF VSS sg13_lv_nmos w=1u l=0.13u
XR3DN GNN3 AZB VB3NF VDD sg13_lv_pmos w=2u l=0.13u

* ---- gate-level filter: local RC on VB3N/VB3P (review R6) ----------------------------------------
XRFN  VB3N VB3NF VSS rppd w=0.5u l=20u
* ~10 kOhm; with 2 pF a 20 ns filter: 4x the two gates on each line it reloads each reset (~250 fF),
* which settled have moved by a few mV, so the level moves by about 1 mV and is restored in ~2 cycles
XCFN  VB3NF VSS cap_cmim w=36u l=36u
* 2 pF
XRFP  VB3P VB3PF VSS rppd w=0.5u l=20u
XCFP  VB3PF VDD cap_cmim w=36u l=36u

* ---- wiring --------------------------------------------------------------------------------------
* wiring (drawn core's extraction): each net's total coupling, lumped to VSS
CWINP    INP    VSS 2.56f
CWINN    INN    VSS 2.56f
CWGNP    GNP    VSS 25.94f
CWGNN    GNN    VSS 27.78f
CWO1P    O1P    VSS 23.10f
CWO1N    O1N    VSS 24.93f
CWG2P    G2P    VSS 18.92f
CWG2N    G2N    VSS 18.48f
CWXP     XP     VSS 32.90f
CWXN     XN     VSS 32.84f
CWGPP    GPP    VSS 35.39f
CWGPN    GPN    VSS 34.08f
CWGNP3   GNP3   VSS 23.51f
CWGNN3   GNN3   VSS 23.02f
CWOUTP   OUTP   VSS 18.61f
CWOUTN   OUTN   VSS 18.78f
CWVCMFB  VCMFB  VSS 5.48f
CWIB1    IB1    VSS 20.20f
CWIB2    IB2    VSS 28.43f
CWAZ     AZ     VSS 31.52f
CWAZB    AZB    VSS 41.16f
CWVB3N   VB3N   VSS 0.28f
CWVB3P   VB3P   VSS 0.29f
CWVB3NF  VB3NF  VSS 61.34f
CWVB3PF  VB3PF  VSS 63.26f
CWEN     EN     VSS 0.09f
CWCODE3  CODE3  VSS 0.10f
CWCODE2  CODE2  VSS 0.10f
CWCODE1  CODE1  VSS 0.10f
CWCODE0  CODE0  VSS 0.10f
.ends ringamp
