* strongarm_det: the settling detector's clocked comparator (double-tail, PMOS input), with an SR latch
*
* Reads the detector front end's two nodes, reset at VREFN (0.3 V, a fixed common mode), so PMOS inputs
* (2.2 mV.um of threshold mismatch in this kit against the NMOS's 3.9) sit well inside their range at
* 1.08 V. Decision: Q = 1 when V(INP) > V(INN), QB = NOT Q.
* Two stages (double tail): in evaluation (CK high, CKB low) the input pair charges DA/DB from VSS at
* rates set by the inputs; DA/DB drive the gates of the second stage's NMOS pair XM5/XM6, the bottom of
* a latch whose nodes (OA/OB, SA/SB) were precharged to VDD. That pair stays off until DA/DB pass its
* threshold (~0.4 V), so the latch cannot act before the first stage has integrated: first-stage gain
* ~(gm/I)(0.5 V) ~ 3-4, then XM5/XM6 integrate their current difference on SA/SB before the latch
* regenerates. The first cut released a PMOS-held latch whose NMOS tail was on from the strobe's edge:
* the latch regenerated on its own imbalance while DA/DB were still low, and its offset reached the
* input undivided (sigma > 100 mV in a dev run, design notes).
* CK/CKB come from det_logic (one clock for both comparators, so their decisions are simultaneous).
* Offset (review R7, <= 4 mV at the window edge through the front end's gain of ~0.67): measured alone
* (build/dev cmp_bs: 16 instances x 2 mismatch samples at tt, binary search of the trip point), sigma
* 2.3 mV at the input: input pair 1.7 mV (threshold 1.4 mV; its 2 nm of length mismatch counts at the
* pair's gm/I of ~5), XM5/XM6 1.3 mV, latch 1.1 mV, the rest 0.2 mV (one group's mismatch at a time).
* At the window edges (detector bench, 8 samples x 3 detectors at tt, with the front end's capacitors
* and the bench's 2 mV steps): sigma 4.0 mV.
* Kick (detector bench, tt): 48 mV on the replica's outputs (62 at first), 8.5 mV differential. Cross-
* coupled dummies on DA/DB (kick neutralisers) halved the differential part but raised the common part
* at ff -40 C from 72 to 94 mV and moved the edges by under 2 mV, so they were left out.

.subckt strongarm_det INP INN CK CKB Q QB VDD VSS

* ---- first stage: PMOS input pair, integrating on DA/DB --------------------------------------------
XMT  TAIL CKB VDD  VDD sg13_lv_pmos w=2u l=0.13u
* tail switch: ~200 uA into the pair at tt, DA/DB (~25 fF) reach XM5's threshold ~0.2 ns after the
* strobe (0.35 ns at ss -40 C); a 1u tail gave 15 % less offset for 40 % more decision time
XMK  TAIL CK VDD  VDD sg13_lv_pmos w=0.15u l=1u
* tail keeper, on in reset only: ~5 uA (8 at ff -40 C) through the pair into XM3/XM4 holds TAIL at
* ~0.75 V instead of letting it fall to ~0.4 V, so the strobe's step on TAIL (coupled to the inputs by
* the pair's Cgs: the kick) is halved and the first stage starts ~60 ps sooner
XM1  DA INP  TAIL VDD sg13_lv_pmos w=12u l=0.4u ng=6
* input device, A side: W*L = 4.8 um^2 gives 1.0 mV of threshold sigma; L = 0.4u keeps the 2 nm length
* mismatch at 0.5 %; ~35 fF of gate against the front end's 150 fF caps (16u x 0.5u: 10 % less offset,
* 25 % slower)
XM2  DB INN  TAIL VDD sg13_lv_pmos w=12u l=0.4u ng=6
* input device, B side, matched to XM1 (its own instance: independent mismatch)
XM3  DA CKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* DA/DB reset to VSS while CKB is high (no memory of the last decision); 0.5u: half the negative step
* that CKB's fall couples onto DA/DB
XM4  DB CKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* ---- second stage: NMOS pair on DA/DB, latch precharged high ----------------------------------------
XM5  SA DA VSS VSS sg13_lv_nmos w=3u l=0.5u
* second-stage input, A side: off until DA passes ~0.4 V; 1.5 um^2 (3.2 mV each) divided by the first
* stage's gain; L = 0.5u for the length mismatch. DA rises faster when INP is lower (more current in
* XM1), so SA and OA fall first and OB wins when INP < INN
XM6  SB DB VSS VSS sg13_lv_nmos w=3u l=0.5u
XM9  OA OB SA VSS sg13_lv_nmos w=2u l=0.3u
* latch NMOS: 2u x 0.3u (0.6 um^2) against 1u x 0.2u at first: its offset (divided by both stages'
* gain) 2.0 -> 1.5 mV at the input, at no cost in decision time
XM10 OB OA SB VSS sg13_lv_nmos w=2u l=0.3u
XM7  OA OB VDD VDD sg13_lv_pmos w=2u l=0.3u
* latch PMOS: as the NMOS, 2u x 0.3u
XM8  OB OA VDD VDD sg13_lv_pmos w=2u l=0.3u
XP1  OA CK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
* precharge of OA/OB and SA/SB to VDD while CK is low: ~20 fF each, settled in ~50 ps of the 0.4 ns
* between the two strobes; the latch draws no static current
XP2  OB CK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XP3  SA CK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XP4  SB CK VDD VDD sg13_lv_pmos w=0.5u l=0.13u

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

* ---- wiring, estimated: 1 fF + 0.5 fF a device terminal on the node ------------------------------
CWINP    INP    VSS  1.5f
CWINN    INN    VSS  1.5f
CWCK     CK     VSS  3.5f
CWCKB    CKB    VSS  2.5f
CWQ      Q      VSS  3.5f
CWQB     QB     VSS  3.5f
CWTAIL   TAIL   VSS  3f
CWDA     DA     VSS  2.5f
CWDB     DB     VSS  2.5f
CWSA     SA     VSS  2.5f
CWSB     SB     VSS  2.5f
CWOA     OA     VSS  4.5f
CWOB     OB     VSS  4.5f
CWS      S      VSS  3f
CWR      R      VSS  3f
CWPQ     PQ     VSS  2f
CWPQB    PQB    VSS  2f
.ends strongarm_det
