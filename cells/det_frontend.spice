* det_frontend: capacitive subtraction of both window edges for the settling detector
*
* Four comparator nodes: XLP/XLN (low edge, 0.48 V) and XHP/XHN (high edge, 0.60 V). Each takes one cap
* CA from a replica output (VOP or VON) and one cap CB from a reference plate (RLP/RLN, RHP/RHN). In the
* replica's reset (PH1E) the four nodes are held at VREFN (0.3 V, a fixed common mode for the PMOS
* comparators) while the replica's outputs are reset to VCM and the plates sit at VCM. In the amplify
* phase (PH2) the P-side plates step to VREFN and the N-side plates to VREFP, so
*     V(XLP) - V(XLN) = [CA (V(VOP) - V(VON)) - CBL (VREFP - VREFN)] / Ctot,  zero at Vd = CBL/CA x 0.6 V
*     V(XHP) - V(XHN) = [CA (V(VOP) - V(VON)) - CBH (VREFP - VREFN)] / Ctot,  zero at Vd = CBH/CA x 0.6 V
* With CBH = CA and CBL = 0.8 CA the edges are 0.60 and 0.48 V: capacitor RATIOS times the reference
* span, with no dependence on gate capacitance (at a threshold both nodes of a pair sit at the same
* voltage). The plates draw their charge from the stiff references VREFP/VREFN/VCM, not from ladder taps
* (plates on the T240 taps drew ~2 uA a tap and moved the low edge by ~-18 mV in a dev run).
* The replica's output common mode moves both nodes of a pair alike (rejected by the two-input
* comparator); the comparator's kick is common mode, shared between CA (to the replica's ~0.4 pF output)
* and CB (to a plate held by a switch), so little reaches the replica and almost none differentially.
* Ports: VOP VON (replica outputs) VREFP VREFN VCM (references) PH1E PH2 (replica's gated phases)
* XLP XLN XHP XHN (to the comparators) VDD VSS.

.subckt det_frontend VOP VON VREFP VREFN VCM PH1E PH2 XLP XLN XHP XHN VDD VSS

* ---- subtraction capacitors (cap_cmim: 1.5 fF/um^2 and 0.04 fF/um of edge) -------------------------
XCALP VOP XLP cap_cmim w=10u l=10u
* CA, 151.6 fF: ~4x the comparator's gate, so its node follows the replica's difference at ~0.48;
* sigma of each CA/CB ratio ~0.15 % (< 1 mV at an edge)
XCALN VON XLN cap_cmim w=10u l=10u
XCAHP VOP XHP cap_cmim w=10u l=10u
XCAHN VON XHN cap_cmim w=10u l=10u
XCBLP RLP XLP cap_cmim w=10u l=7.99u
* CBL = 0.8 CA: l = 7.99u gives 121.29 fF with its edge term, CBL/CA = 0.8001 (edge 480.0 mV)
XCBLN RLN XLN cap_cmim w=10u l=7.99u
XCBHP RHP XHP cap_cmim w=10u l=10u
* CBH = CA: edge 600 mV
XCBHN RHN XHN cap_cmim w=10u l=10u

* ---- reset of the comparator nodes at VREFN while PH1E is high --------------------------------------
XSLP XLP PH1E VREFN VSS sg13_lv_nmos w=0.5u l=0.13u
* NMOS passes 0.3 V with 0.78 V of drive at 1.08 V; minimum size: ~0.1 fC of charge on ~0.3 pF, alike
* on both nodes of a pair
XSLN XLN PH1E VREFN VSS sg13_lv_nmos w=0.5u l=0.13u
XSHP XHP PH1E VREFN VSS sg13_lv_nmos w=0.5u l=0.13u
XSHN XHN PH1E VREFN VSS sg13_lv_nmos w=0.5u l=0.13u

* ---- reference plates, one pair per edge: VCM while PH2 is low; VREFN (P side), VREFP (N side) while high
* (one pair per edge: a plate shared by both edges carried one comparator's kick into the other's
* nodes and flipped its second decision in a dev run)
XIPN P2B PH2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* PH2 inverter: drives twelve switch gates (~15 fF)
XIPP P2B PH2 VDD VDD sg13_lv_pmos w=1u l=0.13u
XVLPN RLP P2B VCM VSS sg13_lv_nmos w=1u l=0.13u
* plate to VCM: transmission gate (0.6 V at 1.08 V); ~2 kOhm with ~0.13 pF of plate, settled in ns
XVLPP RLP PH2 VCM VDD sg13_lv_pmos w=2u l=0.13u
XVLNN RLN P2B VCM VSS sg13_lv_nmos w=1u l=0.13u
XVLNP RLN PH2 VCM VDD sg13_lv_pmos w=2u l=0.13u
XVHPN RHP P2B VCM VSS sg13_lv_nmos w=1u l=0.13u
XVHPP RHP PH2 VCM VDD sg13_lv_pmos w=2u l=0.13u
XVHNN RHN P2B VCM VSS sg13_lv_nmos w=1u l=0.13u
XVHNP RHN PH2 VCM VDD sg13_lv_pmos w=2u l=0.13u
XTLP RLP PH2 VREFN VSS sg13_lv_nmos w=2u l=0.13u
* P plates to VREFN (0.3 V): NMOS alone, 0.78 V of drive; ~1 kOhm, settled long before the first strobe
XTHP RHP PH2 VREFN VSS sg13_lv_nmos w=2u l=0.13u
XTLN RLN P2B VREFP VDD sg13_lv_pmos w=4u l=0.13u
* N plates to VREFP (0.9 V): PMOS alone, twice the width for the same ~1 kOhm
XTHN RHN P2B VREFP VDD sg13_lv_pmos w=4u l=0.13u
.ends det_frontend
