* ==================================================================================================
* replica.spice : the main amplifier slowed by krep, and its detector
* ==================================================================================================

.subckt replica T285P T285N VREFP VCM VREFN PH1 PH1E PH2 DSTB DSTB2 REP_EN
+ CODE3 CODE2 CODE1 CODE0 IB1R IB2R VBCM_R VB3NR VB3PR SETTLED VDD VSS
* Each cycle it samples the +-285 mV taps with D = +1, so its residue steps to 0.54 V, the main's
* full-scale step.

* ---- time scale ------------------------------------------------------------------------------------
* Every capacitance the loop sees is krep times the main's. The main's figures scaled (tt, code 7):
*   O1   45 fF of devices, 26 fF of wiring
*   X    40 fF of devices, 77 fF of wiring
*   SUM  65 fF besides Cs and Cf
*   OUT  200 fF of next-stage load and ~80 fF of its own; the detector puts ~125 fF on each output
.param krep  = 1.4
.param kx    = {krep - 1}
.param cwo1  = {kx*26f}
.param cwx   = {kx*77f}
.param csum  = {kx*57f}
.param cout  = {krep*(200f + 80f) - 80f - 125f}

* ---- blocks --------------------------------------------------------------------------------------
XPG PH1   PH1E  PH2   DSTB  DSTB2 REP_EN RPH1  RPH1E RPH2 RDSTB RDSTB2 VDD VSS phase_gate
XMD T285P T285N RSUMP RSUMN ROUTP ROUTN  VREFP VREFN RPH1 RPH1E RPH2   VDD VSS mdac_rep   krep={krep}
XRA RSUMP RSUMN ROUTP ROUTN RPH2 RPH1 CODE3 CODE2 CODE1 CODE0 RVCMFB IB1R IB2R VB3NR VB3PR
+ RO1P RO1N RXP RXN VDD VSS ringamp
XCM ROUTP ROUTN RVCMFB VCM VBCM_R RPH1 RPH2 VDD VSS cmfb
XDET ROUTP ROUTN VREFP VREFN RPH1E RPH2 RDSTB RDSTB2 REP_EN SETTLED VDD VSS detector

* ---- output load, less what the replica already carries ----------------------------------------------
XCLP ROUTP VSS cap_cmim w={sqrt(cout/1.5m)} l={sqrt(cout/1.5m)}
XCLN ROUTN VSS cap_cmim w={sqrt(cout/1.5m)} l={sqrt(cout/1.5m)}

* ---- summing nodes, so the feedback factor is the main's -----------------------------------------------
XDSP RSUMP VSS VSS VSS sg13_lv_nmos w={kx*12u} l=0.13u ng=2
* drain dummy of the top-plate switch
XDSN RSUMN VSS VSS VSS sg13_lv_nmos w={kx*12u} l=0.13u ng=2
XCSP RSUMP VSS cap_cmim w={sqrt(csum/1.5m)} l={sqrt(csum/1.5m)}
* the ringamp's input behind its coupling capacitor, and the wiring
XCSN RSUMN VSS cap_cmim w={sqrt(csum/1.5m)} l={sqrt(csum/1.5m)}

* ---- stage-1 outputs ----------------------------------------------------------------------------
* Dummies of the kinds on O1 at 1.9 times a kx copy, because plain copies miss O1's Miller part
* (measured on 16 um sources, within 15 % at the four corners); the wiring's share is cap_cmim.
XO1DNP RO1P VSS  VSS VSS sg13_lv_nmos w={1.9*kx*8u}  l=0.13u ng=4
XO1DPP RO1P VDD  VDD VDD sg13_lv_pmos w={1.9*kx*24u} l=0.5u  ng=8
XO1GNP VSS  RO1P VSS VSS sg13_lv_nmos w={1.9*kx*8u}  l=0.13u ng=4
XO1WP RO1P VSS cap_cmim w={sqrt(cwo1/1.5m)} l={sqrt(cwo1/1.5m)}
XO1DNN RO1N VSS  VSS VSS sg13_lv_nmos w={1.9*kx*8u}  l=0.13u ng=4
XO1DPN RO1N VDD  VDD VDD sg13_lv_pmos w={1.9*kx*24u} l=0.5u  ng=8
XO1GNN VSS  RO1N VSS VSS sg13_lv_nmos w={1.9*kx*8u}  l=0.13u ng=4
XO1WN RO1N VSS cap_cmim w={sqrt(cwo1/1.5m)} l={sqrt(cwo1/1.5m)}

* ---- stage-2 outputs ----------------------------------------------------------------------------
* Drain dummies at 3.2 times a kx copy, for X's Miller part
XXDNP RXP VSS VSS VSS sg13_lv_nmos w={3.2*kx*8u}  l=0.13u ng=4
XXDPP RXP VDD VDD VDD sg13_lv_pmos w={3.2*kx*24u} l=0.5u  ng=8
XXWP RXP VSS cap_cmim w={sqrt(cwx/1.5m)} l={sqrt(cwx/1.5m)}
XXDNN RXN VSS VSS VSS sg13_lv_nmos w={3.2*kx*8u}  l=0.13u ng=4
XXDPN RXN VDD VDD VDD sg13_lv_pmos w={3.2*kx*24u} l=0.5u  ng=8
XXWN RXN VSS cap_cmim w={sqrt(cwx/1.5m)} l={sqrt(cwx/1.5m)}

* ---- wiring between the blocks ----------------------------------------------------------------------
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
