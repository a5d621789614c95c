* ==================================================================================================
* mdac.spice : flip-around 1.5-bit MDAC of gain two
* ==================================================================================================

.subckt mdac VINP VINN SUMP SUMN OUTP OUTN VREFP VCM VREFN DP DN DV PH1 PS PH2 PE VDD VSS
* VCM is not used inside: D = 0 puts Csa on VREFP and Csb on VREFN, whose mean is VCM. PE,
* the buffered PS, clocks the sub-ADC, so its comparators fire after the sample is frozen.

* ---- capacitors: Cs = Csa + Csb = Cf = 200 fF a side, 100 fF units, top plates on the summing node ---
XCSPA SUMP BSPA cap_cmim w=8.165u l=8.165u
* Csa, 100 fF: 200 fF a side sets kT/C (~2.8e-8 V^2 at 125 C)
XCSPB SUMP BSPB cap_cmim w=8.165u l=8.165u
XCFPA SUMP BFP  cap_cmim w=8.165u l=8.165u
* Cf, two units like Cs: the gain of two set by unit count
XCFPB SUMP BFP  cap_cmim w=8.165u l=8.165u
XCSNA SUMN BSNA cap_cmim w=8.165u l=8.165u
XCSNB SUMN BSNB cap_cmim w=8.165u l=8.165u
XCFNA SUMN BFN  cap_cmim w=8.165u l=8.165u
XCFNB SUMN BFN  cap_cmim w=8.165u l=8.165u

* ---- phase buffers -------------------------------------------------------------------------------
XP1AN P1B PH1  VSS VSS sg13_lv_nmos w=1u l=0.13u
* P1B, the boosters' early CKB: turn-off in ~0.15 ns
XP1AP P1B PH1  VDD VDD sg13_lv_pmos w=2u l=0.13u
XP1BN P1  P1B  VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3
* P1: two boosters' gate charge, ~2 x 130 fC
XP1BP P1  P1B  VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4
XPEAN PEB PS   VSS VSS sg13_lv_nmos w=1u l=0.13u
XPEAP PEB PS   VDD VDD sg13_lv_pmos w=2u l=0.13u
XPEBN PE  PEB  VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3
* PE, the sampling edge: ~50 fF in ~40 ps
XPEBP PE  PEB  VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4
XP2AN P2B PH2  VSS VSS sg13_lv_nmos w=1u l=0.13u
* P2B, the flip boosters' early CKB
XP2AP P2B PH2  VDD VDD sg13_lv_pmos w=2u l=0.13u
XP2BN P2  P2B  VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3
XP2BP P2  P2B  VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4

* ---- sampling switches (PH1): bootstrapped NMOS, input 0.3-0.9 V ----------------------------------
XBIP VINP GIP P1 P1B VDD VSS bootsw
* one booster for the three switches on VINP
XSIPA BSPA GIP VINP VSS sg13_lv_nmos w=8u l=0.13u ng=4
* V_GS ~0.94 V at 1.08 V: <= 220 Ohm over 0.3-0.9 V at every corner
XSIPB BSPB GIP VINP VSS sg13_lv_nmos w=8u l=0.13u ng=4
XFIP  BFP  GIP VINP VSS sg13_lv_nmos w=8u l=0.13u ng=4
XBIN VINN GIN P1 P1B VDD VSS bootsw
XSINA BSNA GIN VINN VSS sg13_lv_nmos w=8u l=0.13u ng=4
XSINB BSNB GIN VINN VSS sg13_lv_nmos w=8u l=0.13u ng=4
XFIN  BFN  GIN VINN VSS sg13_lv_nmos w=8u l=0.13u ng=4

* ---- top-plate switches (PS): summing nodes to VREFN ----------------------------------------------
XTP SUMP PE VREFN VSS sg13_lv_nmos w=12u l=0.13u ng=6
* ~230 Ohm at ss -40 C; its ~7 fC of channel charge is common mode
XTN SUMN PE VREFN VSS sg13_lv_nmos w=12u l=0.13u ng=6

* ---- flip switches (PH2), bootstrapped from the output ------------------------------------------------
XBFP OUTP GFP P2 P2B VDD VSS bootsw
* takes ~20 fC from OUTP as PH2 starts and ~35 fC after the next stage has sampled
XFOP BFP GFP OUTP VSS sg13_lv_nmos w=8u l=0.13u ng=4
* <= 190 Ohm at every corner: a ~40 ps lag with Cf
XBFN OUTN GFN P2 P2B VDD VSS bootsw
XFON BFN GFN OUTN VSS sg13_lv_nmos w=8u l=0.13u ng=4

