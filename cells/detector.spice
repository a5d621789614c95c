* detector (parent, included by decks): the replica's settling window, judged on its envelope.
*
* A capacitive-subtraction front end (det_frontend) feeds two two-input clocked comparators
* (strongarm_det) at a fixed common mode (review R18): low edge V(VOP,VON) > 0.8 (VREFP - VREFN) = 0.48 V,
* high edge V(VOP,VON) < VREFP - VREFN = 0.60 V, both set by capacitor ratios (reference plates swapped
* between VREFP and VREFN, never at mid-rail). Both comparators decide on
* DSTB2 and again on DSTB, 1.8 ns later (about half the replica's ringing period), centred on half
* the amplify phase (reviews R28, R32); SETTLED = both decisions inside the window, held until the
* next pair, cleared while REP_EN is low (det_logic).
* Ports: VOP VON (replica outputs) VREFP VREFN (references) PH1E PH2 DSTB DSTB2 (the replica's gated
* phases) REP_EN SETTLED VDD VSS.
.subckt detector VOP VON VREFP VREFN PH1E PH2 DSTB DSTB2 REP_EN SETTLED VDD VSS
XFE  VOP VON VREFP VREFN PH1E PH2 XLP XLN XHP XHN VDD VSS det_frontend
* low edge: XLP - XLN = k (Vd - 0.48 V); LOK = 1 when Vd > 0.48 V
XCLO XLP XLN CK CKB LOK LOB VDD VSS strongarm_det
* high edge: XHP - XHN = k (Vd - 0.60 V); HOK = 1 when Vd < 0.60 V (inputs swapped)
XCHI XHN XHP CK CKB HOK HOB VDD VSS strongarm_det
XLOG LOK HOK DSTB DSTB2 REP_EN CK CKB SETTLED VDD VSS det_logic

* ---- wiring between the blocks --------------------------------------------------------------------
CWXLP    XLP    VSS  5f
CWXLN    XLN    VSS  5f
CWXHP    XHP    VSS  5f
CWXHN    XHN    VSS  5f
CWCK     CK     VSS  5f
CWCKB    CKB    VSS  5f
CWLOK    LOK    VSS  5f
CWHOK    HOK    VSS  5f
.ends detector
