* idac4: 4-bit binary current DAC for the ringamp's stage-1/2 bias (IHP SG13G2, 1.2 V devices)
*
* One NMOS diode takes Iref (10 uA at tt, sourced in by cgm_bias) as 4 units of 2.5 uA. Every output is a
* set of unit mirrors at that gate: one always-on unit plus binary groups of 1, 2, 4, 8 units, each group
* switched at its SOURCE by an NMOS whose gate is the code bit (logic at VDD). A source switch leaves the
* output the whole headroom above one saturation voltage (about 0.2 V), where the ringamp's PMOS diode
* holds the pin at VDD - 0.5 V; each switch is sized in proportion to its group (1u/0.13u per unit, drop
* about 2 mV) and the diode has the same always-on switch, so the drops cancel in the ratio.
*
*   I1pin = (code + 1) * Iu1, Iu1 = Iref / 4 = 2.5 uA     (2.5 uA at code 0 ... 40 uA at code 15; the
*           outputs at VDD - 0.5 V against the diode at 0.4 V add about 7 % at tt, as DIBL at L = 2u)
*   I2pin = I1pin / 2                                      (half-width units, 1.25 uA)
*   VBCM  = VGS of a diode copy of the NMOS device that the ringamp's VCMFB drives, at the density it
*           carries at the CMFB's balance, fed through a PMOS mirror from a half-unit copy of the DAC, so
*           VBCM tracks the code (review R8).
*   Replica outputs (R): the same DAC at the same sizes, the replica biased as the main (a first cut
*   scaled them by 0.7 as the second review's case 2 proposed; that shrank the replica's dead zone with its
*   current and made its flag non-monotonic in the code: design notes). A second series source switch
*   on REP_EN in every branch, so REP_EN low cuts IB1R, IB2R and the VBCM_R branch (review R14). Two
*   series switches of twice the width keep the main's source drop.
*
* Ports:
*   CODE3..CODE0 in   code bits, logic levels at VDD (CODE3 the MSB)
*   REP_EN       in   logic high: replica outputs on; low: every replica branch off
*   IREF         in   Iref sourced INTO this pin by cgm_bias (NMOS diode, about 0.40 V at tt)
*   IB1M, IB1R   out  SINK I1pin from the ringamp's PMOS diode at its IB1 pin
*   IB2M, IB2R   out  SINK I2pin = I1pin/2 from the ringamp's IB2 pin
*   VBCM_M       out  CMFB reference voltage of the main ringamp (VGS of its CM steering copy)
*   VBCM_R       out  the same for the replica; pulled to VSS when REP_EN is low
*   VDD, VSS          supply (VDD feeds only the VBCM mirrors)
* Current from VDD: I1pin/2 + I1pin/4 main (30 uA at code 15), as much again for the replica.

.subckt idac4 CODE3 CODE2 CODE1 CODE0 REP_EN IREF IB1M IB2M VBCM_M IB1R IB2R VBCM_R VDD VSS

* ---- input diode ----
XND IREF IREF SD VSS sg13_lv_nmos w=4u l=2u ng=8
*    4 units of 1u/2u (8 fingers of 0.5u, the one finger width of every mirror here, so the narrow-width
*    shift of VT cancels in every ratio): 2.5 uA a unit at Iref = 10 uA; L = 2u for matching and rout
XSD SD VDD VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1
*    always-on copy of the output switches (1u/0.13u a unit), so the source drop cancels in the ratio

* ---- IB1M: 1 + code units of 2.5 uA ----
XN1U IB1M IREF S1U VSS sg13_lv_nmos w=1u l=2u ng=2
*    always-on unit (2 fingers of 0.5u): the code-0 current Iu1
XS1U S1U VDD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
*    always-on switch, one unit wide
XN1B0 IB1M IREF S1B0 VSS sg13_lv_nmos w=1u l=2u ng=2
*    bit 0: 1 unit
XS1B0 S1B0 CODE0 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
*    bit 0 switch, 1 unit wide
XN1B1 IB1M IREF S1B1 VSS sg13_lv_nmos w=2u l=2u ng=4
*    bit 1: 2 units
XS1B1 S1B1 CODE1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
*    bit 1 switch, 2 units wide
XN1B2 IB1M IREF S1B2 VSS sg13_lv_nmos w=4u l=2u ng=8
*    bit 2: 4 units
XS1B2 S1B2 CODE2 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1
*    bit 2 switch, 4 units wide
XN1B3 IB1M IREF S1B3 VSS sg13_lv_nmos w=8u l=2u ng=16
*    bit 3: 8 units
XS1B3 S1B3 CODE3 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2
*    bit 3 switch, 8 units wide

