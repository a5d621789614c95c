* ==================================================================================================
* mainpath.spice : the main signal path (parent)
* ==================================================================================================

.subckt mainpath VINP VINN OUTP OUTN VREFP VREFN VCM T75P T75N PH1 PS PH2
+ CODE3 CODE2 CODE1 CODE0 IB1 IB2 VBCM VB3N VB3P DP DN DV VDD VSS

XSUB VINP VINN T75P T75N PE DP DN DV VDD VSS subadc
XMD VINP VINN SUMP SUMN OUTP OUTN VREFP VCM VREFN DP DN DV PH1 PS PH2 PE VDD VSS mdac
XRA SUMP SUMN OUTP OUTN PH2 PH1 CODE3 CODE2 CODE1 CODE0 VCMFB IB1 IB2 VB3N VB3P O1P O1N XP XN VDD VSS ringamp
XCM OUTP OUTN VCMFB VCM VBCM PH1 PH2 VDD VSS cmfb

* ---- wiring, estimated: 5 fF on every net that joins two blocks ----------------------------------
CWVINP  VINP  VSS 5f
CWVINN  VINN  VSS 5f
CWPE    PE    VSS 5f
CWDP    DP    VSS 5f
CWDN    DN    VSS 5f
CWDV    DV    VSS 5f
CWSUMP  SUMP  VSS 5f
CWSUMN  SUMN  VSS 5f
CWOUTP  OUTP  VSS 5f
CWOUTN  OUTN  VSS 5f
CWVCM   VCM   VSS 5f
CWVCMFB VCMFB VSS 5f
CWPH1   PH1   VSS 5f
CWPS    PS    VSS 5f
CWPH2   PH2   VSS 5f
.ends mainpath
