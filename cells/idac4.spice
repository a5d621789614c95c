* idac4: 4-bit binary current DAC for the ringamp's stage-1/2 bias, main and replica outputs
*
* One NMOS diode takes Iref (10 uA at tt, sourced in by cgm_bias) as 4 units of 2.5 uA. Each output
* is a set of unit mirrors at that gate: one always-on group plus binary groups of 1, 2, 4, 8 units.
* All three main outputs of a group (IB1M unit, IB2M half unit, the VBCM copy's half unit) share ONE
* source switch, gated by the code bit, sized in proportion to the group's current (1u per 2.5 uA), so
* every switch drops the same ~2 mV, as the diode's always-on switch does: the drops cancel in the ratio.
* The replica's mirrors (the main's sizes and currents, review R31) have their own source switches
* over one common REP_EN switch, and their own gate line GR, tied to the
* diode's gate through a pass switch while REP_EN is high and pulled to VSS while it is low: REP_EN low
* cuts every replica branch twice over (gate at VSS and source open, so the off leakage is that of a
* stack, review R14), with no switch in the main's paths, so the main's currents do not move with REP_EN.
*
*   I1pin = (code + 1) * Iu1, Iu1 = Iref / 4 = 2.5 uA      (2.5 ... 40 uA)
*   I2pin = I1pin / 2
*   VBCM  = VGS of a diode copy of the ringamp's CM steering device at the density it carries at the
*           CMFB's balance, fed through a PMOS mirror from the half-unit copy, so it tracks the code (R8)
*   Replica: I1R = I1pin, I2R = I1R / 2, VBCM_R as VBCM_M (every replica branch equals the main's)
* Headroom (review R21): units are 4u/2u (W/L = 2, four times the first cut's 1u/2u), moderate
* inversion at 2.5 uA: Vdsat ~0.16 V at tt, ~0.2 V at 125 C (the first cut's needed ~0.3 V). That is
* still above the ~0.155 V that the ringamp's PMOS diode (2u/0.5u at 40 uA) leaves the IB1 pin at
* ss_hot, code 15: no DAC output saturates there (weak inversion alone needs ~4 UT = 0.14 V at 125 C);
* the ringamp's diode must leave >= 0.25 V (report to the lead). L = 2u for the output resistance: at
* L = 1u the current moved 23 % between 0.25 and 0.7 V at the pin (dev run), at 2u a few %.
* Fingers of 0.5u everywhere (one narrow-width VT in every ratio).
*
* Ports:
*   CODE3..CODE0 in   code bits, logic levels at VDD (CODE3 the MSB)
*   REP_EN       in   logic high: replica outputs on; low: every replica branch off
*   IREF         in   Iref sourced INTO this pin by cgm_bias (NMOS diode, ~0.35 V at tt)
*   IB1M, IB1R   out  SINK I1pin from the ringamp's PMOS diode at its IB1 pin
*   IB2M, IB2R   out  SINK I1pin/2 from the ringamp's IB2 pin
*   VBCM_M       out  CMFB reference voltage of the main ringamp (VGS of its CM steering copy)
*   VBCM_R       out  the same for the replica; falls to ~VSS when REP_EN is low (no current)
*   VDD, VSS          supply (VDD feeds the VBCM mirrors and the REP_EN inverter)
* Current from VDD: I1pin/2 + I1pin/4 main (30 uA at code 15), the same again for the replica.

.subckt idac4 CODE3 CODE2 CODE1 CODE0 REP_EN IREF IB1M IB2M VBCM_M IB1R IB2R VBCM_R VDD VSS

* ---- input diode ----------------------------------------------------------------------------------
XND  IREF IREF SD VSS sg13_lv_nmos w=16u l=2u ng=32
* 4 units of 4u/2u: 2.5 uA a unit at Iref = 10 uA
XSD  SD VDD VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
* always-on copy of the output switches (1u per 2.5 uA), so the source drop cancels in the ratio

* ---- main group switches (one per group, shared by IB1M, IB2M and the VBCM copy: 2 Iu1 a unit) ------
XSMU SMU VDD  VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
* always-on group: 5 uA, 2u
XSM0 SM0 CODE0 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
* bit 0: 5 uA, 2u
XSM1 SM1 CODE1 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
* bit 1: 10 uA, 4u
XSM2 SM2 CODE2 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4
* bit 2: 20 uA, 8u
XSM3 SM3 CODE3 VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8
* bit 3: 40 uA, 16u

* ---- IB1M: (1 + code) units -------------------------------------------------------------------------
XN1U IB1M IREF SMU VSS sg13_lv_nmos w=4u l=2u ng=8
* always-on unit: Iu1
XN10 IB1M IREF SM0 VSS sg13_lv_nmos w=4u l=2u ng=8
* bit 0: 1 unit
XN11 IB1M IREF SM1 VSS sg13_lv_nmos w=8u l=2u ng=16
* bit 1: 2 units
XN12 IB1M IREF SM2 VSS sg13_lv_nmos w=16u l=2u ng=32
* bit 2: 4 units
XN13 IB1M IREF SM3 VSS sg13_lv_nmos w=32u l=2u ng=64
* bit 3: 8 units

* ---- IB2M: (1 + code) half units --------------------------------------------------------------------
XN2U IB2M IREF SMU VSS sg13_lv_nmos w=2u l=2u ng=4
* half-width unit: Iu1/2
XN20 IB2M IREF SM0 VSS sg13_lv_nmos w=2u l=2u ng=4
* bit 0: 1 half unit
XN21 IB2M IREF SM1 VSS sg13_lv_nmos w=4u l=2u ng=8
* bit 1: 2 half units
XN22 IB2M IREF SM2 VSS sg13_lv_nmos w=8u l=2u ng=16
* bit 2: 4 half units
XN23 IB2M IREF SM3 VSS sg13_lv_nmos w=16u l=2u ng=32
* bit 3: 8 half units

* ---- VBCM_M: half-unit DAC copy -> PMOS mirror 2:1 -> tail copy diode --------------------------------
XNCU PCM IREF SMU VSS sg13_lv_nmos w=2u l=2u ng=4
* always-on half unit: the copy carries I1pin/2
XNC0 PCM IREF SM0 VSS sg13_lv_nmos w=2u l=2u ng=4
* bit 0
XNC1 PCM IREF SM1 VSS sg13_lv_nmos w=4u l=2u ng=8
* bit 1
XNC2 PCM IREF SM2 VSS sg13_lv_nmos w=8u l=2u ng=16
* bit 2
XNC3 PCM IREF SM3 VSS sg13_lv_nmos w=16u l=2u ng=32
* bit 3
XPCD PCM PCM VDD VDD sg13_lv_pmos w=4u l=1u ng=2
* PMOS diode at I1pin/2 (1.25 to 20 uA): VSG ~0.5 V at 20 uA leaves the DAC copy ~0.5 V at 1.08 V
XPCO VBCM_M PCM VDD VDD sg13_lv_pmos w=2u l=1u ng=1
* half of the diode: sources I1pin/4 into the tail copy
XNCM VBCM_M VBCM_M VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
* copy of the ringamp's CM steering device (1u/0.5u at I1pin/2 a side at balance) at half size and
* half current: VBCM is the VCMFB at which stage 1 carries its share, so the outputs sit at VCM

* ---- replica gate line: GR = IREF while REP_EN is high, VSS while low ---------------------------------
XRI1 REB REP_EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* REP_EN inverter (logic size)
XRI2 REB REP_EN VDD VDD sg13_lv_pmos w=1u l=0.13u
XRP  GR REP_EN IREF VSS sg13_lv_nmos w=2u l=0.13u
* pass switch: no DC current, it only holds GR at the diode's gate (Vgs ~0.7 V at 1.08 V); turns off on
* REP_EN's fall one inverter delay before the pull-down turns on, so GR never pulls IREF down
XRK  GR REB VSS VSS sg13_lv_nmos w=1u l=0.13u
* pull-down: every replica mirror off while REP_EN is low (review R14)

* ---- replica group switches: the main's widths (the replica carries the main's currents) -----------
XSRU SRU VDD  SRE VSS sg13_lv_nmos w=2u l=0.13u ng=1
* always-on group
XSR0 SR0 CODE0 SRE VSS sg13_lv_nmos w=2u l=0.13u ng=1
* bit 0
XSR1 SR1 CODE1 SRE VSS sg13_lv_nmos w=4u l=0.13u ng=2
* bit 1
XSR2 SR2 CODE2 SRE VSS sg13_lv_nmos w=8u l=0.13u ng=4
* bit 2
XSR3 SR3 CODE3 SRE VSS sg13_lv_nmos w=16u l=0.13u ng=8
* bit 3
XSRE SRE REP_EN VSS VSS sg13_lv_nmos w=128u l=0.13u ng=64
* common REP_EN switch: 80 uA at code 15 (all replica branches) drops ~1 mV
XSRH SRE REP_EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
* lifts the group node to VDD while REP_EN is low: every replica mirror then sees V_GS = -V(pin) and the
* pins leak nothing; with SRE left near VSS the mirrors' subthreshold leak was 30 nA at ff 1.08 V 125 C
* (crossed corners, replica_off against 10 nA)

* ---- IB1R: the main's IB1M (review R31: the replica differs from the main only in its capacitances) --
XR1U IB1R GR SRU VSS sg13_lv_nmos w=4u l=2u ng=8
* always-on unit
XR10 IB1R GR SR0 VSS sg13_lv_nmos w=4u l=2u ng=8
* bit 0
XR11 IB1R GR SR1 VSS sg13_lv_nmos w=8u l=2u ng=16
* bit 1
XR12 IB1R GR SR2 VSS sg13_lv_nmos w=16u l=2u ng=32
* bit 2
XR13 IB1R GR SR3 VSS sg13_lv_nmos w=32u l=2u ng=64
* bit 3

* ---- IB2R: the main's IB2M ---------------------------------------------------------------------------
XR2U IB2R GR SRU VSS sg13_lv_nmos w=2u l=2u ng=4
* always-on half unit
XR20 IB2R GR SR0 VSS sg13_lv_nmos w=2u l=2u ng=4
* bit 0
XR21 IB2R GR SR1 VSS sg13_lv_nmos w=4u l=2u ng=8
* bit 1
XR22 IB2R GR SR2 VSS sg13_lv_nmos w=8u l=2u ng=16
* bit 2
XR23 IB2R GR SR3 VSS sg13_lv_nmos w=16u l=2u ng=32
* bit 3

* ---- VBCM_R: the main's VBCM copy ---------------------------------------------------------------------
XRCU PCR GR SRU VSS sg13_lv_nmos w=2u l=2u ng=4
* always-on half unit
XRC0 PCR GR SR0 VSS sg13_lv_nmos w=2u l=2u ng=4
* bit 0
XRC1 PCR GR SR1 VSS sg13_lv_nmos w=4u l=2u ng=8
* bit 1
XRC2 PCR GR SR2 VSS sg13_lv_nmos w=8u l=2u ng=16
* bit 2
XRC3 PCR GR SR3 VSS sg13_lv_nmos w=16u l=2u ng=32
* bit 3
XPRD PCR PCR VDD VDD sg13_lv_pmos w=4u l=1u ng=2
* PMOS diode, as the main's
XPRO VBCM_R PCR VDD VDD sg13_lv_pmos w=2u l=1u ng=1
* half of the diode, as the main's
XNCR VBCM_R VBCM_R VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
* steering copy, as the main's

* ---- bias-line decoupling: 500 fF from each of the main ringamp's mirror gate lines to VDD ------------
* The IB1/IB2 gate lines of the ringamp's mirrors move with the common mode of O1 and X (IB2 by 3.6 % of
* X at 50 MHz), adding ~6 deg of lag in stage 1 and ~12 deg in stage 2 to the CM loop only (AC, ss -40 C):
* CM margin 47.8 deg at ss_cold without, 59.9 with ideal 0.5 pF on each line (loop bench, dev runs).
* Estimated from the diodes' gm, not simulated: a code step settles on the main's lines in ~10 ns at
* code 0; the replica's lines carry the same capacitors, since its bias equals the main's.
XDC1M IB1M VDD cap_cmim w=18.25u l=18.25u
* 500 fF (333 um^2 at 1.5 fF/um^2)
XDC2M IB2M VDD cap_cmim w=18.25u l=18.25u
XDC1R IB1R VDD cap_cmim w=18.25u l=18.25u
XDC2R IB2R VDD cap_cmim w=18.25u l=18.25u
.ends idac4
