* ==================================================================================================
* mdac.spice : flip-around 1.5-bit MDAC of gain two
* ==================================================================================================
* Residue: V(OUTP,OUTN) = 2 V(VINP,VINN) - D (VREFP - VREFN). The VCM port is kept for the block's
* port list and unused inside.
.subckt mdac VINP VINN SUMP SUMN OUTP OUTN VREFP VCM VREFN DP DN DV PH1 PH1E PH2 PE VDD VSS

* ---- capacitors: Cs = Csa + Csb = Cf = 200 fF a side, 100 fF units, top plates on the summing node ---
* In PH2, Cs's half-plates float until DV rises (R10) and then go to the references by D: both halves
* to VREFP on the P side and to VREFN on the N side for D = +1, the reverse for D = -1, and for D = 0
* Csa to VREFP and Csb to VREFN on each side, whose mean is VCM, so no switch passes mid-rail (R23)
XCSPA SUMP BSPA cap_cmim w=8.165u l=8.165u
* Csa, P side: one 100 fF unit; 200 fF a side sets kT/C (~2.8e-8 V^2 at 125 C) and the gain ratio
XCSPB SUMP BSPB cap_cmim w=8.165u l=8.165u
* Csb, P side: Csa's twin, so that D = 0 (Csa to VREFP, Csb to VREFN) gives VCM by charge
XCFPA SUMP BFP cap_cmim w=8.165u l=8.165u
* Cf, P side: two units like Cs, for a gain of two set by unit count (perimeters match)
XCFPB SUMP BFP cap_cmim w=8.165u l=8.165u
XCSNA SUMN BSNA cap_cmim w=8.165u l=8.165u
XCSNB SUMN BSNB cap_cmim w=8.165u l=8.165u
XCFNA SUMN BFN cap_cmim w=8.165u l=8.165u
XCFNB SUMN BFN cap_cmim w=8.165u l=8.165u

