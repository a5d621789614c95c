* ==================================================================================================
* cgm_bias.spice : constant-Gm bias with its start-up leg
* ==================================================================================================

.subckt cgm_core IREF VB3N VB3P VB3NR VB3PR VBN VBP VDD VSS
* The core is its own subcircuit so that the start bench can take its operating point
* without the start-up leg.

* ---- beta multiplier -----------------------------------------------------------------------------
XMN1 VBN VBN VSS VSS sg13_lv_nmos w=2u l=1u ng=1
* W/L = 2 at 10 uA: V_GS ~0.45 V for headroom at 1.08 V; L = 1u for square law and rout
XMN2 VBP VBN NS  VSS sg13_lv_nmos w=8u l=1u ng=4
* K = 4 units of MN1, so gm(MN1) = 1/Rref
XR1 NS VSS VSS rppd w=2u l=80u
* Rref, 40 squares, ~10.4 kOhm: 10 uA at tt; 2u wide for matching
XMP1 VBN VBP VDD VDD sg13_lv_pmos w=8u l=1u ng=4
* V_SG ~0.5 V at 10 uA, leaving MN2 and Rref >= 0.3 V at 1.08 V
XMP2 VBP VBP VDD VDD sg13_lv_pmos w=8u l=1u ng=4

* ---- reference output ----------------------------------------------------------------------------
XMP3 IREF VBP VDD VDD sg13_lv_pmos w=8u l=1u ng=4
* 1:1 copy of MP2, 10 uA at tt into idac4's diode

* ---- stage-3 rest current, I3 = Icgm/150 ---------------------------------------------------------
XMP4  VB3N VBP  VDD VDD sg13_lv_pmos w=8u   l=1u    ng=4
* Icgm into the NMOS leg
XMN3R VB3N VB3N VSS VSS sg13_lv_nmos w=75u  l=0.26u ng=150
* 150 copies of the stage-3 NMOS, one finger each for the same narrow-width VT; 25 rang at ss -40 C,
* 100 left mid-size steps ringing (-0.83 % of gain)
XMP3R VB3P VB3P VDD VDD sg13_lv_pmos w=150u l=0.26u ng=150
* 150 copies of the stage-3 PMOS
XMN4  VB3P VBN  VSS VSS sg13_lv_nmos w=2u   l=1u    ng=1
* Icgm out of the PMOS leg

* ---- the replica's legs, apart so its resets leave the main's levels alone ------------------------
XMP5   VB3NR VBP   VDD VDD sg13_lv_pmos w=8u   l=1u    ng=4
XMN3RR VB3NR VB3NR VSS VSS sg13_lv_nmos w=75u  l=0.26u ng=150
XMN5   VB3PR VB3NR VSS VSS sg13_lv_nmos w=75u  l=0.26u ng=150
XMP3RR VB3PR VB3PR VDD VDD sg13_lv_pmos w=150u l=0.26u ng=150

* ---- wiring, estimated: 1 fF + 0.5 fF a terminal, the start-up leg's included ---------------------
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

* ---- start-up leg ---------------------------------------------------------------------------------
XSU1 SX  VSS VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1
* weak pull-up, the leg's bleed: 0.5 uA at tt, 1.1 uA at ff -40 C 1.32 V
XSU2 SX  VBN VSS VSS sg13_lv_nmos w=2u    l=1u  ng=1
* turn-off sense, as MN1: sinks 10 x the bleed, so SX stays near 0 V
XSU3 VBP SX  VSS VSS sg13_lv_nmos w=0.5u  l=2u  ng=1
* injector: 13 to 54 uA with SX high; W/L = 1/4 keeps its leakage to tens of nA at 125 C

* ---- wiring, estimated ---------------------------------------------------------------------------
CWSX SX VSS 2.5f
.ends cgm_bias
