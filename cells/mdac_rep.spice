* ==================================================================================================
* mdac_rep.spice : the replica's lean MDAC, D fixed at +1
* ==================================================================================================
.subckt mdac_rep VINP VINN SUMP SUMN OUTP OUTN VREFP VREFN PH1 PH1E PH2 VDD VSS krep=1

* ---- capacitors: the main's, krep times larger (Csa and Csb share one bottom plate here) -------------
XCSPA SUMP BSP cap_cmim w={8.165u*sqrt(krep)} l={8.165u*sqrt(krep)}
* Cs, P side: two units of krep x 100 fF; the switches stay the main's, so their RC slows by krep too
XCSPB SUMP BSP cap_cmim w={8.165u*sqrt(krep)} l={8.165u*sqrt(krep)}
XCFPA SUMP BFP cap_cmim w={8.165u*sqrt(krep)} l={8.165u*sqrt(krep)}
* Cf, P side: two units
XCFPB SUMP BFP cap_cmim w={8.165u*sqrt(krep)} l={8.165u*sqrt(krep)}
XCSNA SUMN BSN cap_cmim w={8.165u*sqrt(krep)} l={8.165u*sqrt(krep)}
XCSNB SUMN BSN cap_cmim w={8.165u*sqrt(krep)} l={8.165u*sqrt(krep)}
XCFNA SUMN BFN cap_cmim w={8.165u*sqrt(krep)} l={8.165u*sqrt(krep)}
XCFNB SUMN BFN cap_cmim w={8.165u*sqrt(krep)} l={8.165u*sqrt(krep)}

* ---- phase buffers: as mdac -------------------------------------------------------------------------
XP1AN P1B PH1 VSS VSS sg13_lv_nmos w=1u l=0.13u
XP1AP P1B PH1 VDD VDD sg13_lv_pmos w=2u l=0.13u
XP1BN P1 P1B VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3
XP1BP P1 P1B VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4
XPEAN PEB PH1E VSS VSS sg13_lv_nmos w=1u l=0.13u
XPEAP PEB PH1E VDD VDD sg13_lv_pmos w=2u l=0.13u
XPEBN PE PEB VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3
XPEBP PE PEB VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4
XP2AN P2B PH2 VSS VSS sg13_lv_nmos w=1u l=0.13u
XP2AP P2B PH2 VDD VDD sg13_lv_pmos w=2u l=0.13u
XP2BN P2 P2B VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3
* P2: clocks the flip boosters and drives the 24 um NMOS reference switch
XP2BP P2 P2B VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4
XP2CN P2X P2 VSS VSS sg13_lv_nmos w=2u l=0.13u
* P2X: the active-low gate of the 40 um PMOS reference switch
XP2CP P2X P2 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2

* ---- sampling switches (PH1): bootstrapped, as mdac (Cs's two switches merged) ----------------------
XBIP  VINP GIP P1 P1B VDD VSS bootsw
XSIP  BSP GIP VINP VSS sg13_lv_nmos w=16u l=0.13u ng=8
* Cs input switch: the main's two 8 um half-plate switches in one
XFIP  BFP GIP VINP VSS sg13_lv_nmos w=8u l=0.13u ng=4
XBIN  VINN GIN P1 P1B VDD VSS bootsw
XSIN  BSN GIN VINN VSS sg13_lv_nmos w=16u l=0.13u ng=8
XFIN  BFN GIN VINN VSS sg13_lv_nmos w=8u l=0.13u ng=4

* ---- top-plate switches (PH1E): summing nodes to VREFN, as mdac -------------------------------------
XTP   SUMP PE VREFN VSS sg13_lv_nmos w=12u l=0.13u ng=6
XTN   SUMN PE VREFN VSS sg13_lv_nmos w=12u l=0.13u ng=6

* ---- flip switches (PH2): as mdac --------------------------------------------------------------------
XBFP  OUTP GFP P2 P2B VDD VSS bootsw
XFOP  BFP GFP OUTP VSS sg13_lv_nmos w=8u l=0.13u ng=4
XBFN  OUTN GFN P2 P2B VDD VSS bootsw
XFON  BFN GFN OUTN VSS sg13_lv_nmos w=8u l=0.13u ng=4

* ---- reference switches (PH2), D = +1 -----------------------------------------------------------------
* No decode and no D = 0 path: from PH2's rise Cs(P) goes to VREFP and Cs(N) to VREFN, the main's
* D = +1 drive with its two half-plate switches in parallel
XRP   BSP P2X VREFP VDD sg13_lv_pmos w=40u l=0.13u ng=20
* Cs(P) to VREFP: the main's two 20 um half-plate switches in one
XRN   BSN P2 VREFN VSS sg13_lv_nmos w=24u l=0.13u ng=12
* Cs(N) to VREFN: the main's two 12 um half-plate switches in one

* ---- wiring: krep times the main mdac's estimate on the same node, else 1 fF + 0.5 fF a terminal -----
CWVINP    VINP    VSS  {krep*2.5f}
CWVINN    VINN    VSS  {krep*2.5f}
CWSUMP    SUMP    VSS  {krep*3.5f}
CWSUMN    SUMN    VSS  {krep*3.5f}
CWOUTP    OUTP    VSS  {krep*1.5f}
CWOUTN    OUTN    VSS  {krep*1.5f}
CWVREFP   VREFP   VSS  {krep*3f}
CWVREFN   VREFN   VSS  {krep*4f}
CWPH1     PH1     VSS  {krep*2f}
CWPH1E    PH1E    VSS  {krep*2f}
CWPH2     PH2     VSS  {krep*2f}
CWBSP     BSP     VSS  {krep*3f}
CWBFP     BFP     VSS  {krep*3f}
CWBSN     BSN     VSS  {krep*3f}
CWBFN     BFN     VSS  {krep*3f}
CWP1B     P1B     VSS  {krep*3f}
CWP1      P1      VSS  {krep*2f}
CWPEB     PEB     VSS  {krep*3f}
CWPE      PE      VSS  {krep*3f}
CWP2B     P2B     VSS  {krep*3f}
CWP2      P2      VSS  {krep*3f}
CWP2X     P2X     VSS  {krep*2.5f}
CWGIP     GIP     VSS  {krep*2.5f}
CWGIN     GIN     VSS  {krep*2.5f}
CWGFP     GFP     VSS  {krep*1.5f}
CWGFN     GFN     VSS  {krep*1.5f}
.ends mdac_rep
