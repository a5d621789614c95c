* ==================================================================================================
* replica.spice : the main ringamp slowed by krep, with its detector
* ==================================================================================================
.subckt replica T285P T285N VREFP VCM VREFN PH1 PH1E PH2 DSTB DSTB2 REP_EN
+ CODE3 CODE2 CODE1 CODE0 IB1R IB2R VBCM_R VB3NR VB3PR SETTLED VDD VSS

* ---- time scale ------------------------------------------------------------------------------------
* krep sets every size below. The main's figures it scales (tt, code 7, operating point of the open
* ringamp in PH2, 0.8 GHz, dev run):
*   O1   45 fF of devices,  26 fF of wiring (its own 22 and G2's behind the 200 fF coupling)
*   X    40 fF of devices,  77 fF of wiring (its own 28 and the stage-3 gates' behind the 120 fF)
*   SUM  65 fF besides Cs and Cf: 8 fF of top-plate switch (its dummy below), 57 fF of ringamp input
*        behind 200 fF and wiring
*   OUT  200 fF of next-stage load and ~80 fF that the replica has as well (cmfb, flip switch and its
*        booster, stage 3, wiring); the detector's front end puts ~125 fF on each replica output.
* The wiring is the drawn core's extraction, which the ringamp cell carries once its wiring is in; on a
* ringamp without it, O1 and X here are loaded by 1.6 and 2.1 times instead of krep.
* krep = 1.4 from the cal bench's per-code tables at the four corners (krep 1.1 to 1.6 tried): above
* it the flags at ss_cold stop passing at any code, below it ff_cold passes from code 1.
.param krep  = 1.4
.param kx    = {krep - 1}
.param cwo1  = {kx*26f}
.param cwx   = {kx*77f}
.param csum  = {kx*57f}
.param cout  = {krep*(200f + 80f) - 80f - 125f}

* ---- blocks --------------------------------------------------------------------------------------
* Each cycle the replica samples the ladder's +-285 mV taps with D = +1 held, so its residue steps from
* reset to 2 x 0.57 - 0.6 = 0.54 V as the main's full-scale step does (R3). Its phases are the main's,
* gated by REP_EN with no added delay (R19).
XPG  PH1 PH1E PH2 DSTB DSTB2 REP_EN RPH1 RPH1E RPH2 RDSTB RDSTB2 VDD VSS phase_gate
XMD  T285P T285N RSUMP RSUMN ROUTP ROUTN VREFP VREFN RPH1 RPH1E RPH2 VDD VSS mdac_rep krep={krep}
XRA  RSUMP RSUMN ROUTP ROUTN RPH2 RPH1 CODE3 CODE2 CODE1 CODE0 RVCMFB IB1R IB2R VB3NR VB3PR
+ RO1P RO1N RXP RXN VDD VSS ringamp
XCM  ROUTP ROUTN RVCMFB VCM VBCM_R RPH1 RPH2 VDD VSS cmfb
XDET ROUTP ROUTN VREFP VREFN RPH1E RPH2 RDSTB RDSTB2 REP_EN SETTLED VDD VSS detector

* ---- output load: krep times the main's, less what the replica already carries ----------------------
XCLP ROUTP VSS cap_cmim w={sqrt(cout/1.5m)} l={sqrt(cout/1.5m)}
XCLN ROUTN VSS cap_cmim w={sqrt(cout/1.5m)} l={sqrt(cout/1.5m)}

* ---- summing nodes: (krep - 1) times their parasitic, so Cf/(Cs + Cf + Cp) is the main's ------------
XDSP RSUMP VSS VSS VSS sg13_lv_nmos w={kx*12u} l=0.13u ng=2
* drain dummy of the top-plate switch
XDSN RSUMN VSS VSS VSS sg13_lv_nmos w={kx*12u} l=0.13u ng=2
XCSP RSUMP VSS cap_cmim w={sqrt(csum/1.5m)} l={sqrt(csum/1.5m)}
* the ringamp's input behind its coupling capacitor, and the wiring
XCSN RSUMN VSS cap_cmim w={sqrt(csum/1.5m)} l={sqrt(csum/1.5m)}

* ---- stage-1 outputs: (krep - 1) times their own capacitance ----------------------------------------
* Dummies of the kinds on O1 (stage-1 NMOS drain, current-source drain, stage-2 and diode gates) at 1.9
* times a kx copy, because plain copies miss O1's Miller part: at kx = 0.4 they give 17.9, 19.0, 18.6
* and 20.0 fF against 18.0, 18.5, 18.7 and 17.4 fF wanted at tt, ss_cold, ff_cold and ss_hot (dev run).
* The multipliers were measured on the fourth cut's sizes (16 um current sources); the PMOS dummies now
* follow the 24 um sources. The wiring's share is cap_cmim.
XO1DNP RO1P VSS VSS VSS sg13_lv_nmos w={1.9*kx*8u} l=0.13u ng=4
XO1DPP RO1P VDD VDD VDD sg13_lv_pmos w={1.9*kx*24u} l=0.5u ng=8
XO1GNP VSS RO1P VSS VSS sg13_lv_nmos w={1.9*kx*8u} l=0.13u ng=4
XO1WP  RO1P VSS cap_cmim w={sqrt(cwo1/1.5m)} l={sqrt(cwo1/1.5m)}
XO1DNN RO1N VSS VSS VSS sg13_lv_nmos w={1.9*kx*8u} l=0.13u ng=4
XO1DPN RO1N VDD VDD VDD sg13_lv_pmos w={1.9*kx*24u} l=0.5u ng=8
XO1GNN VSS RO1N VSS VSS sg13_lv_nmos w={1.9*kx*8u} l=0.13u ng=4
XO1WN  RO1N VSS cap_cmim w={sqrt(cwo1/1.5m)} l={sqrt(cwo1/1.5m)}

* ---- stage-2 outputs: (krep - 1) times their own capacitance ----------------------------------------
* Drain dummies of stage 2's NMOS and current source at 3.2 times a kx copy, for X's Miller part: at
* kx = 0.4 they give 16.3, 16.9, 15.9 and 17.7 fF against 16.5, 15.4, 15.6 and 18.6 fF wanted (as above).
XXDNP RXP VSS VSS VSS sg13_lv_nmos w={3.2*kx*8u} l=0.13u ng=4
XXDPP RXP VDD VDD VDD sg13_lv_pmos w={3.2*kx*24u} l=0.5u ng=8
XXWP  RXP VSS cap_cmim w={sqrt(cwx/1.5m)} l={sqrt(cwx/1.5m)}
XXDNN RXN VSS VSS VSS sg13_lv_nmos w={3.2*kx*8u} l=0.13u ng=4
XXDPN RXN VDD VDD VDD sg13_lv_pmos w={3.2*kx*24u} l=0.5u ng=8
XXWN  RXN VSS cap_cmim w={sqrt(cwx/1.5m)} l={sqrt(cwx/1.5m)}

* ---- wiring between the blocks ----------------------------------------------------------------------
* wiring
CWRSUMP  RSUMP  VSS 5f
CWRSUMN  RSUMN  VSS 5f
CWROUTP  ROUTP  VSS 5f
CWROUTN  ROUTN  VSS 5f
CWRVCMFB RVCMFB VSS 5f
CWRPH1   RPH1   VSS 5f
CWRPH1E  RPH1E  VSS 5f
CWRPH2   RPH2   VSS 5f
CWRDSTB  RDSTB  VSS 5f
CWRDSTB2 RDSTB2 VSS 5f
.ends replica
