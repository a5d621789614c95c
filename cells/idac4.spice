* ==================================================================================================
* idac4.spice : bias DAC of the ringamp's stages 1 and 2
* ==================================================================================================

.subckt idac4 CODE3 CODE2 CODE1 CODE0 REP_EN IREF IB1M IB2M VBCM_M IB1R IB2R VBCM_R VDD VSS
* I1 = (code + 7) Iu and I2 = I1/2, with Iu = Iref/2. The replica's branches are the main's
* devices at the main's currents on their own gate line GR.

* ---- input diode ---------------------------------------------------------------------------------
XND IREF IREF SD  VSS sg13_lv_nmos w=16u l=2u    ng=32
* moderate inversion: outputs saturated from 0.25 V; L = 2u holds the current within a few %
XSD SD   VDD  VSS VSS sg13_lv_nmos w=4u  l=0.13u ng=2
* copies the group switches' drop, so it cancels in the ratio

* ---- main group switches -------------------------------------------------------------------------
XSMU SMU VDD   VSS VSS sg13_lv_nmos w=28u l=0.13u ng=14
* 2u per 5 uA of group current, the density of XSD
XSM0 SM0 CODE0 VSS VSS sg13_lv_nmos w=4u  l=0.13u ng=2
XSM1 SM1 CODE1 VSS VSS sg13_lv_nmos w=8u  l=0.13u ng=4
XSM2 SM2 CODE2 VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8
XSM3 SM3 CODE3 VSS VSS sg13_lv_nmos w=32u l=0.13u ng=16

* ---- IB1M: (code + 7) units ----------------------------------------------------------------------
XN1U IB1M IREF SMU VSS sg13_lv_nmos w=56u l=2u ng=112
* 7 always-on units: ss_hot's best current (9 Iu) at code 2, ss_cold's (17 Iu) at code 10
XN10 IB1M IREF SM0 VSS sg13_lv_nmos w=8u  l=2u ng=16
* unit 8u/2u: steps of 4 to 11 % of the current
XN11 IB1M IREF SM1 VSS sg13_lv_nmos w=16u l=2u ng=32
XN12 IB1M IREF SM2 VSS sg13_lv_nmos w=32u l=2u ng=64
XN13 IB1M IREF SM3 VSS sg13_lv_nmos w=64u l=2u ng=128

* ---- IB2M: (code + 7) half units -----------------------------------------------------------------
XN2U IB2M IREF SMU VSS sg13_lv_nmos w=28u l=2u ng=56
XN20 IB2M IREF SM0 VSS sg13_lv_nmos w=4u  l=2u ng=8
XN21 IB2M IREF SM1 VSS sg13_lv_nmos w=8u  l=2u ng=16
XN22 IB2M IREF SM2 VSS sg13_lv_nmos w=16u l=2u ng=32
XN23 IB2M IREF SM3 VSS sg13_lv_nmos w=32u l=2u ng=64

* ---- VBCM_M copy: (code + 7) half units ----------------------------------------------------------
XNCU PCM IREF SMU VSS sg13_lv_nmos w=28u l=2u ng=56
XNC0 PCM IREF SM0 VSS sg13_lv_nmos w=4u  l=2u ng=8
XNC1 PCM IREF SM1 VSS sg13_lv_nmos w=8u  l=2u ng=16
XNC2 PCM IREF SM2 VSS sg13_lv_nmos w=16u l=2u ng=32
XNC3 PCM IREF SM3 VSS sg13_lv_nmos w=32u l=2u ng=64

* ---- VBCM_M: PMOS mirror 2:1 into the steering copy ----------------------------------------------
XPCD PCM    PCM    VDD VDD sg13_lv_pmos w=12u  l=1u   ng=12
* V_SG ~0.5 V at 60 uA, the top code at tt, so the DAC copy keeps ~0.5 V
XPCO VBCM_M PCM    VDD VDD sg13_lv_pmos w=6u   l=1u   ng=6
XNCM VBCM_M VBCM_M VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
* the ringamp's steering device at half size and current: VBCM is the VCMFB of a balanced stage 1

* ---- replica gate line GR ------------------------------------------------------------------------
XRI1 REB REP_EN VSS  VSS sg13_lv_nmos w=0.5u l=0.13u
XRI2 REB REP_EN VDD  VDD sg13_lv_pmos w=1u   l=0.13u
XRP  GR  REP_EN IREF VSS sg13_lv_nmos w=2u   l=0.13u
* off one inverter delay before the pull-down turns on, so GR never pulls IREF down
XRK  GR  REB    VSS  VSS sg13_lv_nmos w=1u   l=0.13u

