* ==================================================================================================
* detector.spice : the replica's settling detector (parent)
* ==================================================================================================
.subckt detector VOP VON VREFP VREFN PH1E PH2 DSTB DSTB2 REP_EN SETTLED VDD VSS

* ---- blocks --------------------------------------------------------------------------------------
* SETTLED is high when both decisions (DSTB2, then DSTB) lie inside the window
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
