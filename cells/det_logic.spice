* ==================================================================================================
* det_logic.spice : comparator clock and two-decision flag of the detector
* ==================================================================================================
.subckt det_logic LOK HOK DSTB DSTB2 REP_EN CK CKB SETTLED VDD VSS

* ---- comparator clock: CKB low (evaluate) while either strobe is high ------------------------------
* Both comparators decide on DSTB2 and again on DSTB, 1.8 ns later (about half the replica's ringing
* period, so that no ringing passes both, R28). Each comparator's SR latch holds the first decision
* until the second resolves.
XK1 CKB DSTB  VSS VSS sg13_lv_nmos w=1u l=0.13u
* NOR2 pull-downs 1u; series pull-ups 4u: CKB drives two tails and four reset gates (~30 fF)
XK2 CKB DSTB2 VSS VSS sg13_lv_nmos w=1u l=0.13u
XK3 CKB DSTB  NK  VDD sg13_lv_pmos w=4u l=0.13u
XK4 NK  DSTB2 VDD VDD sg13_lv_pmos w=4u l=0.13u
XK5 CK CKB VSS VSS sg13_lv_nmos w=1u l=0.13u
* CK = NOT CKB: drives the two latch tails (~10 fF)
XK6 CK CKB VDD VDD sg13_lv_pmos w=2u l=0.13u

* ---- inverters: the strobe's complement and the clear ------------------------------------------------
* Both latches are cleared while REP_EN is low, so every rise of REP_EN starts from not settled (R17,
* R29). Logic sizes: every node drives a few gates (~5 fF).
XI1 DB DSTB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* logic inverters, minimum-ish
XI2 DB DSTB VDD VDD sg13_lv_pmos w=1u l=0.13u
XI3 RST REP_EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XI4 RST REP_EN VDD VDD sg13_lv_pmos w=1u l=0.13u

* ---- OK1 latch: N1 = NOT(DB.LOK.HOK + DSTB.OK1), OK1 = NOR(N1, RST) ---------------------------------
* Transparent while DSTB is low, so it closes at DSTB's rise holding the first decision. The second
* decision comes at least 0.2 ns after DSTB's rise, so the latch closes first.
XA1 N1 DB A1 VSS sg13_lv_nmos w=1u l=0.13u
* three-high series pull-down, 1u each
XA2 A1 LOK A2 VSS sg13_lv_nmos w=1u l=0.13u
XA3 A2 HOK VSS VSS sg13_lv_nmos w=1u l=0.13u
XA4 N1 DSTB A3 VSS sg13_lv_nmos w=1u l=0.13u
* hold branch
XA5 A3 OK1 VSS VSS sg13_lv_nmos w=1u l=0.13u
XA6 A4 DB VDD VDD sg13_lv_pmos w=1u l=0.13u
* pull-up: (DB | LOK | HOK) parallel PMOS in series with (DSTB | OK1)
XA7 A4 LOK VDD VDD sg13_lv_pmos w=1u l=0.13u
XA8 A4 HOK VDD VDD sg13_lv_pmos w=1u l=0.13u
XA9 N1 DSTB A4 VDD sg13_lv_pmos w=1u l=0.13u
XA10 N1 OK1 A4 VDD sg13_lv_pmos w=1u l=0.13u
XA11 OK1 N1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* NOR2(N1, RST)
XA12 OK1 RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XA13 OK1 N1 A5 VDD sg13_lv_pmos w=1u l=0.13u
XA14 A5 RST VDD VDD sg13_lv_pmos w=1u l=0.13u

* ---- SETTLED latch: N2 = NOT(DSTB.OK1.LOK.HOK + DB.SETTLED), SETTLED = NOR(N2, RST) ---------------
* Transparent while DSTB is high and held from DSTB's fall (T - 0.25 ns) to the next DSTB. For the first
* 0.3-0.9 ns of DSTB, until the second decision resolves, it shows OK1 alone. The logic reads it at the
* next CLK edge.
XB1 N2 DSTB B1 VSS sg13_lv_nmos w=1u l=0.13u
* four-high series pull-down, 1u each
XB2 B1 OK1 B2 VSS sg13_lv_nmos w=1u l=0.13u
XB3 B2 LOK B3 VSS sg13_lv_nmos w=1u l=0.13u
XB4 B3 HOK VSS VSS sg13_lv_nmos w=1u l=0.13u
XB5 N2 DB B4 VSS sg13_lv_nmos w=1u l=0.13u
* hold branch
XB6 B4 SETTLED VSS VSS sg13_lv_nmos w=1u l=0.13u
XB7 B5 DSTB VDD VDD sg13_lv_pmos w=1u l=0.13u
* pull-up: (DSTB | OK1 | LOK | HOK) in series with (DB | SETTLED)
XB8 B5 OK1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XB9 B5 LOK VDD VDD sg13_lv_pmos w=1u l=0.13u
XB10 B5 HOK VDD VDD sg13_lv_pmos w=1u l=0.13u
XB11 N2 DB B5 VDD sg13_lv_pmos w=1u l=0.13u
XB12 N2 SETTLED B5 VDD sg13_lv_pmos w=1u l=0.13u
XB13 SETTLED N2 VSS VSS sg13_lv_nmos w=1u l=0.13u
* output NOR2: drives the logic's input bridge (~10 fF)
XB14 SETTLED RST VSS VSS sg13_lv_nmos w=1u l=0.13u
XB15 SETTLED N2 B6 VDD sg13_lv_pmos w=2u l=0.13u
XB16 B6 RST VDD VDD sg13_lv_pmos w=2u l=0.13u

* ---- wiring, estimated: 1 fF + 0.5 fF a device terminal on the node ------------------------------
CWLOK       LOK       VSS  3f
CWHOK       HOK       VSS  3f
CWDSTB      DSTB      VSS  5f
CWDSTB2     DSTB2     VSS  2f
CWREP_EN    REP_EN    VSS  2f
CWCK        CK        VSS  2f
CWCKB       CKB       VSS  3.5f
CWSETTLED   SETTLED   VSS  3.5f
CWNK        NK        VSS  2f
CWDB        DB        VSS  4f
CWRST       RST       VSS  4f
CWN1        N1        VSS  4f
CWA1        A1        VSS  2f
CWA2        A2        VSS  2f
CWA3        A3        VSS  2f
CWOK1       OK1       VSS  4.5f
CWA4        A4        VSS  3.5f
CWA5        A5        VSS  2f
CWN2        N2        VSS  4f
CWB1        B1        VSS  2f
CWB2        B2        VSS  2f
CWB3        B3        VSS  2f
CWB4        B4        VSS  2f
CWB5        B5        VSS  4f
CWB6        B6        VSS  2f
.ends det_logic
