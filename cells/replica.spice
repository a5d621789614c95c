* replica (parent, included by decks): the calibration's replica of the main amplifier and its detector.
*
* A second instance of ringamp, cmfb and mdac, biased from idac4's replica outputs (IB1R, IB2R, VBCM_R),
* sharing the code, with its own switch-gate bias VB3NR/VB3PR (each ringamp filters it locally, R6).
* Each cycle it samples the ladder's +-285 mV taps (0.57 V differential) with D = +1 held, so its residue
* steps from reset to 2 x 0.57 - 0.6 = 0.54 V, a full-scale-like step through the reference switches as
* the main's (review R3). Its phases are the main's, gated by REP_EN with no added delay (phase_gate,
* review R19). The detector judges the envelope of its response around half the amplify phase: two
* decisions (DSTB2, DSTB) a quarter of its ringing period apart, SETTLED when both are inside
* 0.48 V < V(ROUTP,ROUTN) < 0.60 V (review R28), held to the next pair, cleared while REP_EN is low.
* REP_EN low stops its phases and idac4 cuts its bias (review R14).
* Design quantities that make it slower than the main, each tracking the main (review R19):
*   bias fraction: idac4's replica outputs carry 1/2 of the main's I1/I2 (same devices, same code), so
*     its stage-1/2 poles sit where the main's sit at about half the code's current;
*   dead zone: VB3NR/VB3PR restore its stage-2 A - B at half the bank current (~45 mV less switch drive
*     than VB3N/VB3P at tt: cgm_bias's replica stacks at half the main stacks' current density);
*   load: CL below plus the detector's front end (~110 fF a side of cap_cmim in series paths).
* At tt with the landed ringamp the flag first passes at code 7, the main's best code (dev tables).
.subckt replica T285P T285N VREFP VCM VREFN PH1 PH1E PH2 DSTB DSTB2 REP_EN
+ CODE3 CODE2 CODE1 CODE0 IB1R IB2R VBCM_R VB3NR VB3PR SETTLED VDD VSS
XPG  PH1 PH1E PH2 DSTB DSTB2 REP_EN RPH1 RPH1E RPH2 RDSTB RDSTB2 VDD VSS phase_gate
XMD  T285P T285N RSUMP RSUMN ROUTP ROUTN VREFP VREFN RPH1 RPH1E RPH2 VDD VSS mdac_rep
XRA  RSUMP RSUMN ROUTP ROUTN RPH2 RPH1 CODE3 CODE2 CODE1 CODE0 RVCMFB IB1R IB2R VB3NR VB3PR VDD VSS ringamp
XCM  ROUTP ROUTN RVCMFB VCM VBCM_R RPH1 RPH2 VDD VSS cmfb
XCLP ROUTP VSS cap_cmim w=11.55u l=11.55u
* CL: 200 fF a side, the main's next-stage load (review R2); the detector adds ~150 fF a side of cap_cmim
XCLN ROUTN VSS cap_cmim w=11.55u l=11.55u
XDET ROUTP ROUTN VREFP VREFN RPH1E RPH2 RDSTB RDSTB2 REP_EN SETTLED VDD VSS detector
.ends replica
