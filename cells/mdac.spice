* mdac: flip-around 1.5-bit MDAC of gain two, fully differential
*
* PH1: the bottom plates of Cs and Cf track VINP/VINN; PH1E holds the summing nodes (top plates) at VCM
* and its fall samples them (bottom-plate sampling: PH1E falls 0.15 ns before PH1).
* PH2: Cf's bottom plate goes to the output (flip-around), Cs's bottom plate waits, floating, until the
* sub-ADC's decision-valid flag DV rises (review R10), then goes to VREFP, VCM or VREFN by D:
*   D = +1 (DP): P side to VREFP, N side to VREFN;  D = -1 (DN): the reverse;  D = 0: both to VCM.
* Residue: V(OUTP,OUTN) = 2 V(VINP,VINN) - D (VREFP - VREFN).
* Switches: NMOS to VREFN (0.3 V), PMOS to VREFP (0.9 V), transmission gates where the level is mid-rail.
* The phases come in at logic level and are buffered here from VDD (their drive counts in the supply).
*
.subckt mdac VINP VINN SUMP SUMN OUTP OUTN VREFP VCM VREFN DP DN DV PH1 PH1E PH2 VDD VSS

* ---- capacitors: 200 fF each (Cs = Cf), top plate on the summing node ---------------------------
XCSP  SUMP BSP cap_cmim w=11.55u l=11.55u
* Cs, P side: 200 fF sets kT/C (~2.8e-8 V^2 at 125 C with Cf) and the gain ratio; sigma(Cs/Cf) ~ 0.12 %
XCFP  SUMP BFP cap_cmim w=11.55u l=11.55u
* Cf, P side: equal to Cs for a gain of two
XCSN  SUMN BSN cap_cmim w=11.55u l=11.55u
XCFN  SUMN BFN cap_cmim w=11.55u l=11.55u

* ---- phase buffers: two inverters each, so the switch gates see clean edges from VDD --------------
XP1AN P1B PH1 VSS VSS sg13_lv_nmos w=1u l=0.13u
* first inverter: small, loads the bench's phase lightly
XP1AP P1B PH1 VDD VDD sg13_lv_pmos w=2u l=0.13u
XP1BN P1 P1B VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4
* second inverter: drives ~120 fF of sampling-switch gates in ~50 ps
XP1BP P1 P1B VDD VDD sg13_lv_pmos w=16u l=0.13u ng=8
XP1CN P1X P1 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4
* complement for the PMOS halves of the sampling gates
XP1CP P1X P1 VDD VDD sg13_lv_pmos w=16u l=0.13u ng=8
XPEAN PEB PH1E VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* PH1E: first inverter
XPEAP PEB PH1E VDD VDD sg13_lv_pmos w=1u l=0.13u
XPEBN PE PEB VSS VSS sg13_lv_nmos w=2u l=0.13u
* drives the two top-plate switches (~40 fF)
XPEBP PE PEB VDD VDD sg13_lv_pmos w=4u l=0.13u
XP2AN P2B PH2 VSS VSS sg13_lv_nmos w=1u l=0.13u
* PH2: its complement drives the flip switches' PMOS halves, and it gates the reference decode
XP2AP P2B PH2 VDD VDD sg13_lv_pmos w=2u l=0.13u
XP2BN P2 P2B VSS VSS sg13_lv_nmos w=2u l=0.13u
XP2BP P2 P2B VDD VDD sg13_lv_pmos w=4u l=0.13u

* ---- sampling switches (PH1): transmission gates, input 0.3-0.9 V --------------------------------
XSIPN BSP P1 VINP VSS sg13_lv_nmos w=16u l=0.13u ng=8
* Cs input switch, NMOS half: with the PMOS half ~300 Ohm worst over 0.3-0.9 V at tt (switches bench);
* tau ~ 0.2 ns with the 400 fF it samples through the top-plate switch
XSIPP BSP P1X VINP VDD sg13_lv_pmos w=32u l=0.13u ng=16
* Cs input switch, PMOS half: twice the NMOS for the mobility ratio
XFIPN BFP P1 VINP VSS sg13_lv_nmos w=16u l=0.13u ng=8
XFIPP BFP P1X VINP VDD sg13_lv_pmos w=32u l=0.13u ng=16
XSINN BSN P1 VINN VSS sg13_lv_nmos w=16u l=0.13u ng=8
XSINP BSN P1X VINN VDD sg13_lv_pmos w=32u l=0.13u ng=16
XFINN BFN P1 VINN VSS sg13_lv_nmos w=16u l=0.13u ng=8
XFINP BFN P1X VINN VDD sg13_lv_pmos w=32u l=0.13u ng=16

