* ==================================================================================================
* cmfb.spice : switched-capacitor common-mode feedback of the ringamp
* ==================================================================================================

.subckt cmfb OUTP OUTN VCMFB VCM VBCM PH1 PH2 VDD VSS

* ---- sense capacitors and the lead network -------------------------------------------------------
XCSP OUTP VCMFB cap_cmim w=4.5u  l=4.5u
* CS, 30 fF: with CR, 40 fF a side
XCSN OUTN VCMFB cap_cmim w=4.5u  l=4.5u
XCL  NL1  VCMFB cap_cmim w=18.2u l=18.2u
* CL, 500 fF, in series with RL: a lead near the CM unity-gain frequency (zero ~16 MHz, pole ~100
* MHz) that the ringamp's shared bias lines otherwise cost ~10 deg. CL blocks DC, so RL carries none.
XRLA NL1 NL2 VSS rppd w=0.5u l=20u
* RL, 2 x 10 kOhm: 12 and 30 kOhm each gave ~1 deg less at ss_cold
XRLB NL2 VSS VSS rppd w=0.5u l=20u

* ---- refresh capacitors and phase inverters ------------------------------------------------------
XCRP RTP RBP cap_cmim w=2.6u l=2.6u
* CR, 10 fF: a quarter of CS, a quarter of the error refreshed a cycle
XCRN RTN RBN cap_cmim w=2.6u l=2.6u
XIPN PH1B PH1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* phase inverters: PH1B drives small switch gates, PH2B also the two 6 um PMOS (lags PH2 by ~0.18 ns
* at ss -40 C)
XIPP PH1B PH1 VDD VDD sg13_lv_pmos w=1u   l=0.13u
XIQN PH2B PH2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XIQP PH2B PH2 VDD VDD sg13_lv_pmos w=1u   l=0.13u

* ---- PH1: refresh levels, VCMFB to VBCM ----------------------------------------------------------
* minimum transmission gates on 10 fF
XS1AN RTP   PH1  VCM  VSS sg13_lv_nmos w=0.3u l=0.13u
XS1AP RTP   PH1B VCM  VDD sg13_lv_pmos w=0.6u l=0.13u
XS1BN RTN   PH1  VCM  VSS sg13_lv_nmos w=0.3u l=0.13u
XS1BP RTN   PH1B VCM  VDD sg13_lv_pmos w=0.6u l=0.13u
XS1CN RBP   PH1  VBCM VSS sg13_lv_nmos w=0.3u l=0.13u
XS1CP RBP   PH1B VBCM VDD sg13_lv_pmos w=0.6u l=0.13u
XS1DN RBN   PH1  VBCM VSS sg13_lv_nmos w=0.3u l=0.13u
XS1DP RBN   PH1B VBCM VDD sg13_lv_pmos w=0.6u l=0.13u
XS1EN VCMFB PH1  VBCM VSS sg13_lv_nmos w=2u   l=0.13u
* as the ringamp's auto-zero gates, ~18 kOhm at ss -40 C; at 1u/2u VCMFB crept 1 mV a cycle
XS1EP VCMFB PH1B VBCM VDD sg13_lv_pmos w=4u   l=0.13u

* ---- PH2: CR across the sense capacitors ---------------------------------------------------------
XS2AN RTP PH2  OUTP  VSS sg13_lv_nmos w=3u   l=0.13u ng=2
* 10 x the PH1 gates: CR's top plate follows the output within the slew at ss -40 C, where a 0.3 um
* gate passing 0.5-0.7 V is nearly off and CR's late charge pulled the settled residue ~1 mV toward
* zero in the ringamp's last nanoseconds (-0.40 % of gain)
XS2AP RTP PH2B OUTP  VDD sg13_lv_pmos w=6u   l=0.13u ng=3
XS2BN RTN PH2  OUTN  VSS sg13_lv_nmos w=3u   l=0.13u ng=2
XS2BP RTN PH2B OUTN  VDD sg13_lv_pmos w=6u   l=0.13u ng=3
XS2CN RBP PH2  VCMFB VSS sg13_lv_nmos w=0.3u l=0.13u
XS2CP RBP PH2B VCMFB VDD sg13_lv_pmos w=0.6u l=0.13u
XS2DN RBN PH2  VCMFB VSS sg13_lv_nmos w=0.3u l=0.13u
XS2DP RBN PH2B VCMFB VDD sg13_lv_pmos w=0.6u l=0.13u

* ---- PH1: output reset ---------------------------------------------------------------------------
* Boosted NMOS, because a transmission gate passing 0.6 V is nearly off at 1.08 V and -40 C.
XSOPN OUTP GSO VCM VSS sg13_lv_nmos w=8u l=0.13u ng=4
* <= 180 Ohm at every corner; ~50 ps on ~250 fF
XSONN OUTN GSO VCM VSS sg13_lv_nmos w=8u l=0.13u ng=4

* ---- output-reset booster: PH1 -> SOB -> SO (booster clock) -> SOX (its complement, later) -------
XSOAN SOB PH1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* light load on the phase line
XSOAP SOB PH1 VDD VDD sg13_lv_pmos w=1u   l=0.13u
XSOBN SO  SOB VSS VSS sg13_lv_nmos w=2u   l=0.13u
* booster clock, ~70 fC of gate charge
XSOBP SO  SOB VDD VDD sg13_lv_pmos w=4u   l=0.13u ng=2
XSOCN SOX SO  VSS VSS sg13_lv_nmos w=1u   l=0.13u
* the booster's late complement, so no current is drawn from VCM
XSOCP SOX SO  VDD VDD sg13_lv_pmos w=1u   l=0.13u
XBSO VCM GSO SO SOX VDD VSS bootsw
* GSO = VCM + ~0.9 VDD while PH1 is high

* ---- wiring --------------------------------------------------------------------------------------
* drawn core's extraction, each net's total coupling lumped to VSS
CWOUTP  OUTP  VSS 23.27f
CWOUTN  OUTN  VSS 25.26f
CWVCMFB VCMFB VSS 30.09f
CWVCM   VCM   VSS 35.30f
CWVBCM  VBCM  VSS 24.60f
CWPH1   PH1   VSS 9.05f
CWPH2   PH2   VSS 12.43f
CWPH1B  PH1B  VSS 14.15f
CWPH2B  PH2B  VSS 14.13f
CWRTP   RTP   VSS 18.75f
CWRTN   RTN   VSS 15.70f
CWRBP   RBP   VSS 12.61f
CWRBN   RBN   VSS 12.47f
CWNL1   NL1   VSS 2.73f
CWNL2   NL2   VSS 0.07f
CWSOB   SOB   VSS 11.94f
CWSO    SO    VSS 26.78f
CWSOX   SOX   VSS 13.15f
CWGSO   GSO   VSS 31.23f
.ends cmfb
