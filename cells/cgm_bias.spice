* cgm_bias: constant-Gm beta multiplier with its own start-up leg (IHP SG13G2, 1.2 V devices)
*
* Core (cgm_core): MN1 (diode, W/L) and MN2 (4 W/L) share VBN; MN2's source runs through Rref (rppd).
* With K = 4 and square-law devices gm(MN1) = 1/Rref; simulated, gm(MN1) Rref = 0.94 to 1.0 over the
* corners. The current follows 1/(mu Cox Rref^2): 9.8 uA at tt 27 C, 6.0 uA at ss -40 C, 17 uA at ff 125 C.
* The PMOS diode MP2 carries MN2's current; MP1 returns it to MN1. Every PMOS output (IREF, the VB3N
* stack) is a copy of MP2, every NMOS sink (the VB3P stack) a copy of MN1.
* At tt, 1.2 V, 27 C: 10 uA a branch, IREF 9.8 uA, 20 uA in each main stack and 10 uA in each replica
* stack: about 90 uA from the supply with the leg's bleed (budget 100).
* VB3N/VB3P: stacked diode replicas of the ringamp's stage-3 device and one switch-bank unit (ten of
* each in parallel, at 20 uA: 2 uA a copy): VB3N = 0.90 V, VB3P = 0.26 V at tt, 1.2 V. The ten-fold
* current makes the outputs stiff against the switch gates' charge (design notes).
*
* cgm_bias = cgm_core + start-up leg (devices XSU*). The core is its own subcircuit so that the start
* bench can take the operating point of the bias with its start-up leg removed (review R5).
*
* Ports of cgm_bias:
*   IREF  out  PMOS mirror output SOURCING Iref (10 uA at tt) into idac4's NMOS diode
*   VB3N  out  gate bias of the ringamp's stage-2 NMOS switch resistor (stacked NMOS replicas from VSS)
*   VB3P  out  gate bias of the ringamp's stage-2 PMOS switch resistor (stacked PMOS replicas from VDD)
*   VB3NR, VB3PR  out  the same for the replica ringamp, with about 60 mV more switch drive
*   VDD, VSS   supply

.subckt cgm_core IREF VB3N VB3P VB3NR VB3PR VBN VBP VDD VSS
* ---- beta multiplier ----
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
* ---- reference output ----
XMP3 IREF VBP VDD VDD sg13_lv_pmos w=8u l=1u ng=4
*    1:1 copy of MP2: IREF = 10 uA at tt into idac4's diode
* ---- VB3N: stacked NMOS diodes fed by a PMOS copy ----
XMP4 VB3N VBP VDD VDD sg13_lv_pmos w=16u l=1u ng=8
*    2:1 copy of MP2: the replicas' current I3R = 20 uA, ten times the ~2 uA that the two ringamps' switch
*    gates draw on average (charged from VB3N at each EN rise), so VB3N sags by < 10 mV under that load
XMN3R N3M N3M VSS VSS sg13_lv_nmos w=10u l=0.26u ng=10
*    ten copies of the ringamp's stage-3 NMOS (1u/0.26u, one finger each: the same narrow-width VT)
*    at I3R: each at 2 uA, the density that sets
*    VB3N = 0.90 V at tt (the stage-2 switch gate level at which the settled stage 3 sits just inside its
*    dead zone)
XMNSR VB3N VB3N N3M VSS sg13_lv_nmos w=5u l=0.13u ng=10
*    ten copies of one stage-2 switch-bank NMOS unit (0.5u/0.13u), source at N3M as in the ringamp
* ---- VB3P: stacked PMOS diodes drained by an NMOS copy ----
XMP3R P3M P3M VDD VDD sg13_lv_pmos w=20u l=0.26u ng=10
*    ten copies of the ringamp's stage-3 PMOS (2u/0.26u)
XMPSR VB3P VB3P P3M VDD sg13_lv_pmos w=10u l=0.13u ng=10
*    ten copies of one stage-2 switch-bank PMOS unit (1u/0.13u)
XMN4 VB3P VBN VSS VSS sg13_lv_nmos w=4u l=1u ng=2
*    2:1 copy of MN1: drains I3R = 20 uA from the PMOS stack (VB3P = VDD - 0.94 V at tt)
* ---- VB3NR/VB3PR: the replica ringamp's switch gates, a narrower dead zone (review R3) ----
* Three copies of each device at 10 uA (3.3 uA a copy, 1.7 times the main's density): VB3NR = 0.96 V,
* VB3PR = VDD - 1.0 V at tt, about 60 mV more switch drive than the main's. The replica then rings harder
* than the main at the same code, and its first overshoot, which the detector reads, falls steadily with
* the code (cal bench; design notes).
XMP5 VB3NR VBP VDD VDD sg13_lv_pmos w=8u l=1u ng=4
*    1:1 copy of MP2: 10 uA into the replica's NMOS stack
XMN3RR N3R N3R VSS VSS sg13_lv_nmos w=3u l=0.26u ng=3
*    three copies of the stage-3 NMOS
XMNSRR VB3NR VB3NR N3R VSS sg13_lv_nmos w=1.5u l=0.13u ng=3
*    three copies of a switch-bank NMOS unit
XMP3RR P3R P3R VDD VDD sg13_lv_pmos w=6u l=0.26u ng=3
*    three copies of the stage-3 PMOS
XMPSRR VB3PR VB3PR P3R VDD sg13_lv_pmos w=3u l=0.13u ng=3
*    three copies of a switch-bank PMOS unit
XMN5 VB3PR VBN VSS VSS sg13_lv_nmos w=2u l=1u ng=1
*    1:1 copy of MN1: drains 10 uA from the replica's PMOS stack
.ends cgm_core

.subckt cgm_bias IREF VB3N VB3P VB3NR VB3PR VDD VSS
Xcore IREF VB3N VB3P VB3NR VB3PR VBN VBP VDD VSS cgm_core
* ---- start-up leg (every device named XSU*) ----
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
.ends cgm_bias
