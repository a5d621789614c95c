* ==================================================================================================
* stage.spice : the whole first stage (parent)
* ==================================================================================================

.subckt stage VINP VINN OUTP OUTN VREFP VREFN VCM PH1 PS PH1E PH2 DSTB DSTB2
* The search logic is the bench's: SETTLED goes out, CODE3-CODE0 and REP_EN come back.
+ CODE3 CODE2 CODE1 CODE0 REP_EN SETTLED DP DN DV VDD VSS

XLAD VREFP VREFN T75P  T75N T285P T285N T240P T240N VDD  VSS   ref_ladder
XBIA IREF VB3N VB3P VB3NR VB3PR VDD VSS cgm_bias
XDAC CODE3 CODE2 CODE1 CODE0 REP_EN IREF IB1M IB2M VBCM_M IB1R IB2R VBCM_R VDD VSS idac4
XMP VINP VINN OUTP OUTN VREFP VREFN VCM T75P T75N PH1 PS PH2
+ CODE3 CODE2 CODE1 CODE0 IB1M IB2M VBCM_M VB3N VB3P DP DN DV VDD VSS mainpath
XREP T285P T285N VREFP VCM  VREFN PH1   PH1E  PH2   DSTB DSTB2 REP_EN
+ CODE3 CODE2 CODE1 CODE0 IB1R IB2R VBCM_R VB3NR VB3PR SETTLED VDD VSS replica

* ---- wiring, estimated: 5 fF on every net that joins two blocks ----------------------------------
CWVREFP  VREFP  VSS 5f
CWVREFN  VREFN  VSS 5f
CWVCM    VCM    VSS 5f
CWT75P   T75P   VSS 5f
CWT75N   T75N   VSS 5f
CWT285P  T285P  VSS 5f
CWT285N  T285N  VSS 5f
CWIREF   IREF   VSS 5f
CWVB3N   VB3N   VSS 5f
CWVB3P   VB3P   VSS 5f
CWVB3NR  VB3NR  VSS 5f
CWVB3PR  VB3PR  VSS 5f
CWIB1M   IB1M   VSS 5f
CWIB2M   IB2M   VSS 5f
CWVBCM_M VBCM_M VSS 5f
CWIB1R   IB1R   VSS 5f
CWIB2R   IB2R   VSS 5f
CWVBCM_R VBCM_R VSS 5f
CWPH1    PH1    VSS 5f
CWPS     PS     VSS 5f
CWPH1E   PH1E   VSS 5f
CWPH2    PH2    VSS 5f
CWCODE3  CODE3  VSS 5f
CWCODE2  CODE2  VSS 5f
CWCODE1  CODE1  VSS 5f
CWCODE0  CODE0  VSS 5f
CWREP_EN REP_EN VSS 5f
.ends stage
