* ==================================================================================================
* cmfb.spice : switched-capacitor common-mode feedback of the ringamp
* ==================================================================================================
.subckt cmfb OUTP OUTN VCMFB VCM VBCM PH1 PH2 VDD VSS

* ---- sense capacitors and the lead network -------------------------------------------------------
* CS ties each output to VCMFB, the ringamp's CM steering gates: it stores VCM - VBCM in PH1, and in PH2
* VCMFB floats and follows the outputs' CM. Each ringamp side returns its own summing node to its reset
* level, so this loop only damps and trims the outputs' CM. CL in series with RL loads VCMFB below ~16 MHz
* and not above ~100 MHz, a lead near the CM unity-gain frequency (40-80 MHz) that the ringamp's shared
* bias lines otherwise cost ~10 deg. CL blocks DC, so RL carries no current.
XCSP  OUTP VCMFB cap_cmim w=4.5u l=4.5u
* CS, 30 fF: with CR, 40 fF a side (plan budget); against the steering gates and the switches the CM error
* reaches VCMFB at ~0.8 above the lead's pole (loop bench, first cut), ~0.13 below its zero (CL added)
XCSN  OUTN VCMFB cap_cmim w=4.5u l=4.5u
* CS, matched to XCSP
XCL   NL1 VCMFB cap_cmim w=18.2u l=18.2u
* CL, 500 fF (bottom plate on VCMFB): ~5x the rest of VCMFB, so below the zero 1/(2 pi RL CL) ~ 16 MHz
* this path's gain falls ~6x; 300 fF gave 1.1 deg less at ss_cold; a plain 60 fF to VSS 49.9 deg
XRLA  NL1 NL2 VSS rppd w=0.5u l=20u
* RL, two halves of ~10 kOhm (the ringamp's filter resistor): 20 kOhm puts the zero at ~16 MHz and the pole
* (RL with the rest of VCMFB) near 100 MHz; 12 kOhm and 30 kOhm each gave ~1 deg less at ss_cold
XRLB  NL2 VSS VSS rppd w=0.5u l=20u
* RL, second half

* ---- refresh capacitors and phase inverters ------------------------------------------------------
XCRP  RTP RBP cap_cmim w=2.6u l=2.6u
* CR, 10 fF: a quarter of CS (first cut's refresh, a quarter of the error a cycle)
XCRN  RTN RBN cap_cmim w=2.6u l=2.6u
XIPN  PH1B PH1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* phase inverters: each drives a few small switch gates
XIPP  PH1B PH1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XIQN  PH2B PH2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XIQP  PH2B PH2 VDD VDD sg13_lv_pmos w=1u l=0.13u

* ---- PH1: refresh levels, VCMFB to VBCM ----------------------------------------------------------
* PH1: CR top plates to VCM, bottom plates to VBCM (transmission gates, minimum size: 10 fF loads)
XS1AN RTP PH1 VCM VSS sg13_lv_nmos w=0.3u l=0.13u
XS1AP RTP PH1B VCM VDD sg13_lv_pmos w=0.6u l=0.13u
XS1BN RTN PH1 VCM VSS sg13_lv_nmos w=0.3u l=0.13u
XS1BP RTN PH1B VCM VDD sg13_lv_pmos w=0.6u l=0.13u
XS1CN RBP PH1 VBCM VSS sg13_lv_nmos w=0.3u l=0.13u
XS1CP RBP PH1B VBCM VDD sg13_lv_pmos w=0.6u l=0.13u
XS1DN RBN PH1 VBCM VSS sg13_lv_nmos w=0.3u l=0.13u
XS1DP RBN PH1B VBCM VDD sg13_lv_pmos w=0.6u l=0.13u
XS1EN VCMFB PH1 VBCM VSS sg13_lv_nmos w=2u l=0.13u
* PH1: VCMFB to VBCM; as the ringamp's auto-zero gates (~18 kOhm at 0.5-0.65 V, ss -40 C): VCMFB within
* 2 mV of VBCM by the third PH1 with CL charging through RL; at 1u/2u CL lagged (VCMFB crept 1 mV a cycle)
XS1EP VCMFB PH1B VBCM VDD sg13_lv_pmos w=4u l=0.13u

* ---- PH2: CR across the sense capacitors ---------------------------------------------------------
XS2AN RTP PH2 OUTP VSS sg13_lv_nmos w=0.3u l=0.13u
XS2AP RTP PH2B OUTP VDD sg13_lv_pmos w=0.6u l=0.13u
XS2BN RTN PH2 OUTN VSS sg13_lv_nmos w=0.3u l=0.13u
XS2BP RTN PH2B OUTN VDD sg13_lv_pmos w=0.6u l=0.13u
XS2CN RBP PH2 VCMFB VSS sg13_lv_nmos w=0.3u l=0.13u
XS2CP RBP PH2B VCMFB VDD sg13_lv_pmos w=0.6u l=0.13u
XS2DN RBN PH2 VCMFB VSS sg13_lv_nmos w=0.3u l=0.13u
XS2DP RBN PH2B VCMFB VDD sg13_lv_pmos w=0.6u l=0.13u

* ---- PH1: output reset ---------------------------------------------------------------------------
* PH1: outputs reset to VCM through NMOS switches whose gate is boosted to VCM + ~0.9 VDD (review R23:
* a transmission gate passing 0.6 V is nearly off at 1.08 V and -40 C); booster and its clock below
XSOPN OUTP GSO VCM VSS sg13_lv_nmos w=8u l=0.13u ng=4
* V_GS ~0.9 VDD: <= 180 Ohm at every corner (switches bench, row 300 Ohm); ~50 ps with ~250 fF of load
XSONN OUTN GSO VCM VSS sg13_lv_nmos w=8u l=0.13u ng=4
* N side: as XSOPN, same boosted gate

* ---- output-reset booster: PH1 -> SOB -> SO (booster clock) -> SOX (its complement, later) -------
XSOAN SOB PH1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* first inverter: small, loads the phase line lightly
XSOAP SOB PH1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XSOBN SO SOB VSS VSS sg13_lv_nmos w=2u l=0.13u
* SO: clocks the booster and takes its gate charge (~70 fC) as it turns off
XSOBP SO SOB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XSOCN SOX SO VSS VSS sg13_lv_nmos w=1u l=0.13u
* SOX: the booster's CKB, rising after SO falls (the late complement: no current from VCM, bootsw)
XSOCP SOX SO VDD VDD sg13_lv_pmos w=1u l=0.13u
XBSO  VCM GSO SO SOX VDD VSS bootsw
* booster: GSO = VCM + ~0.9 VDD while PH1 is high, VSS otherwise; the two reset switches share VCM

* ---- wiring --------------------------------------------------------------------------------------
* wiring (drawn core's extraction): each net's total coupling, lumped to VSS
CWOUTP   OUTP   VSS 17.48f
CWOUTN   OUTN   VSS 20.32f
CWVCMFB  VCMFB  VSS 29.32f
CWVCM    VCM    VSS 34.72f
CWVBCM   VBCM   VSS 23.81f
CWPH1    PH1    VSS 8.93f
CWPH2    PH2    VSS 11.79f
CWPH1B   PH1B   VSS 13.95f
CWPH2B   PH2B   VSS 13.01f
CWRTP    RTP    VSS 13.01f
CWRTN    RTN    VSS 10.92f
CWRBP    RBP    VSS 12.86f
CWRBN    RBN    VSS 12.82f
CWNL1    NL1    VSS 2.80f
CWNL2    NL2    VSS 0.07f
CWSOB    SOB    VSS 11.94f
CWSO     SO     VSS 26.04f
CWSOX    SOX    VSS 12.84f
CWGSO    GSO    VSS 29.70f
.ends cmfb