* ---- top-plate switches (PH1E): summing nodes to VCM --------------------------------------------
XTPN  SUMP PE VCM VSS sg13_lv_nmos w=8u l=0.13u ng=4
* ~600 Ohm: in series with the input switch while Cs + Cf (400 fF) track the input; larger adds
* summing-node capacitance (lower feedback factor) and charge
XTPP  SUMP PEB VCM VDD sg13_lv_pmos w=16u l=0.13u ng=8
XTNN  SUMN PE VCM VSS sg13_lv_nmos w=8u l=0.13u ng=4
XTNP  SUMN PEB VCM VDD sg13_lv_pmos w=16u l=0.13u ng=8

* ---- flip switches (PH2): Cf bottom plate to the output --------------------------------------------
XFOPN BFP P2 OUTP VSS sg13_lv_nmos w=8u l=0.13u ng=4
* in the feedback path: ~600 Ohm with Cf's 200 fF is a zero at ~1.3 GHz, far above the loop's unity gain
XFOPP BFP P2B OUTP VDD sg13_lv_pmos w=16u l=0.13u ng=8
XFONN BFN P2 OUTN VSS sg13_lv_nmos w=8u l=0.13u ng=4
XFONP BFN P2B OUTN VDD sg13_lv_pmos w=16u l=0.13u ng=8

* ---- reference decode (PH2 and DV) ----------------------------------------------------------------
* G = PH2 & DV; Z = !(DP | DN); A = G & DP; B = G & DN; C = G & Z (and complements AB, BB, CB)
XGA1  GB P2 GX VSS sg13_lv_nmos w=1u l=0.13u
* NAND2(P2, DV): logic-size devices
XGA2  GX DV VSS VSS sg13_lv_nmos w=1u l=0.13u
XGA3  GB P2 VDD VDD sg13_lv_pmos w=1u l=0.13u
XGA4  GB DV VDD VDD sg13_lv_pmos w=1u l=0.13u
XGI1  G GB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XGI2  G GB VDD VDD sg13_lv_pmos w=1u l=0.13u
XZO1  Z DP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* NOR2(DP, DN)
XZO2  Z DN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XZO3  Z DP ZX VDD sg13_lv_pmos w=2u l=0.13u
XZO4  ZX DN VDD VDD sg13_lv_pmos w=2u l=0.13u
XAA1  AB G AX VSS sg13_lv_nmos w=1u l=0.13u
* NAND2(G, DP) -> AB, then A
XAA2  AX DP VSS VSS sg13_lv_nmos w=1u l=0.13u
XAA3  AB G VDD VDD sg13_lv_pmos w=1u l=0.13u
XAA4  AB DP VDD VDD sg13_lv_pmos w=1u l=0.13u
XAI1  A AB VSS VSS sg13_lv_nmos w=1u l=0.13u
XAI2  A AB VDD VDD sg13_lv_pmos w=2u l=0.13u
XBA1  BB G BX VSS sg13_lv_nmos w=1u l=0.13u
* NAND2(G, DN) -> BB, then B
XBA2  BX DN VSS VSS sg13_lv_nmos w=1u l=0.13u
XBA3  BB G VDD VDD sg13_lv_pmos w=1u l=0.13u
XBA4  BB DN VDD VDD sg13_lv_pmos w=1u l=0.13u
XBI1  B BB VSS VSS sg13_lv_nmos w=1u l=0.13u
XBI2  B BB VDD VDD sg13_lv_pmos w=2u l=0.13u
XCA1  CB G CX VSS sg13_lv_nmos w=1u l=0.13u
* NAND2(G, Z) -> CB, then C
XCA2  CX Z VSS VSS sg13_lv_nmos w=1u l=0.13u
XCA3  CB G VDD VDD sg13_lv_pmos w=1u l=0.13u
XCA4  CB Z VDD VDD sg13_lv_pmos w=1u l=0.13u
XCI1  C CB VSS VSS sg13_lv_nmos w=1u l=0.13u
XCI2  C CB VDD VDD sg13_lv_pmos w=2u l=0.13u

* ---- reference switches: Cs bottom plates --------------------------------------------------------
XRPP  BSP AB VREFP VDD sg13_lv_pmos w=12u l=0.13u ng=6
* P side to VREFP when D = +1: PMOS passes 0.9 V; ~200 Ohm, tau ~ 50 ps with Cs in series with the rest
XRPN  BSP B VREFN VSS sg13_lv_nmos w=6u l=0.13u ng=3
* P side to VREFN when D = -1: NMOS passes 0.3 V
XRPCN BSP C VCM VSS sg13_lv_nmos w=6u l=0.13u ng=3
* P side to VCM when D = 0: transmission gate for 0.6 V
XRPCP BSP CB VCM VDD sg13_lv_pmos w=12u l=0.13u ng=6
XRNP  BSN BB VREFP VDD sg13_lv_pmos w=12u l=0.13u ng=6
* N side to VREFP when D = -1
XRNN  BSN A VREFN VSS sg13_lv_nmos w=6u l=0.13u ng=3
* N side to VREFN when D = +1
XRNCN BSN C VCM VSS sg13_lv_nmos w=6u l=0.13u ng=3
XRNCP BSN CB VCM VDD sg13_lv_pmos w=12u l=0.13u ng=6
.ends mdac
