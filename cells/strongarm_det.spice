* strongarm_det: the settling detector's clocked comparator (double-tail, PMOS input), with an SR latch
*
* Reads the detector front end's two nodes, reset at VREFN (0.3 V, a fixed common mode), so PMOS inputs
* (2.2 mV.um of threshold mismatch in this kit against the NMOS's 3.9) sit well inside their range at
* 1.08 V. Decision: Q = 1 when V(INP) > V(INN), QB = NOT Q.
* Two tails (Schinkel's double-tail form, mirrored for PMOS inputs): in evaluation (CK high, CKB low)
* the input pair charges DA/DB from VSS at rates set by the inputs; DA/DB release the latch's outputs
* OA/OB, precharged high by PMOS devices, and the latch (its own NMOS tail) pulls the side released
* first low. The input stage integrates to ~0.7 V before the latch acts, a gain of ~(gm/I) x 0.35 ~ 5-8
* at the input pair's moderate inversion, so the latch's offset is divided by that. A single StrongARM
* charged its input-pair drains to the rail within 0.2 ns and gave the latch too little gain to
* resolve in the 0.55 ns strobe (dev run, design notes).
* CK/CKB come from det_logic (one clock for both comparators, so their decisions are simultaneous).
* Offset budget (review R7, <= 4 mV at the window edge through the front end's gain of ~0.67): input
* pair sigma_Vt = 2.2/sqrt(4.8) = 1.0 mV each, 1.42 mV the pair; the latch and release devices (minimum
* L, 4-8 mV each) divided by the first stage's gain. OPEN: the first mismatch samples (detector bench,
* tt) moved the edges by more than 10 mV, so that division is far smaller than assumed; longer latch and
* release devices and a lower-overdrive input pair are the next step (report).

.subckt strongarm_det INP INN CK CKB Q QB VDD VSS

* ---- first stage: PMOS input pair, integrating on DA/DB --------------------------------------------
XMT  TAIL CKB VDD  VDD sg13_lv_pmos w=4u l=0.13u ng=2
* tail switch: ~100 uA into the pair at tt; DA/DB (~20 fF) reach the latch's trip in ~0.2 ns
XM1  DA INP  TAIL VDD sg13_lv_pmos w=12u l=0.4u ng=6
* input device, A side: W*L = 4.8 um^2 for the offset budget; W/L = 30 keeps it near weak inversion at
* ~50 uA (high gm/I, the integrator's gain); ~35 fF of gate against the front end's 150 fF caps
XM2  DB INN  TAIL VDD sg13_lv_pmos w=12u l=0.4u ng=6
* input device, B side, matched to XM1 (its own instance: independent mismatch)
XM3  DA CKB VSS VSS sg13_lv_nmos w=1u l=0.13u
* DA/DB reset to VSS while CKB is high (no memory of the last decision)
XM4  DB CKB VSS VSS sg13_lv_nmos w=1u l=0.13u

* ---- second stage: latch released by DA/DB -----------------------------------------------------------
XM5  OA DA VDD VDD sg13_lv_pmos w=1u l=0.13u
* hold OA high while DA is low (precharge); as DA rises it releases OA. DA rises faster when INP is
* lower (more current in XM1), so OA falls and OB wins when INP < INN
XM6  OB DB VDD VDD sg13_lv_pmos w=1u l=0.13u
XM7  OA OB VDD VDD sg13_lv_pmos w=2u l=0.13u
* cross-coupled inverters, 2u each: the latch's own gate load dominates OA/OB, so its regeneration
* (tau ~ 40 ps at tt, ~0.1 ns at ss -40 C, where it starts near both thresholds) is set by the devices
XM8  OB OA VDD VDD sg13_lv_pmos w=2u l=0.13u
XM9  OA OB LT VSS sg13_lv_nmos w=2u l=0.13u
XM10 OB OA LT VSS sg13_lv_nmos w=2u l=0.13u
XM11 LT CK VSS VSS sg13_lv_nmos w=4u l=0.13u
* latch tail: on in evaluation only, so the precharged latch draws no static current

* ---- output: inverters on both sides (equal load every cycle), then a NOR SR latch -----------------
XM12 S  OB VSS VSS sg13_lv_nmos w=1u l=0.13u
* S = NOT OB: high when OB falls (INP > INN: set). Low-threshold inverter (strong NMOS, weak long PMOS,
* trip ~0.3 V): both latch outputs fall together by up to ~half the supply before the latch separates
* them, and a mid-supply trip let S and R rise together and the SR latch take the wrong side (high edge
* 20 mV off in a dev run)
XM13 S  OB VDD VDD sg13_lv_pmos w=0.5u l=0.5u
XM14 R  OA VSS VSS sg13_lv_nmos w=1u l=0.13u
* R = NOT OA: high when OA falls (reset); as XM12/XM13
XM15 R  OA VDD VDD sg13_lv_pmos w=0.5u l=0.5u
* NOR SR latch (S = R = 0 in precharge: hold): Q = NOR(R, QB), QB = NOR(S, Q); series PMOS 2u
XM16 Q   R   VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XM17 Q   QB  VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XM18 PQ  R   VDD VDD sg13_lv_pmos w=2u l=0.13u
XM19 Q   QB  PQ  VDD sg13_lv_pmos w=2u l=0.13u
XM20 QB  S   VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XM21 QB  Q   VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XM22 PQB S   VDD VDD sg13_lv_pmos w=2u l=0.13u
XM23 QB  Q   PQB VDD sg13_lv_pmos w=2u l=0.13u
.ends strongarm_det
