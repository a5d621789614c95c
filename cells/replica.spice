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
* Design quantities (review R19), each tracking the main:
*   bias fraction: idac4's replica outputs carry 4/25 of the main's I1/I2 (same devices, same code);
*   stage 3: its reset levels VB3NR/VB3PR from cgm_bias's own replica legs at the main's density;
*   load: the detector's front end alone (two 152 fF capacitors a side into the comparator nodes). With
*     the main's 200 fF added the flags at tt passed only at codes 1 and 2 (design notes).
* At tt the flags rise once, at code 7 (cal bench's per-code table; design notes).
.subckt replica T285P T285N VREFP VCM VREFN PH1 PH1E PH2 DSTB DSTB2 REP_EN
+ CODE3 CODE2 CODE1 CODE0 IB1R IB2R VBCM_R VB3NR VB3PR SETTLED VDD VSS
XPG  PH1 PH1E PH2 DSTB DSTB2 REP_EN RPH1 RPH1E RPH2 RDSTB RDSTB2 VDD VSS phase_gate
XMD  T285P T285N RSUMP RSUMN ROUTP ROUTN VREFP VREFN RPH1 RPH1E RPH2 VDD VSS mdac_rep
XRA  RSUMP RSUMN ROUTP ROUTN RPH2 RPH1 CODE3 CODE2 CODE1 CODE0 RVCMFB IB1R IB2R VB3NR VB3PR RO1P RO1N RXP RXN VDD VSS ringamp
XCM  ROUTP ROUTN RVCMFB VCM VBCM_R RPH1 RPH2 VDD VSS cmfb
XDET ROUTP ROUTN VREFP VREFN RPH1E RPH2 RDSTB RDSTB2 REP_EN SETTLED VDD VSS detector
.ends replica
