* cmfb: switched-capacitor common-mode feedback of the ringamp
*
* Sense capacitors CS tie OUTP and OUTN to VCMFB, the gates of the ringamp's two CM steering devices
* (XMCP/XMCN, which draw current from the stage-1 outputs), in both phases. Refresh capacitors CR are
* charged to VCM - VBCM in PH1 (VBCM: idac4's diode copy of a steering device at its balance current
* I1pin/2, review R8) and put in parallel with CS in PH2, so that over a few cycles the sense capacitors
* hold VCM - VBCM: the outputs' common mode lands on VCM with the steering devices at balance. VCMFB is
* never forced, so the steering keeps the bias of the last amplify phase while the outputs are reset.
* In PH1 the outputs are also reset to VCM (architecture, timing table: the ringamp's reset).
* With every ringamp stage auto-zeroed, each side's own loop already returns its summing node to its
* reset level; this loop only trims the output common mode. From a cold start it takes about 12 cycles
* to converge (CR is a quarter of CS): a bench must run that many cycles before it measures.
*
.subckt cmfb OUTP OUTN VCMFB VCM VBCM PH1 PH2 VDD VSS
XCSP  OUTP VCMFB cap_cmim w=4.5u l=4.5u
* CS, 30 fF: with CR, 40 fF a side (plan budget); against CR and the two steering gates (~10 fF) the CM error
* reaches VCMFB at ~0.7
XCSN  OUTN VCMFB cap_cmim w=4.5u l=4.5u
* CS, matched to XCSP
XCRP  RTP RBP cap_cmim w=2.6u l=2.6u
* CR, 10 fF: a quarter of the sense capacitance, so the refresh corrects a quarter of the error a cycle
XCRN  RTN RBN cap_cmim w=2.6u l=2.6u
XIPN  PH1B PH1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* phase inverters: each drives a few small switch gates
XIPP  PH1B PH1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XIQN  PH2B PH2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XIQP  PH2B PH2 VDD VDD sg13_lv_pmos w=1u l=0.13u
* PH1: CR top plates to VCM, bottom plates to VBCM (transmission gates, minimum size: 10 fF loads)
XS1AN RTP PH1 VCM VSS sg13_lv_nmos w=0.3u l=0.13u
XS1AP RTP PH1B VCM VDD sg13_lv_pmos w=0.6u l=0.13u
XS1BN RTN PH1 VCM VSS sg13_lv_nmos w=0.3u l=0.13u
XS1BP RTN PH1B VCM VDD sg13_lv_pmos w=0.6u l=0.13u
XS1CN RBP PH1 VBCM VSS sg13_lv_nmos w=0.3u l=0.13u
XS1CP RBP PH1B VBCM VDD sg13_lv_pmos w=0.6u l=0.13u
XS1DN RBN PH1 VBCM VSS sg13_lv_nmos w=0.3u l=0.13u
XS1DP RBN PH1B VBCM VDD sg13_lv_pmos w=0.6u l=0.13u
* PH2: CR across OUTx - VCMFB
XS2AN RTP PH2 OUTP VSS sg13_lv_nmos w=0.3u l=0.13u
XS2AP RTP PH2B OUTP VDD sg13_lv_pmos w=0.6u l=0.13u
XS2BN RTN PH2 OUTN VSS sg13_lv_nmos w=0.3u l=0.13u
XS2BP RTN PH2B OUTN VDD sg13_lv_pmos w=0.6u l=0.13u
XS2CN RBP PH2 VCMFB VSS sg13_lv_nmos w=0.3u l=0.13u
XS2CP RBP PH2B VCMFB VDD sg13_lv_pmos w=0.6u l=0.13u
XS2DN RBN PH2 VCMFB VSS sg13_lv_nmos w=0.3u l=0.13u
XS2DP RBN PH2B VCMFB VDD sg13_lv_pmos w=0.6u l=0.13u
* PH1: outputs reset to VCM through NMOS switches whose gate is boosted to VCM + ~0.9 VDD (review R23:
* a transmission gate passing 0.6 V is nearly off at 1.08 V and -40 C); booster and its clock below
XSOPN OUTP GSO VCM VSS sg13_lv_nmos w=8u l=0.13u ng=4
* V_GS ~0.9 VDD: <= 180 Ohm at every corner (switches bench, row 300 Ohm); ~50 ps with ~250 fF of load
XSONN OUTN GSO VCM VSS sg13_lv_nmos w=8u l=0.13u ng=4
* N side: as XSOPN, same boosted gate
* ---- output-reset booster: PH1 -> SOB -> SO (booster clock) -> SOX (its complement, later) -----------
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
.ends cmfb
