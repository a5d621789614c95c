* ==================================================================================================
* strongarm_det.spice : double-tail comparator of the settling detector
* ==================================================================================================
.subckt strongarm_det INP INN CK CKB Q QB VDD VSS

* ---- first stage: PMOS input pair, integrating on DA/DB --------------------------------------------
* The inputs sit at the front end's common mode (VREFN, 0.3 V), where a PMOS pair works at 1.08 V with
* less threshold mismatch than an NMOS (2.2 against 3.9 mV.um). Offset at the window edges: sigma 4.0 mV
* (detector bench, 8 samples x 3 detectors at tt), 2.3 mV at the input alone. The kick on the replica's
* outputs is 48 mV common and 8.5 mV differential at tt. Kick neutralisers on DA/DB halved the
* differential part but raised the common part at ff -40 C from 72 to 94 mV, so they were left out.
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
* The pair stays off until DA/DB pass its threshold (~0.4 V), so the latch cannot regenerate before the
* first stage has integrated. A latch whose tail was on from the strobe's edge regenerated on its own
* imbalance, and its offset reached the input undivided (sigma over 100 mV, first cut).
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
