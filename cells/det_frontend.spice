* ==================================================================================================
* det_frontend.spice : capacitive window subtraction of the settling detector
* ==================================================================================================
.subckt det_frontend VOP VON VREFP VREFN PH1E PH2 XLP XLN XHP XHN VDD VSS

* ---- subtraction capacitors (cap_cmim: 1.5 fF/um^2 and 0.04 fF/um of edge) -------------------------
* Each comparator node takes CA from a replica output and CB from its own reference plate. The plates
* swap at PH2's rise, so a pair crosses at Vd = 2 CB/CA x (VREFP - VREFN): 0.48 V for CBL = 0.4 CA (low
* edge, XLP/XLN) and 0.60 V for CBH = 0.5 CA (high edge, XHP/XHN). Gate capacitance does not enter,
* because at a threshold both nodes of a pair sit at the same voltage.
XCALP VOP XLP cap_cmim w=10u l=10u
* CA, 151.6 fF: the gain from Vd to a comparator's input is CA/(CA + CB + Cgate) ~ 0.67-0.7, so the
* comparator's offset counts 1.4-1.5 times at the edge; sigma of each CB/CA ratio ~0.2 % (< 1.2 mV)
XCALN VON XLN cap_cmim w=10u l=10u
XCAHP VOP XHP cap_cmim w=10u l=10u
XCAHN VON XHN cap_cmim w=10u l=10u
XCBLP RLP XLP cap_cmim w=10u l=3.985u
* CBL = 0.4 CA + 0.37 %: l = 3.985u gives 60.90 fF with its edge term (edge 481.8 mV by the ratio): the
* comparators kick each other through VOP/VON (the far one's input pair swings its drains apart), which
* widens the window by ~2 mV low and ~3.6 mV high at tt (detector bench, 8 mismatch samples: mean edge
* errors -1.8 and +4.5 mV at l = 3.97u/4.975u, +0.2 and +0.9 mV here)
XCBLN RLN XLN cap_cmim w=10u l=3.985u
XCBHP RHP XHP cap_cmim w=10u l=5.05u
* CBH = 0.5 CA + 1.5 %: l = 5.05u gives 76.97 fF (edge 609.3 mV by the ratio). With the first decision
* at 3T/4 - 0.9 ns the drive is still recovering from the plates' step while the comparators integrate,
* and at l = 4.945u the high edge read -8.8 mV at tt and -16.3 mV at ss_cold (detector bench, dev run)
XCBHN RHN XHN cap_cmim w=10u l=5.05u

* ---- reset of the comparator nodes at VREFN while PH1E is high --------------------------------------
* VREFN is a fixed common mode for the PMOS comparators while the replica's outputs reset to VCM
XSLP XLP PH1E VREFN VSS sg13_lv_nmos w=0.5u l=0.13u
* NMOS passes 0.3 V with 0.78 V of drive at 1.08 V; minimum size: ~0.1 fC of charge on ~0.25 pF, alike
* on both nodes of a pair
XSLN XLN PH1E VREFN VSS sg13_lv_nmos w=0.5u l=0.13u
XSHP XHP PH1E VREFN VSS sg13_lv_nmos w=0.5u l=0.13u
XSHN XHN PH1E VREFN VSS sg13_lv_nmos w=0.5u l=0.13u

* ---- reference plates: P side VREFP -> VREFN, N side VREFN -> VREFP at PH2's rise ---------------------
* The plates only ever sit at VREFP (a PMOS passes it) or VREFN (an NMOS), each with 0.78 V of drive at
* 1.08 V. Plates switched to VCM through transmission gates barely moved at ss -40 C and shrank both
* edges by 40-100 mV, and plates on the ladder's T240 taps drew ~2 uA a tap and moved the low edge by
* -18 mV (dev runs). Each edge has its own plates, because a shared plate carried one comparator's kick
* into the other's nodes (dev run).
XIPN P2B PH2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* PH2 inverter: drives eight switch gates (~12 fF)
XIPP P2B PH2 VDD VDD sg13_lv_pmos w=1u l=0.13u
XPLP RLP PH2 VREFP VDD sg13_lv_pmos w=2u l=0.13u
* P-side plates at VREFP while PH2 is low (PMOS, 0.78 V of drive): ~1.5 kOhm with <= 76 fF, ~0.1 ns
XPHP RHP PH2 VREFP VDD sg13_lv_pmos w=2u l=0.13u
XNLP RLP PH2 VREFN VSS sg13_lv_nmos w=1u l=0.13u
* P-side plates at VREFN while PH2 is high (NMOS): settled long before the first strobe ~4 ns later
XNHP RHP PH2 VREFN VSS sg13_lv_nmos w=1u l=0.13u
XNLN RLN P2B VREFN VSS sg13_lv_nmos w=1u l=0.13u
* N-side plates at VREFN while PH2 is low
XNHN RHN P2B VREFN VSS sg13_lv_nmos w=1u l=0.13u
XPLN RLN P2B VREFP VDD sg13_lv_pmos w=2u l=0.13u
* N-side plates at VREFP while PH2 is high
XPHN RHN P2B VREFP VDD sg13_lv_pmos w=2u l=0.13u

* ---- wiring, estimated: 1 fF + 0.5 fF a device terminal on the node ------------------------------
CWVOP     VOP     VSS  2f
CWVON     VON     VSS  2f
CWVREFP   VREFP   VSS  3f
CWVREFN   VREFN   VSS  5f
CWPH1E    PH1E    VSS  3f
CWPH2     PH2     VSS  4f
CWXLP     XLP     VSS  2.5f
CWXLN     XLN     VSS  2.5f
CWXHP     XHP     VSS  2.5f
CWXHN     XHN     VSS  2.5f
CWRLP     RLP     VSS  2.5f
CWRLN     RLN     VSS  2.5f
CWRHP     RHP     VSS  2.5f
CWRHN     RHN     VSS  2.5f
CWP2B     P2B     VSS  4f
.ends det_frontend
