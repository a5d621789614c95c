* ==================================================================================================
* stage.spice : the whole first stage (parent, included by decks)
* ==================================================================================================
* Bias: cgm_bias -> IREF -> idac4 -> main (IB1M, IB2M, VBCM_M) and replica (IB1R, IB2R, VBCM_R);
* VB3N/VB3P to the main's switch bank, VB3NR/VB3PR to the replica's. The replica's SETTLED goes to the
* search logic (the bench's), which returns CODE3..0 and REP_EN.
.subckt stage VINP VINN OUTP OUTN VREFP VREFN VCM PH1 PH1E PH2 DSTB DSTB2
+ CODE3 CODE2 CODE1 CODE0 REP_EN SETTLED DP DN DV VDD VSS
XLAD VREFP VREFN T75P T75N T285P T285N T240P T240N VDD VSS ref_ladder
XBIA IREF VB3N VB3P VB3NR VB3PR VDD VSS cgm_bias
XDAC CODE3 CODE2 CODE1 CODE0 REP_EN IREF IB1M IB2M VBCM_M IB1R IB2R VBCM_R VDD VSS idac4
XMP  VINP VINN OUTP OUTN VREFP VREFN VCM T75P T75N PH1 PH1E PH2
+ CODE3 CODE2 CODE1 CODE0 IB1M IB2M VBCM_M VB3N VB3P DP DN DV VDD VSS mainpath
XREP T285P T285N VREFP VCM VREFN PH1 PH1E PH2 DSTB DSTB2 REP_EN
+ CODE3 CODE2 CODE1 CODE0 IB1R IB2R VBCM_R VB3NR VB3PR SETTLED VDD VSS replica
.ends stage