* ---- IB2M: 1 + code half units of 1.25 uA ----
XN2U IB2M IREF S2U VSS sg13_lv_nmos w=0.5u l=2u ng=1
*    half-width unit: Iu1/2
XS2U S2U VDD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
*    always-on switch, half a unit wide (same drop as the 1u switch at half the current)
XN2B0 IB2M IREF S2B0 VSS sg13_lv_nmos w=0.5u l=2u ng=1
*    bit 0: 1 half unit
XS2B0 S2B0 CODE0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
*    bit 0 switch
XN2B1 IB2M IREF S2B1 VSS sg13_lv_nmos w=1u l=2u ng=2
*    bit 1: 2 half units
XS2B1 S2B1 CODE1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
*    bit 1 switch
XN2B2 IB2M IREF S2B2 VSS sg13_lv_nmos w=2u l=2u ng=4
*    bit 2: 4 half units
XS2B2 S2B2 CODE2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
*    bit 2 switch
XN2B3 IB2M IREF S2B3 VSS sg13_lv_nmos w=4u l=2u ng=8
*    bit 3: 8 half units
XS2B3 S2B3 CODE3 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1
*    bit 3 switch

* ---- VBCM_M: half-unit DAC copy -> PMOS mirror 2:1 -> tail copy diode ----
XNCU PCM IREF SCU VSS sg13_lv_nmos w=0.5u l=2u ng=1
*    always-on half unit: the copy carries I1pin/2
XSCU SCU VDD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
*    always-on switch
XNCB0 PCM IREF SCB0 VSS sg13_lv_nmos w=0.5u l=2u ng=1
*    bit 0: 1 half unit
XSCB0 SCB0 CODE0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
*    bit 0 switch
XNCB1 PCM IREF SCB1 VSS sg13_lv_nmos w=1u l=2u ng=2
*    bit 1: 2 half units
XSCB1 SCB1 CODE1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
*    bit 1 switch
XNCB2 PCM IREF SCB2 VSS sg13_lv_nmos w=2u l=2u ng=4
*    bit 2: 4 half units
XSCB2 SCB2 CODE2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
*    bit 2 switch
XNCB3 PCM IREF SCB3 VSS sg13_lv_nmos w=4u l=2u ng=8
*    bit 3: 8 half units
XSCB3 SCB3 CODE3 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1
*    bit 3 switch
XPCD PCM PCM VDD VDD sg13_lv_pmos w=4u l=1u ng=2
*    PMOS diode at I1pin/2 (1.25 to 20 uA): VSG about 0.5 V at 20 uA leaves the DAC copy 0.5 V at 1.08 V
XPCO VBCM_M PCM VDD VDD sg13_lv_pmos w=2u l=1u ng=1
*    half of the diode: sources I1pin/4 into the tail copy
XNCM VBCM_M VBCM_M VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
*    copy of the ringamp's CM steering device (1u/0.5u at I1pin/2 a side at balance) at half size and
*    half current: VBCM is the VCMFB at which stage 1 carries its share, so the outputs sit at VCM

