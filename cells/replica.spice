* replica (parent, included by decks): the calibration's replica of the main amplifier and its detector.
* A second instance of ringamp, cmfb and mdac, biased from idac4's replica outputs (IB1R, IB2R, VBCM_R),
* sharing the code, with its own switch-gate bias VB3NR/VB3PR (each ringamp filters it locally, R6).
* Each cycle it samples the ladder's +-285 mV taps (0.57 V differential) with D = +1 held, so its residue steps from reset to 2 x 0.57 - 0.6 = 0.54 V, a
* full-scale-like step through the reference switches as the main's. At the DSTB rise the detector
* checks 0.48 V < V(ROUTP,ROUTN) < 0.60 V (target +- 60 mV); SETTLED = both, held to the next strobe.
* REP_EN low stops its phases (phase_gate) and idac4 cuts its bias (review R14).
* The replica differs from the main by design in two quantities (review R3): its switch-bank gates take
* VB3NR/VB3PR from cgm_bias, about 60 mV more drive than the main's (a narrower dead zone, so it rings
* harder than the main at the same code), and phase_gate delays its PH2's rise by ~1.5 ns, so the strobe
* at half the amplify phase reads it 3.5 ns into its step, on its first overshoot. That overshoot falls
* steadily with the code and crosses the +-60 mV window at the main's best code or one above it (cal
* bench's per-code table). Identical to the main, the flag passed two codes below the main's best code,
* on a ringing zero crossing (design notes). Load: the main's, 200 fF a side of cap_cmim (review R2).
.subckt replica T285P T285N T240P T240N VREFP VCM VREFN PH1 PH1E PH2 DSTB REP_EN
+ CODE3 CODE2 CODE1 CODE0 IB1R IB2R VBCM_R VB3NR VB3PR SETTLED VDD VSS
XPG  PH1 PH1E PH2 DSTB REP_EN RPH1 RPH1E RPH2 RDSTB VDD VSS phase_gate
XMD  T285P T285N RSUMP RSUMN ROUTP ROUTN VREFP VCM VREFN VDD VSS VDD RPH1 RPH1E RPH2 VDD VSS mdac
XRA  RSUMP RSUMN ROUTP ROUTN RPH2 RPH1 CODE3 CODE2 CODE1 CODE0 RVCMFB IB1R IB2R VB3NR VB3PR VDD VSS ringamp
XCM  ROUTP ROUTN RVCMFB VCM VBCM_R RPH1 RPH2 VDD VSS cmfb
XCLP ROUTP VSS cap_cmim w=11.55u l=11.55u
XCLN ROUTN VSS cap_cmim w=11.55u l=11.55u
XDET ROUTP ROUTN T240P T240N VREFP VREFN RDSTB SETTLED VDD VSS detector
.ends replica
