* ==================================================================================================
* det_logic.spice : the detector's comparator clock and its two-decision flag
* ==================================================================================================

.subckt det_logic LOK HOK DSTB DSTB2 REP_EN CK CKB SETTLED VDD VSS
* Until the second decision resolves (0.3-0.9 ns into DSTB), SETTLED shows the first one twice;
* the logic reads it at the next CLK edge. REP_EN low clears both latches.

* ---- comparator clock: CKB low (evaluate) while either strobe is high ------------------------------
XK1 CKB DSTB  VSS VSS sg13_lv_nmos w=1u l=0.13u
* NOR2 on two tails and four reset gates, ~30 fF
XK2 CKB DSTB2 VSS VSS sg13_lv_nmos w=1u l=0.13u
XK3 CKB DSTB  NK  VDD sg13_lv_pmos w=4u l=0.13u
XK4 NK  DSTB2 VDD VDD sg13_lv_pmos w=4u l=0.13u
XK5 CK  CKB   VSS VSS sg13_lv_nmos w=1u l=0.13u
* two latch tails, ~10 fF
XK6 CK  CKB   VDD VDD sg13_lv_pmos w=2u l=0.13u

* ---- inverters: the strobe's complement and the clear ------------------------------------------------
XI1 DB  DSTB   VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XI2 DB  DSTB   VDD VDD sg13_lv_pmos w=1u   l=0.13u
XI3 RST REP_EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XI4 RST REP_EN VDD VDD sg13_lv_pmos w=1u   l=0.13u

* ---- OK1 latch: N1 = NOT(DB.LOK.HOK + DSTB.OK1), OK1 = NOR(N1, RST) ---------------------------------
XA1  N1  DB   A1  VSS sg13_lv_nmos w=1u   l=0.13u
XA2  A1  LOK  A2  VSS sg13_lv_nmos w=1u   l=0.13u
XA3  A2  HOK  VSS VSS sg13_lv_nmos w=1u   l=0.13u
XA4  N1  DSTB A3  VSS sg13_lv_nmos w=1u   l=0.13u
XA5  A3  OK1  VSS VSS sg13_lv_nmos w=1u   l=0.13u
XA6  A4  DB   VDD VDD sg13_lv_pmos w=1u   l=0.13u
XA7  A4  LOK  VDD VDD sg13_lv_pmos w=1u   l=0.13u
XA8  A4  HOK  VDD VDD sg13_lv_pmos w=1u   l=0.13u
XA9  N1  DSTB A4  VDD sg13_lv_pmos w=1u   l=0.13u
XA10 N1  OK1  A4  VDD sg13_lv_pmos w=1u   l=0.13u
XA11 OK1 N1   VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XA12 OK1 RST  VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XA13 OK1 N1   A5  VDD sg13_lv_pmos w=1u   l=0.13u
XA14 A5  RST  VDD VDD sg13_lv_pmos w=1u   l=0.13u

* ---- SETTLED latch: N2 = NOT(DSTB.OK1.LOK.HOK + DB.SETTLED), SETTLED = NOR(N2, RST) ---------------
XB1  N2      DSTB    B1  VSS sg13_lv_nmos w=1u l=0.13u
XB2  B1      OK1     B2  VSS sg13_lv_nmos w=1u l=0.13u
XB3  B2      LOK     B3  VSS sg13_lv_nmos w=1u l=0.13u
XB4  B3      HOK     VSS VSS sg13_lv_nmos w=1u l=0.13u
XB5  N2      DB      B4  VSS sg13_lv_nmos w=1u l=0.13u
XB6  B4      SETTLED VSS VSS sg13_lv_nmos w=1u l=0.13u
XB7  B5      DSTB    VDD VDD sg13_lv_pmos w=1u l=0.13u
XB8  B5      OK1     VDD VDD sg13_lv_pmos w=1u l=0.13u
XB9  B5      LOK     VDD VDD sg13_lv_pmos w=1u l=0.13u
XB10 B5      HOK     VDD VDD sg13_lv_pmos w=1u l=0.13u
XB11 N2      DB      B5  VDD sg13_lv_pmos w=1u l=0.13u
XB12 N2      SETTLED B5  VDD sg13_lv_pmos w=1u l=0.13u
XB13 SETTLED N2      VSS VSS sg13_lv_nmos w=1u l=0.13u
* output NOR2, ~10 fF to the logic
XB14 SETTLED RST     VSS VSS sg13_lv_nmos w=1u l=0.13u
XB15 SETTLED N2      B6  VDD sg13_lv_pmos w=2u l=0.13u
XB16 B6      RST     VDD VDD sg13_lv_pmos w=2u l=0.13u

* ---- wiring, estimated: 1 fF + 0.5 fF a terminal ---------------------------------------------------
CWLOK     LOK     VSS 3f
CWHOK     HOK     VSS 3f
CWDSTB    DSTB    VSS 5f
CWDSTB2   DSTB2   VSS 2f
CWREP_EN  REP_EN  VSS 2f
CWCK      CK      VSS 2f
CWCKB     CKB     VSS 3.5f
CWSETTLED SETTLED VSS 3.5f
CWNK      NK      VSS 2f
CWDB      DB      VSS 4f
CWRST     RST     VSS 4f
CWN1      N1      VSS 4f
CWA1      A1      VSS 2f
CWA2      A2      VSS 2f
CWA3      A3      VSS 2f
CWOK1     OK1     VSS 4.5f
CWA4      A4      VSS 3.5f
CWA5      A5      VSS 2f
CWN2      N2      VSS 4f
CWB1      B1      VSS 2f
CWB2      B2      VSS 2f
CWB3      B3      VSS 2f
CWB4      B4      VSS 2f
CWB5      B5      VSS 4f
CWB6      B6      VSS 2f
.ends det_logic
