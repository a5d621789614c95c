* ==================================================================================================
* cgm_bias.spice : constant-Gm bias with its start-up leg
* ==================================================================================================
* The core is its own subcircuit, so that the start bench can take its operating point without the
* start-up leg.
.subckt cgm_core IREF VB3N VB3P VB3NR VB3PR VBN VBP VDD VSS
* ---- beta multiplier -----------------------------------------------------------------------------
* gm(MN1) = 1/Rref, so Icgm follows 1/(mu Cox Rref^2): 9.8 uA at tt, 6.0 uA at ss -40 C, 17 uA at ff 125 C
XMN1 VBN VBN VSS VSS sg13_lv_nmos w=2u l=1u ng=1
*    unit NMOS: W/L = 2 at 10 uA keeps VGS about 0.45 V (headroom at 1.08 V); L = 1u for square law and rout
XMN2 VBP VBN NS VSS sg13_lv_nmos w=8u l=1u ng=4
*    K = 4 units of MN1 (fingers of the same 2u), the ratio that gives gm(MN1) = 1/Rref
XR1 NS VSS VSS rppd w=2u l=80u
*    Rref = 40 squares, about 10.4 kOhm at 260 Ohm/sq: sets 10 uA at tt; 2u wide for matching and low rz
XMP1 VBN VBP VDD VDD sg13_lv_pmos w=8u l=1u ng=4
*    PMOS unit 8u/1u: VSG about 0.5 V at 10 uA, leaving MN2 and Rref 0.3 V or more at 1.08 V
XMP2 VBP VBP VDD VDD sg13_lv_pmos w=8u l=1u ng=4
*    PMOS diode, same unit as MP1
* ---- reference output ----------------------------------------------------------------------------
XMP3 IREF VBP VDD VDD sg13_lv_pmos w=8u l=1u ng=4
*    1:1 copy of MP2: IREF = 10 uA at tt into idac4's diode
* ---- stage-3 rest current I3 = Icgm/150 ----------------------------------------------------------
* Each of VB3N/VB3P is one diode of 150 stage-3 devices at Icgm, so a stage-3 gate reset there carries
* Icgm/150 and its gm tracks the constant-Gm value
XMP4 VB3N VBP VDD VDD sg13_lv_pmos w=8u l=1u ng=4
*    1:1 copy of MP2: Icgm into the NMOS leg; V_DS = VDD - VB3N > 0.6 V at every corner
XMN3R VB3N VB3N VSS VSS sg13_lv_nmos w=75u l=0.26u ng=150
*    150 copies of the stage-3 NMOS (0.5u/0.26u, one finger each: the same narrow-width VT) at Icgm:
*    ~0.07 uA a copy, in weak inversion; a stage-3 NMOS whose gate sits at VB3N carries that. 25 copies
*    (4x I3) rang through PH2 at ss -40 C even at code 15; 100 left the main's mid-size steps ringing at
*    the code where a full-scale step first settles (gain -0.83 % at tt code 4, -0.13 % at 150 copies
*    and code 6; 200 copies put the best code at 8; dev runs, design notes)
XMP3R VB3P VB3P VDD VDD sg13_lv_pmos w=150u l=0.26u ng=150
*    150 copies of the stage-3 PMOS (1u/0.26u)
XMN4 VB3P VBN VSS VSS sg13_lv_nmos w=2u l=1u ng=1
*    1:1 copy of MN1: drains Icgm from the PMOS leg; V_DS = VB3P > 0.6 V at every corner
* ---- VB3NR/VB3PR: the replica's legs, the main's density -----------------------------------------
* Copies of the main's legs, kept apart so that the replica's gate resets do not disturb the main's
* levels. Stage 3 at 5.9 times the main's density (17 copies) put the first flag at code 12 once the
* stage-3 gates were released on AZ; at the main's density the flags pass at code 4 or 5 (cal bench
* per-code tables, tt; design notes).
XMP5 VB3NR VBP VDD VDD sg13_lv_pmos w=8u l=1u ng=4
*    1:1 copy of MP2: Icgm into the replica's NMOS leg
XMN3RR VB3NR VB3NR VSS VSS sg13_lv_nmos w=75u l=0.26u ng=150
*    150 copies of the stage-3 NMOS, as XMN3R
XMN5 VB3PR VB3NR VSS VSS sg13_lv_nmos w=75u l=0.26u ng=150
*    a copy of XMN3RR: carries the leg's current out of the PMOS leg (V_DS = VB3PR > 0.6 V)
XMP3RR VB3PR VB3PR VDD VDD sg13_lv_pmos w=150u l=0.26u ng=150
*    150 copies of the stage-3 PMOS, as XMP3R
* ---- wiring --------------------------------------------------------------------------------------
* wiring (estimate: 1 fF + 0.5 fF a device terminal; VBN and VBP count the start-up leg's terminals)
CWIREF  IREF  VSS 1.5f
CWVBN   VBN   VSS 4f
CWVBP   VBP   VSS 5f
CWNS    NS    VSS 2f
CWVB3N  VB3N  VSS 2.5f
CWVB3P  VB3P  VSS 2.5f
CWVB3NR VB3NR VSS 3f
CWVB3PR VB3PR VSS 2.5f
.ends cgm_core

.subckt cgm_bias IREF VB3N VB3P VB3NR VB3PR VDD VSS
Xcore IREF VB3N VB3P VB3NR VB3PR VBN VBP VDD VSS cgm_core
* ---- start-up leg (every device named XSU*) ------------------------------------------------------
* While the loop is off, VBN = 0: XSU2 is off, the weak pull-up XSU1 lifts SX and XSU3 pulls VBP down,
* which turns on MP1 and lifts VBN. Once the loop conducts, XSU2 (gate on VBN) pulls SX to about 0 V and
* XSU3 turns off; what remains is XSU1's bleed (about 0.5 uA) through XSU2.
XSU1 SX VSS VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1
*    weak always-on pull-up: about 0.5 uA at tt, 1.1 uA at ff -40 C 1.32 V (the leg's bleed)
XSU2 SX VBN VSS VSS sg13_lv_nmos w=2u l=1u ng=1
*    turn-off sense on VBN, same unit as MN1: can sink about 10 uA, 10x the bleed, so SX stays near 0 V
XSU3 VBP SX VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1
*    injector: 13 to 54 uA with SX high (corners), enough to pull VBP down within the supply ramp; W/L = 1/4
*    keeps its leakage with SX near 0 V to tens of nA at 125 C
* wiring (estimate)
CWSX    SX    VSS 2.5f
.ends cgm_bias