* ---- IB1R: replica of IB1M, mirrors , every branch through REP_EN ----
XN1RU IB1R IREF T1RU VSS sg13_lv_nmos w=1u l=2u ng=2
*    always-on unit, as the main's
XE1RU T1RU REP_EN S1RU VSS sg13_lv_nmos w=2u l=0.13u ng=1
*    REP_EN switch, twice the main switch (two in series keep the main's drop)
XS1RU S1RU VDD VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
*    always-on switch, twice the main's
XN1RB0 IB1R IREF T1RB0 VSS sg13_lv_nmos w=1u l=2u ng=2
*    bit 0: 1 unit 
XE1RB0 T1RB0 REP_EN S1RB0 VSS sg13_lv_nmos w=2u l=0.13u ng=1
*    REP_EN switch
XS1RB0 S1RB0 CODE0 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
*    bit 0 switch
XN1RB1 IB1R IREF T1RB1 VSS sg13_lv_nmos w=2u l=2u ng=4
*    bit 1: 2 units 
XE1RB1 T1RB1 REP_EN S1RB1 VSS sg13_lv_nmos w=4u l=0.13u ng=1
*    REP_EN switch
XS1RB1 S1RB1 CODE1 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1
*    bit 1 switch
XN1RB2 IB1R IREF T1RB2 VSS sg13_lv_nmos w=4u l=2u ng=8
*    bit 2: 4 units 
XE1RB2 T1RB2 REP_EN S1RB2 VSS sg13_lv_nmos w=8u l=0.13u ng=2
*    REP_EN switch
XS1RB2 S1RB2 CODE2 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2
*    bit 2 switch
XN1RB3 IB1R IREF T1RB3 VSS sg13_lv_nmos w=8u l=2u ng=16
*    bit 3: 8 units 
XE1RB3 T1RB3 REP_EN S1RB3 VSS sg13_lv_nmos w=16u l=0.13u ng=4
*    REP_EN switch
XS1RB3 S1RB3 CODE3 VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
*    bit 3 switch

* ---- IB2R: replica of IB2M ----
XN2RU IB2R IREF T2RU VSS sg13_lv_nmos w=0.5u l=2u ng=1
*    always-on half unit 
XE2RU T2RU REP_EN S2RU VSS sg13_lv_nmos w=1u l=0.13u ng=1
*    REP_EN switch
XS2RU S2RU VDD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
*    always-on switch
XN2RB0 IB2R IREF T2RB0 VSS sg13_lv_nmos w=0.5u l=2u ng=1
*    bit 0: 1 half unit 
XE2RB0 T2RB0 REP_EN S2RB0 VSS sg13_lv_nmos w=1u l=0.13u ng=1
*    REP_EN switch
XS2RB0 S2RB0 CODE0 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
*    bit 0 switch
XN2RB1 IB2R IREF T2RB1 VSS sg13_lv_nmos w=1u l=2u ng=2
*    bit 1: 2 half units 
XE2RB1 T2RB1 REP_EN S2RB1 VSS sg13_lv_nmos w=2u l=0.13u ng=1
*    REP_EN switch
XS2RB1 S2RB1 CODE1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
*    bit 1 switch
XN2RB2 IB2R IREF T2RB2 VSS sg13_lv_nmos w=2u l=2u ng=4
*    bit 2: 4 half units 
XE2RB2 T2RB2 REP_EN S2RB2 VSS sg13_lv_nmos w=4u l=0.13u ng=1
*    REP_EN switch
XS2RB2 S2RB2 CODE2 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1
*    bit 2 switch
XN2RB3 IB2R IREF T2RB3 VSS sg13_lv_nmos w=4u l=2u ng=8
*    bit 3: 8 half units 
XE2RB3 T2RB3 REP_EN S2RB3 VSS sg13_lv_nmos w=8u l=0.13u ng=2
*    REP_EN switch
XS2RB3 S2RB3 CODE3 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2
*    bit 3 switch

* ---- VBCM_R: replica of the VBCM branch (DAC copy , same PMOS mirror and tail copy) ----
XNCRU PCR IREF TCRU VSS sg13_lv_nmos w=0.5u l=2u ng=1
*    always-on half unit 
XECRU TCRU REP_EN SCRU VSS sg13_lv_nmos w=1u l=0.13u ng=1
*    REP_EN switch
XSCRU SCRU VDD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
*    always-on switch
XNCRB0 PCR IREF TCRB0 VSS sg13_lv_nmos w=0.5u l=2u ng=1
*    bit 0: 1 half unit 
XECRB0 TCRB0 REP_EN SCRB0 VSS sg13_lv_nmos w=1u l=0.13u ng=1
*    REP_EN switch
XSCRB0 SCRB0 CODE0 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
*    bit 0 switch
XNCRB1 PCR IREF TCRB1 VSS sg13_lv_nmos w=1u l=2u ng=2
*    bit 1: 2 half units 
XECRB1 TCRB1 REP_EN SCRB1 VSS sg13_lv_nmos w=2u l=0.13u ng=1
*    REP_EN switch
XSCRB1 SCRB1 CODE1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
*    bit 1 switch
XNCRB2 PCR IREF TCRB2 VSS sg13_lv_nmos w=2u l=2u ng=4
*    bit 2: 4 half units 
XECRB2 TCRB2 REP_EN SCRB2 VSS sg13_lv_nmos w=4u l=0.13u ng=1
*    REP_EN switch
XSCRB2 SCRB2 CODE2 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1
*    bit 2 switch
XNCRB3 PCR IREF TCRB3 VSS sg13_lv_nmos w=4u l=2u ng=8
*    bit 3: 8 half units 
XECRB3 TCRB3 REP_EN SCRB3 VSS sg13_lv_nmos w=8u l=0.13u ng=2
*    REP_EN switch
XSCRB3 SCRB3 CODE3 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2
*    bit 3 switch
XPCRD PCR PCR VDD VDD sg13_lv_pmos w=4u l=1u ng=2
*    PMOS diode, as the main's
XPCRO VBCM_R PCR VDD VDD sg13_lv_pmos w=2u l=1u ng=1
*    half of the diode, as the main's
XNCMR VBCM_R VBCM_R VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
*    steering-device copy, as the main's

.ends idac4
