* stage (parent, included by decks): the whole first stage.
* Main path: subadc (two strongarms at +-150 mV) -> mdac (flip-around, gain two) around the main ringamp
* and its cmfb. Bias: cgm_bias (constant-Gm, its own start-up leg) -> IREF -> idac4 -> IB1M/IB2M/VBCM_M
* for the main, IB1R/IB2R/VBCM_R for the replica; VB3N/VB3P to the main's switch bank and VB3NR/VB3PR
* to the replica's.
* Calibration: the replica's SETTLED goes to the logic (cal_search, in the bench through d_cosim), which
* returns CODE<3:0> and REP_EN. The bench supplies VREFP/VREFN/VCM, the phases and the output load
* (200 fF a side of cap_cmim, the next stage's sampling capacitors).
.subckt stage VINP VINN OUTP OUTN VREFP VREFN VCM PH1 PH1E PH2 DSTB
+ CODE3 CODE2 CODE1 CODE0 REP_EN SETTLED DP DN DV VDD VSS
XLAD VREFP VREFN T75P T75N T285P T285N T240P T240N VDD VSS ref_ladder
XBIA IREF VB3N VB3P VB3NR VB3PR VDD VSS cgm_bias
XDAC CODE3 CODE2 CODE1 CODE0 REP_EN IREF IB1M IB2M VBCM_M IB1R IB2R VBCM_R VDD VSS idac4
XSUB VINP VINN T75P T75N PH1E DP DN DV VDD VSS subadc
XMD  VINP VINN SUMP SUMN OUTP OUTN VREFP VCM VREFN DP DN DV PH1 PH1E PH2 VDD VSS mdac
XRA  SUMP SUMN OUTP OUTN PH2 PH1 CODE3 CODE2 CODE1 CODE0 VCMFB IB1M IB2M VB3N VB3P VDD VSS ringamp
XCM  OUTP OUTN VCMFB VCM VBCM_M PH1 PH2 VDD VSS cmfb
XREP T285P T285N T240P T240N VREFP VCM VREFN PH1 PH1E PH2 DSTB REP_EN
+ CODE3 CODE2 CODE1 CODE0 IB1R IB2R VBCM_R VB3NR VB3PR SETTLED VDD VSS replica
.ends stage