* ---- reference decode: G = P2 & DV, K1-K4 = G & (DP, DN, !DP, !DN) ------------------------------
XGA1  GB  P2  GX  VSS sg13_lv_nmos w=1u   l=0.13u
XGA2  GX  DV  VSS VSS sg13_lv_nmos w=1u   l=0.13u
XGA3  GB  P2  VDD VDD sg13_lv_pmos w=1u   l=0.13u
XGA4  GB  DV  VDD VDD sg13_lv_pmos w=1u   l=0.13u
XGI1  G   GB  VSS VSS sg13_lv_nmos w=1u   l=0.13u
XGI2  G   GB  VDD VDD sg13_lv_pmos w=2u   l=0.13u
XDPI1 DPB DP  VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XDPI2 DPB DP  VDD VDD sg13_lv_pmos w=1u   l=0.13u
XDNI1 DNB DN  VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XDNI2 DNB DN  VDD VDD sg13_lv_pmos w=1u   l=0.13u
XKA1  K1B G   K1X VSS sg13_lv_nmos w=2u   l=0.13u
* NAND2 on a 20 um PMOS gate (~35 fF), inverter on a 12 um NMOS
XKA2  K1X DP  VSS VSS sg13_lv_nmos w=2u   l=0.13u
XKA3  K1B G   VDD VDD sg13_lv_pmos w=2u   l=0.13u
XKA4  K1B DP  VDD VDD sg13_lv_pmos w=2u   l=0.13u
XKI1  K1  K1B VSS VSS sg13_lv_nmos w=2u   l=0.13u
XKI2  K1  K1B VDD VDD sg13_lv_pmos w=4u   l=0.13u ng=2
XLA1  K2B G   K2X VSS sg13_lv_nmos w=2u   l=0.13u
XLA2  K2X DN  VSS VSS sg13_lv_nmos w=2u   l=0.13u
XLA3  K2B G   VDD VDD sg13_lv_pmos w=2u   l=0.13u
XLA4  K2B DN  VDD VDD sg13_lv_pmos w=2u   l=0.13u
XLI1  K2  K2B VSS VSS sg13_lv_nmos w=2u   l=0.13u
XLI2  K2  K2B VDD VDD sg13_lv_pmos w=4u   l=0.13u ng=2
XMA1  K3B G   K3X VSS sg13_lv_nmos w=2u   l=0.13u
XMA2  K3X DPB VSS VSS sg13_lv_nmos w=2u   l=0.13u
XMA3  K3B G   VDD VDD sg13_lv_pmos w=2u   l=0.13u
XMA4  K3B DPB VDD VDD sg13_lv_pmos w=2u   l=0.13u
XMI1  K3  K3B VSS VSS sg13_lv_nmos w=2u   l=0.13u
XMI2  K3  K3B VDD VDD sg13_lv_pmos w=4u   l=0.13u ng=2
XNA1  K4B G   K4X VSS sg13_lv_nmos w=2u   l=0.13u
XNA2  K4X DNB VSS VSS sg13_lv_nmos w=2u   l=0.13u
XNA3  K4B G   VDD VDD sg13_lv_pmos w=2u   l=0.13u
XNA4  K4B DNB VDD VDD sg13_lv_pmos w=2u   l=0.13u
XNI1  K4  K4B VSS VSS sg13_lv_nmos w=2u   l=0.13u
XNI2  K4  K4B VDD VDD sg13_lv_pmos w=4u   l=0.13u ng=2

* ---- reference switches, on while G is high ---------------------------------------------------------
XRPAP BSPA K4B VREFP VDD sg13_lv_pmos w=20u l=0.13u ng=10
* ~210 Ohm at ss 125 C
XRPAN BSPA K2  VREFN VSS sg13_lv_nmos w=12u l=0.13u ng=6
* ~235 Ohm at ss -40 C
XRPBP BSPB K1B VREFP VDD sg13_lv_pmos w=20u l=0.13u ng=10
XRPBN BSPB K3  VREFN VSS sg13_lv_nmos w=12u l=0.13u ng=6
XRNAP BSNA K3B VREFP VDD sg13_lv_pmos w=20u l=0.13u ng=10
XRNAN BSNA K1  VREFN VSS sg13_lv_nmos w=12u l=0.13u ng=6
XRNBP BSNB K2B VREFP VDD sg13_lv_pmos w=20u l=0.13u ng=10
XRNBN BSNB K4  VREFN VSS sg13_lv_nmos w=12u l=0.13u ng=6

* ---- wiring, estimated: 1 fF + 0.5 fF a terminal, the boosters' in bootsw ----------------------------
CWVINP  VINP  VSS 2.5f
CWVINN  VINN  VSS 2.5f
CWSUMP  SUMP  VSS 3.5f
CWSUMN  SUMN  VSS 3.5f
CWOUTP  OUTP  VSS 1.5f
CWOUTN  OUTN  VSS 1.5f
CWVREFP VREFP VSS 3f
CWVCM   VCM   VSS 1f
CWVREFN VREFN VSS 4f
CWDP    DP    VSS 3f
CWDN    DN    VSS 3f
CWDV    DV    VSS 2f
CWPH1   PH1   VSS 2f
CWPS    PS    VSS 2f
CWPH2   PH2   VSS 2f
CWPE    PE    VSS 3f
CWBSPA  BSPA  VSS 3f
CWBSPB  BSPB  VSS 3f
CWBFP   BFP   VSS 3f
CWBSNA  BSNA  VSS 3f
CWBSNB  BSNB  VSS 3f
CWBFN   BFN   VSS 3f
CWP1B   P1B   VSS 3f
CWP1    P1    VSS 2f
CWPEB   PEB   VSS 3f
CWP2B   P2B   VSS 3f
CWP2    P2    VSS 3f
CWGIP   GIP   VSS 2.5f
CWGIN   GIN   VSS 2.5f
CWGFP   GFP   VSS 1.5f
CWGFN   GFN   VSS 1.5f
CWGB    GB    VSS 3.5f
CWGX    GX    VSS 2f
CWG     G     VSS 6f
CWDPB   DPB   VSS 3f
CWDNB   DNB   VSS 3f
CWK1B   K1B   VSS 4f
CWK1X   K1X   VSS 2f
CWK1    K1    VSS 2.5f
CWK2B   K2B   VSS 4f
CWK2X   K2X   VSS 2f
CWK2    K2    VSS 2.5f
CWK3B   K3B   VSS 4f
CWK3X   K3X   VSS 2f
CWK3    K3    VSS 2.5f
CWK4B   K4B   VSS 4f
CWK4X   K4X   VSS 2f
CWK4    K4    VSS 2.5f
.ends mdac
