* ==================================================================================================
* det_frontend.spice : capacitive subtraction of the detector's two window edges
* ==================================================================================================

.subckt det_frontend VOP VON VREFP VREFN PH1E PH2 XLP XLN XHP XHN VDD VSS
* Each pair's difference crosses zero at Vd = 2 CB/CA (VREFP - VREFN): 0.48 V with CBL, 0.60 V
* with CBH. The plates sit only at VREFP or VREFN, because mid-rail plates barely moved at ss -40 C.

* ---- subtraction capacitors ---------------------------------------------------------------------
XCALP VOP XLP cap_cmim w=10u l=10u
* CA, 151.6 fF: gain ~0.67-0.7 to the comparator; ratio sigma ~0.2 % (< 1.2 mV)
XCALN VON XLN cap_cmim w=10u l=10u
XCAHP VOP XHP cap_cmim w=10u l=10u
XCAHN VON XHN cap_cmim w=10u l=10u
XCBLP RLP XLP cap_cmim w=10u l=3.985u
* CBL = 0.4 CA + 0.37 %, 60.90 fF: the comparators' kick on each other widens the window ~2 mV
XCBLN RLN XLN cap_cmim w=10u l=3.985u
XCBHP RHP XHP cap_cmim w=10u l=5.05u
* CBH = 0.5 CA + 1.5 %, 76.97 fF: the first decision comes while the plates' step still settles
XCBHN RHN XHN cap_cmim w=10u l=5.05u

* ---- reset of the comparator nodes at VREFN while PH1E is high --------------------------------------
XSLP XLP PH1E VREFN VSS sg13_lv_nmos w=0.5u l=0.13u
* minimum NMOS: 0.78 V of drive at 1.08 V, ~0.1 fC alike on both nodes of a pair
XSLN XLN PH1E VREFN VSS sg13_lv_nmos w=0.5u l=0.13u
XSHP XHP PH1E VREFN VSS sg13_lv_nmos w=0.5u l=0.13u
XSHN XHN PH1E VREFN VSS sg13_lv_nmos w=0.5u l=0.13u

* ---- reference plates: P side VREFP -> VREFN, N side VREFN -> VREFP at PH2's rise ---------------------
XIPN P2B PH2 VSS   VSS sg13_lv_nmos w=0.5u l=0.13u
* eight switch gates, ~12 fF
XIPP P2B PH2 VDD   VDD sg13_lv_pmos w=1u   l=0.13u
XPLP RLP PH2 VREFP VDD sg13_lv_pmos w=2u   l=0.13u
* P side at VREFP while PH2 is low: ~1.5 kOhm, ~0.1 ns
XPHP RHP PH2 VREFP VDD sg13_lv_pmos w=2u   l=0.13u
XNLP RLP PH2 VREFN VSS sg13_lv_nmos w=1u   l=0.13u
* P side at VREFN while PH2 is high
XNHP RHP PH2 VREFN VSS sg13_lv_nmos w=1u   l=0.13u
XNLN RLN P2B VREFN VSS sg13_lv_nmos w=1u   l=0.13u
* N side at VREFN while PH2 is low
XNHN RHN P2B VREFN VSS sg13_lv_nmos w=1u   l=0.13u
XPLN RLN P2B VREFP VDD sg13_lv_pmos w=2u   l=0.13u
* N side at VREFP while PH2 is high
XPHN RHN P2B VREFP VDD sg13_lv_pmos w=2u   l=0.13u

* ---- wiring, estimated: 1 fF + 0.5 fF a terminal ---------------------------------------------------
CWVOP   VOP   VSS 2f
CWVON   VON   VSS 2f
CWVREFP VREFP VSS 3f
CWVREFN VREFN VSS 5f
CWPH1E  PH1E  VSS 3f
CWPH2   PH2   VSS 4f
CWXLP   XLP   VSS 2.5f
CWXLN   XLN   VSS 2.5f
CWXHP   XHP   VSS 2.5f
CWXHN   XHN   VSS 2.5f
CWRLP   RLP   VSS 2.5f
CWRLN   RLN   VSS 2.5f
CWRHP   RHP   VSS 2.5f
CWRHN   RHN   VSS 2.5f
CWP2B   P2B   VSS 4f
.ends det_frontend