* ---- replica group switches ----------------------------------------------------------------------
XSRU SRU VDD    SRE VSS sg13_lv_nmos w=28u  l=0.13u ng=14
XSR0 SR0 CODE0  SRE VSS sg13_lv_nmos w=4u   l=0.13u ng=2
XSR1 SR1 CODE1  SRE VSS sg13_lv_nmos w=8u   l=0.13u ng=4
XSR2 SR2 CODE2  SRE VSS sg13_lv_nmos w=16u  l=0.13u ng=8
XSR3 SR3 CODE3  SRE VSS sg13_lv_nmos w=32u  l=0.13u ng=16
XSRE SRE REP_EN VSS VSS sg13_lv_nmos w=384u l=0.13u ng=192
* every replica branch, 240 uA at the top code for ~1 mV: the replica sits 0.3-1.1 % below the main
XSRH SRE REP_EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
* SRE at VDD while REP_EN is low, because with SRE near VSS the mirrors leaked 30 nA at ff 125 C

* ---- IB1R: the main's IB1M -----------------------------------------------------------------------
XR1U IB1R GR SRU VSS sg13_lv_nmos w=56u l=2u ng=112
XR10 IB1R GR SR0 VSS sg13_lv_nmos w=8u  l=2u ng=16
XR11 IB1R GR SR1 VSS sg13_lv_nmos w=16u l=2u ng=32
XR12 IB1R GR SR2 VSS sg13_lv_nmos w=32u l=2u ng=64
XR13 IB1R GR SR3 VSS sg13_lv_nmos w=64u l=2u ng=128

* ---- IB2R: the main's IB2M -----------------------------------------------------------------------
XR2U IB2R GR SRU VSS sg13_lv_nmos w=28u l=2u ng=56
XR20 IB2R GR SR0 VSS sg13_lv_nmos w=4u  l=2u ng=8
XR21 IB2R GR SR1 VSS sg13_lv_nmos w=8u  l=2u ng=16
XR22 IB2R GR SR2 VSS sg13_lv_nmos w=16u l=2u ng=32
XR23 IB2R GR SR3 VSS sg13_lv_nmos w=32u l=2u ng=64

* ---- VBCM_R copy: the main's VBCM copy -----------------------------------------------------------
XRCU PCR GR SRU VSS sg13_lv_nmos w=28u l=2u ng=56
XRC0 PCR GR SR0 VSS sg13_lv_nmos w=4u  l=2u ng=8
XRC1 PCR GR SR1 VSS sg13_lv_nmos w=8u  l=2u ng=16
XRC2 PCR GR SR2 VSS sg13_lv_nmos w=16u l=2u ng=32
XRC3 PCR GR SR3 VSS sg13_lv_nmos w=32u l=2u ng=64

* ---- VBCM_R --------------------------------------------------------------------------------------
XPRD PCR    PCR    VDD VDD sg13_lv_pmos w=12u  l=1u   ng=12
XPRO VBCM_R PCR    VDD VDD sg13_lv_pmos w=6u   l=1u   ng=6
XNCR VBCM_R VBCM_R VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1

* ---- bias-line decoupling ------------------------------------------------------------------------
* 500 fF a line: the lines move with O1 and X's common mode and cost the CM loop ~18 deg without
XDC1M IB1M VDD cap_cmim w=18.25u l=18.25u
XDC2M IB2M VDD cap_cmim w=18.25u l=18.25u
XDC1R IB1R VDD cap_cmim w=18.25u l=18.25u
XDC2R IB2R VDD cap_cmim w=18.25u l=18.25u

* ---- wiring, estimated: 1 fF + 0.5 fF a terminal ---------------------------------------------------
CWCODE0  CODE0  VSS 2f
CWCODE1  CODE1  VSS 2f
CWCODE2  CODE2  VSS 2f
CWCODE3  CODE3  VSS 2f
CWGR     GR     VSS 9.5f
CWIB1M   IB1M   VSS 4f
CWIB1R   IB1R   VSS 4f
CWIB2M   IB2M   VSS 4f
CWIB2R   IB2R   VSS 4f
CWIREF   IREF   VSS 10f
CWPCM    PCM    VSS 5f
CWPCR    PCR    VSS 5f
CWREB    REB    VSS 2.5f
CWREP_EN REP_EN VSS 3.5f
CWSD     SD     VSS 2f
CWSM0    SM0    VSS 3f
CWSM1    SM1    VSS 3f
CWSM2    SM2    VSS 3f
CWSM3    SM3    VSS 3f
CWSMU    SMU    VSS 3f
CWSR0    SR0    VSS 3f
CWSR1    SR1    VSS 3f
CWSR2    SR2    VSS 3f
CWSR3    SR3    VSS 3f
CWSRE    SRE    VSS 4.5f
CWSRU    SRU    VSS 3f
CWVBCM_M VBCM_M VSS 2.5f
CWVBCM_R VBCM_R VSS 2.5f
.ends idac4
