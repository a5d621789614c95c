* detector (parent, included by decks): the replica's settling window, checked at the DSTB rise.
* Low edge: VOP - VON > T240P - T240N (0.48 V);  high edge: VOP - VON < VREFP - VREFN (0.60 V).
* SETTLED = both; each strongarm_det latches its decision, so SETTLED holds until the next DSTB decision.
.subckt detector VOP VON T240P T240N VREFP VREFN DSTB SETTLED VDD VSS
* low-edge comparator: Q = 1 when Vd > 0.48 V
XCLO VOP VON T240P T240N DSTB LOK QBLO VDD VSS strongarm_det
* high-edge comparator: QB = 1 when Vd < 0.60 V
XCHI VOP VON VREFP VREFN DSTB QHI HOK VDD VSS strongarm_det
XLOG LOK HOK SETTLED VDD VSS det_logic
.ends detector