* ---- phase buffers: PH1 -> P1B (boosters' CKB) -> P1 (boosters' CK); PH1E -> PE; PH2 -> P2B -> P2 ---
* PE, the buffered PH1E, samples (bottom-plate: PH1E falls 0.15 ns before PH1) and is brought out to
* clock the sub-ADC, so that its comparators fire only once the top-plate switches are off (R37)
XP1AN P1B PH1 VSS VSS sg13_lv_nmos w=1u l=0.13u
* first inverter: P1B is the input boosters' CKB; it rises before P1 falls, so each booster grounds its
* bottom plate as its gate starts to fall (turn-off in ~0.15 ns, XM3's V_DS within VDD; bootsw)
XP1AP P1B PH1 VDD VDD sg13_lv_pmos w=2u l=0.13u
XP1BN P1 P1B VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3
* P1: clocks the two input boosters and takes their gate charge (~2 x 130 fC) as they turn off
XP1BP P1 P1B VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4
XPEAN PEB PH1E VSS VSS sg13_lv_nmos w=1u l=0.13u
* PH1E: first inverter
XPEAP PEB PH1E VDD VDD sg13_lv_pmos w=2u l=0.13u
XPEBN PE PEB VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3
* PE: drives the two 12 um top-plate switches (~50 fF) with a ~40 ps fall, the sampling edge
XPEBP PE PEB VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4
XP2AN P2B PH2 VSS VSS sg13_lv_nmos w=1u l=0.13u
* PH2: first inverter; P2B is the flip boosters' CKB (as P1B)
XP2AP P2B PH2 VDD VDD sg13_lv_pmos w=2u l=0.13u
XP2BN P2 P2B VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3
* P2: clocks the two flip boosters and gates the reference decode
XP2BP P2 P2B VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4

* ---- sampling switches (PH1): bootstrapped NMOS, input 0.3-0.9 V ----------------------------------
XBIP  VINP GIP P1 P1B VDD VSS bootsw
* P-side input booster: one for the three switches that share VINP
XSIPA BSPA GIP VINP VSS sg13_lv_nmos w=8u l=0.13u ng=4
* Csa input switch: V_GS ~0.94 V at 1.08 V: <= 220 Ohm over 0.3-0.9 V at every corner (switches bench;
* row 300 Ohm); Ron x 100 fF ~ 20 ps against ~9.5 ns of tracking
XSIPB BSPB GIP VINP VSS sg13_lv_nmos w=8u l=0.13u ng=4
* Csb input switch: as XSIPA
XFIP  BFP GIP VINP VSS sg13_lv_nmos w=8u l=0.13u ng=4
* Cf input switch: as XSIPA
XBIN  VINN GIN P1 P1B VDD VSS bootsw
* N-side input booster
XSINA BSNA GIN VINN VSS sg13_lv_nmos w=8u l=0.13u ng=4
XSINB BSNB GIN VINN VSS sg13_lv_nmos w=8u l=0.13u ng=4
XFIN  BFN GIN VINN VSS sg13_lv_nmos w=8u l=0.13u ng=4

* ---- top-plate switches (PH1E): summing nodes to VREFN ----------------------------------------------
* VREFN is a level an NMOS passes with VDD - 0.3 V of drive, and the ringamp is AC-coupled, so the summing
* nodes' DC level is free. At the start of PH2 the switches' turn-off charge (~-0.2 V, common mode) and
* the first swing (+-0.15 V) take them briefly to -0.1 .. +0.5 V, within a junction's forward drop of
* the rails (main-path bench, tt).
XTP   SUMP PE VREFN VSS sg13_lv_nmos w=12u l=0.13u ng=6
* V_GS = VDD - 0.3 V (0.78 V at 1.08 V): ~230 Ohm at ss, -40 C; its channel charge (~7 fC at tt) goes
* half to the summing node when PE falls, common mode to first order (both sides alike)
XTN   SUMN PE VREFN VSS sg13_lv_nmos w=12u l=0.13u ng=6

* ---- flip switches (PH2): Cf bottom plate to the output, bootstrapped from the output ----------------
XBFP  OUTP GFP P2 P2B VDD VSS bootsw
* P-side flip booster: its gate tracks OUTP (reset to VCM in PH1, so the boost starts at mid-rail); it
* takes ~20 fC from OUTP as PH2 starts, and ~35 fC as PH2 ends (after the next stage has sampled)
XFOP  BFP GFP OUTP VSS sg13_lv_nmos w=8u l=0.13u ng=4
* in the feedback path: <= 190 Ohm at every corner over 0.3-0.9 V; with Cf's 200 fF a ~40 ps lag
XBFN  OUTN GFN P2 P2B VDD VSS bootsw
XFON  BFN GFN OUTN VSS sg13_lv_nmos w=8u l=0.13u ng=4

* ---- reference decode (PH2 and DV) ----------------------------------------------------------------
* G = P2 & DV; products G&DP, G&DN, G&!DP, G&!DN, each as NAND (..B, to PMOS) and AND (to NMOS)
XGA1  GB P2 GX VSS sg13_lv_nmos w=1u l=0.13u
* NAND2(P2, DV): logic-size devices
XGA2  GX DV VSS VSS sg13_lv_nmos w=1u l=0.13u
XGA3  GB P2 VDD VDD sg13_lv_pmos w=1u l=0.13u
XGA4  GB DV VDD VDD sg13_lv_pmos w=1u l=0.13u
XGI1  G GB VSS VSS sg13_lv_nmos w=1u l=0.13u
* G: drives four NAND2 inputs
XGI2  G GB VDD VDD sg13_lv_pmos w=2u l=0.13u
XDPI1 DPB DP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* DP inverter
XDPI2 DPB DP VDD VDD sg13_lv_pmos w=1u l=0.13u
XDNI1 DNB DN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* DN inverter
XDNI2 DNB DN VDD VDD sg13_lv_pmos w=1u l=0.13u
XKA1  K1B G K1X VSS sg13_lv_nmos w=2u l=0.13u
* K1 = G & DP: NAND2 (drives a 20 um PMOS gate, ~35 fF) and inverter (drives a 12 um NMOS)
XKA2  K1X DP VSS VSS sg13_lv_nmos w=2u l=0.13u
XKA3  K1B G VDD VDD sg13_lv_pmos w=2u l=0.13u
XKA4  K1B DP VDD VDD sg13_lv_pmos w=2u l=0.13u
XKI1  K1 K1B VSS VSS sg13_lv_nmos w=2u l=0.13u
XKI2  K1 K1B VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XLA1  K2B G K2X VSS sg13_lv_nmos w=2u l=0.13u
* K2 = G & DN
XLA2  K2X DN VSS VSS sg13_lv_nmos w=2u l=0.13u
XLA3  K2B G VDD VDD sg13_lv_pmos w=2u l=0.13u
XLA4  K2B DN VDD VDD sg13_lv_pmos w=2u l=0.13u
XLI1  K2 K2B VSS VSS sg13_lv_nmos w=2u l=0.13u
XLI2  K2 K2B VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XMA1  K3B G K3X VSS sg13_lv_nmos w=2u l=0.13u
* K3 = G & !DP
XMA2  K3X DPB VSS VSS sg13_lv_nmos w=2u l=0.13u
XMA3  K3B G VDD VDD sg13_lv_pmos w=2u l=0.13u
XMA4  K3B DPB VDD VDD sg13_lv_pmos w=2u l=0.13u
XMI1  K3 K3B VSS VSS sg13_lv_nmos w=2u l=0.13u
XMI2  K3 K3B VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XNA1  K4B G K4X VSS sg13_lv_nmos w=2u l=0.13u
* K4 = G & !DN
XNA2  K4X DNB VSS VSS sg13_lv_nmos w=2u l=0.13u
XNA3  K4B G VDD VDD sg13_lv_pmos w=2u l=0.13u
XNA4  K4B DNB VDD VDD sg13_lv_pmos w=2u l=0.13u
XNI1  K4 K4B VSS VSS sg13_lv_nmos w=2u l=0.13u
XNI2  K4 K4B VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2

* ---- reference switches: Cs half-plates (on only while G = PH2 & DV) --------------------------------
XRPAP BSPA K4B VREFP VDD sg13_lv_pmos w=20u l=0.13u ng=10
* P side, Csa to VREFP for D = +1 or 0 (G & !DN): V_GS = -0.9 V, ~210 Ohm at ss, 125 C (worst)
XRPAN BSPA K2 VREFN VSS sg13_lv_nmos w=12u l=0.13u ng=6
* P side, Csa to VREFN for D = -1 (G & DN): V_GS = VDD - 0.3 V, ~235 Ohm at ss, -40 C (worst)
XRPBP BSPB K1B VREFP VDD sg13_lv_pmos w=20u l=0.13u ng=10
* P side, Csb to VREFP for D = +1 (G & DP)
XRPBN BSPB K3 VREFN VSS sg13_lv_nmos w=12u l=0.13u ng=6
* P side, Csb to VREFN for D = -1 or 0 (G & !DP)
XRNAP BSNA K3B VREFP VDD sg13_lv_pmos w=20u l=0.13u ng=10
* N side, Csa to VREFP for D = -1 or 0 (G & !DP)
XRNAN BSNA K1 VREFN VSS sg13_lv_nmos w=12u l=0.13u ng=6
* N side, Csa to VREFN for D = +1 (G & DP)
XRNBP BSNB K2B VREFP VDD sg13_lv_pmos w=20u l=0.13u ng=10
* N side, Csb to VREFP for D = -1 (G & DN)
XRNBN BSNB K4 VREFN VSS sg13_lv_nmos w=12u l=0.13u ng=6
* N side, Csb to VREFN for D = +1 or 0 (G & !DN)

* ---- wiring, estimated: 1 fF + 0.5 fF a device terminal on the node ------------------------------
* the boosters' own devices are counted in bootsw, on its pins
CWVINP    VINP    VSS  2.5f
CWVINN    VINN    VSS  2.5f
CWSUMP    SUMP    VSS  3.5f
CWSUMN    SUMN    VSS  3.5f
CWOUTP    OUTP    VSS  1.5f
CWOUTN    OUTN    VSS  1.5f
CWVREFP   VREFP   VSS  3f
CWVCM     VCM     VSS  1f
CWVREFN   VREFN   VSS  4f
CWDP      DP      VSS  3f
CWDN      DN      VSS  3f
CWDV      DV      VSS  2f
CWPH1     PH1     VSS  2f
CWPH1E    PH1E    VSS  2f
CWPH2     PH2     VSS  2f
CWPE      PE      VSS  3f
CWBSPA    BSPA    VSS  3f
CWBSPB    BSPB    VSS  3f
CWBFP     BFP     VSS  3f
CWBSNA    BSNA    VSS  3f
CWBSNB    BSNB    VSS  3f
CWBFN     BFN     VSS  3f
CWP1B     P1B     VSS  3f
CWP1      P1      VSS  2f
CWPEB     PEB     VSS  3f
CWP2B     P2B     VSS  3f
CWP2      P2      VSS  3f
CWGIP     GIP     VSS  2.5f
CWGIN     GIN     VSS  2.5f
CWGFP     GFP     VSS  1.5f
CWGFN     GFN     VSS  1.5f
CWGB      GB      VSS  3.5f
CWGX      GX      VSS  2f
CWG       G       VSS  6f
CWDPB     DPB     VSS  3f
CWDNB     DNB     VSS  3f
CWK1B     K1B     VSS  4f
CWK1X     K1X     VSS  2f
CWK1      K1      VSS  2.5f
CWK2B     K2B     VSS  4f
CWK2X     K2X     VSS  2f
CWK2      K2      VSS  2.5f
CWK3B     K3B     VSS  4f
CWK3X     K3X     VSS  2f
CWK3      K3      VSS  2.5f
CWK4B     K4B     VSS  4f
CWK4X     K4X     VSS  2f
CWK4      K4      VSS  2.5f
.ends mdac
