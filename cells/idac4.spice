* ==================================================================================================
* idac4.spice : bias DAC of the ringamp's stages 1 and 2
* ==================================================================================================
.subckt idac4 CODE3 CODE2 CODE1 CODE0 REP_EN IREF IB1M IB2M VBCM_M IB1R IB2R VBCM_R VDD VSS

* ---- input diode ---------------------------------------------------------------------------------
* I1pin = (code + 7) Iu and I2pin = I1pin/2, Iu = Iref/2 (5 uA at tt; 5.8 uA in the idac4 bench, whose
* pins sit at VDD - 0.5 V). Every group has one source switch sized to its current, so each drops the
* same ~2 mV as the diode's own switch XSD and the drops cancel in the ratio.
XND   IREF   IREF   SD    VSS  sg13_lv_nmos w=16u l=2u ng=32
* four 4u/2u units at Iref: Iu1 = 2.5 uA at tt; moderate inversion leaves every output saturated at
* 0.25 V, and L = 2u keeps the current within a few % from 0.25 to 0.7 V at the pin
XSD   SD     VDD    VSS   VSS  sg13_lv_nmos w=4u l=0.13u ng=2

* ---- main group switches -------------------------------------------------------------------------
XSMU  SMU    VDD    VSS   VSS  sg13_lv_nmos w=28u l=0.13u ng=14
* 2u per 5 uA of group current, the density of XSD
XSM0  SM0    CODE0  VSS   VSS  sg13_lv_nmos w=4u l=0.13u ng=2
XSM1  SM1    CODE1  VSS   VSS  sg13_lv_nmos w=8u l=0.13u ng=4
XSM2  SM2    CODE2  VSS   VSS  sg13_lv_nmos w=16u l=0.13u ng=8
XSM3  SM3    CODE3  VSS   VSS  sg13_lv_nmos w=32u l=0.13u ng=16

* ---- IB1M: (code + 7) units ----------------------------------------------------------------------
XN1U  IB1M   IREF   SMU   VSS  sg13_lv_nmos w=56u l=2u ng=112
* always-on group, 7 units: code 0 lies above tt's low settling window (5-6 Iu, a zero crossing of the
* main's error) and below ss_hot's best current (9 Iu), and ss_cold's (17 Iu) falls at code 10
XN10  IB1M   IREF   SM0   VSS  sg13_lv_nmos w=8u l=2u ng=16
* unit 8u/2u, Iu = 2 Iu1 (was Iu1): steps of 4 to 11 % of the current
XN11  IB1M   IREF   SM1   VSS  sg13_lv_nmos w=16u l=2u ng=32
XN12  IB1M   IREF   SM2   VSS  sg13_lv_nmos w=32u l=2u ng=64
XN13  IB1M   IREF   SM3   VSS  sg13_lv_nmos w=64u l=2u ng=128

* ---- IB2M: (code + 7) half units -----------------------------------------------------------------
XN2U  IB2M   IREF   SMU   VSS  sg13_lv_nmos w=28u l=2u ng=56
XN20  IB2M   IREF   SM0   VSS  sg13_lv_nmos w=4u l=2u ng=8
XN21  IB2M   IREF   SM1   VSS  sg13_lv_nmos w=8u l=2u ng=16
XN22  IB2M   IREF   SM2   VSS  sg13_lv_nmos w=16u l=2u ng=32
XN23  IB2M   IREF   SM3   VSS  sg13_lv_nmos w=32u l=2u ng=64

* ---- VBCM_M copy: (code + 7) half units ----------------------------------------------------------
XNCU  PCM    IREF   SMU   VSS  sg13_lv_nmos w=28u l=2u ng=56
XNC0  PCM    IREF   SM0   VSS  sg13_lv_nmos w=4u l=2u ng=8
XNC1  PCM    IREF   SM1   VSS  sg13_lv_nmos w=8u l=2u ng=16
XNC2  PCM    IREF   SM2   VSS  sg13_lv_nmos w=16u l=2u ng=32
XNC3  PCM    IREF   SM3   VSS  sg13_lv_nmos w=32u l=2u ng=64

* ---- VBCM_M: PMOS mirror 2:1 into the steering copy ----------------------------------------------
XPCD  PCM    PCM    VDD   VDD  sg13_lv_pmos w=12u l=1u ng=12
* 12u (was 4u): VSG ~0.5 V at I1pin/2 = 60 uA, the top code at tt, so the DAC copy keeps ~0.5 V
XPCO  VBCM_M PCM    VDD   VDD  sg13_lv_pmos w=6u l=1u ng=6
XNCM  VBCM_M VBCM_M VSS   VSS  sg13_lv_nmos w=0.5u l=0.5u ng=1
* the ringamp's steering device (1u/0.5u at I1pin/2) at half size and current: VBCM is the VCMFB at which
* stage 1 carries its share

* ---- replica gate line GR ------------------------------------------------------------------------
* The replica's branches are the main's devices at the main's currents. REP_EN low pulls GR to VSS and
* lifts the group node SRE to VDD, so no switch sits in the main's paths.
XRI1  REB    REP_EN VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u
XRI2  REB    REP_EN VDD   VDD  sg13_lv_pmos w=1u l=0.13u
XRP   GR     REP_EN IREF  VSS  sg13_lv_nmos w=2u l=0.13u
* off one inverter delay before the pull-down turns on, so GR never pulls IREF down
XRK   GR     REB    VSS   VSS  sg13_lv_nmos w=1u l=0.13u

* ---- replica group switches ----------------------------------------------------------------------
XSRU  SRU    VDD    SRE   VSS  sg13_lv_nmos w=28u l=0.13u ng=14
XSR0  SR0    CODE0  SRE   VSS  sg13_lv_nmos w=4u l=0.13u ng=2
XSR1  SR1    CODE1  SRE   VSS  sg13_lv_nmos w=8u l=0.13u ng=4
XSR2  SR2    CODE2  SRE   VSS  sg13_lv_nmos w=16u l=0.13u ng=8
XSR3  SR3    CODE3  SRE   VSS  sg13_lv_nmos w=32u l=0.13u ng=16
XSRE  SRE    REP_EN VSS   VSS  sg13_lv_nmos w=384u l=0.13u ng=192
* carries every replica branch: 240 uA at the top code at tt for ~1 mV, so the replica's outputs sit
* 0.3 % (code 0) to 1.1 % (code 15) below the main's (idac4 bench)
XSRH  SRE    REP_EN VDD   VDD  sg13_lv_pmos w=0.5u l=0.13u
* SRE at VDD while REP_EN is low: every replica mirror sees V_GS = -V(pin) (30 nA of leakage at ff,
* 1.08 V, 125 C with SRE near VSS)

* ---- IB1R: the main's IB1M -----------------------------------------------------------------------
XR1U  IB1R   GR     SRU   VSS  sg13_lv_nmos w=56u l=2u ng=112
XR10  IB1R   GR     SR0   VSS  sg13_lv_nmos w=8u l=2u ng=16
XR11  IB1R   GR     SR1   VSS  sg13_lv_nmos w=16u l=2u ng=32
XR12  IB1R   GR     SR2   VSS  sg13_lv_nmos w=32u l=2u ng=64
XR13  IB1R   GR     SR3   VSS  sg13_lv_nmos w=64u l=2u ng=128

* ---- IB2R: the main's IB2M -----------------------------------------------------------------------
XR2U  IB2R   GR     SRU   VSS  sg13_lv_nmos w=28u l=2u ng=56
XR20  IB2R   GR     SR0   VSS  sg13_lv_nmos w=4u l=2u ng=8
XR21  IB2R   GR     SR1   VSS  sg13_lv_nmos w=8u l=2u ng=16
XR22  IB2R   GR     SR2   VSS  sg13_lv_nmos w=16u l=2u ng=32
XR23  IB2R   GR     SR3   VSS  sg13_lv_nmos w=32u l=2u ng=64

* ---- VBCM_R copy: the main's VBCM copy -----------------------------------------------------------
XRCU  PCR    GR     SRU   VSS  sg13_lv_nmos w=28u l=2u ng=56
XRC0  PCR    GR     SR0   VSS  sg13_lv_nmos w=4u l=2u ng=8
XRC1  PCR    GR     SR1   VSS  sg13_lv_nmos w=8u l=2u ng=16
XRC2  PCR    GR     SR2   VSS  sg13_lv_nmos w=16u l=2u ng=32
XRC3  PCR    GR     SR3   VSS  sg13_lv_nmos w=32u l=2u ng=64

* ---- VBCM_R --------------------------------------------------------------------------------------
XPRD  PCR    PCR    VDD   VDD  sg13_lv_pmos w=12u l=1u ng=12
XPRO  VBCM_R PCR    VDD   VDD  sg13_lv_pmos w=6u l=1u ng=6
XNCR  VBCM_R VBCM_R VSS   VSS  sg13_lv_nmos w=0.5u l=0.5u ng=1

* ---- bias-line decoupling ------------------------------------------------------------------------
* 500 fF from each ringamp mirror line to VDD: the lines move with the CM of O1 and X and cost the CM
* loop ~18 deg at ss -40 C without it; the replica's lines carry the same, its bias being the main's
XDC1M IB1M   VDD  cap_cmim w=18.25u l=18.25u
XDC2M IB2M   VDD  cap_cmim w=18.25u l=18.25u
XDC1R IB1R   VDD  cap_cmim w=18.25u l=18.25u
XDC2R IB2R   VDD  cap_cmim w=18.25u l=18.25u

* ---- wiring
* wiring (estimate: 1 fF + 0.5 fF a device terminal)
CWCODE0   CODE0   VSS 2f
CWCODE1   CODE1   VSS 2f
CWCODE2   CODE2   VSS 2f
CWCODE3   CODE3   VSS 2f
CWGR      GR      VSS 9.5f
CWIB1M    IB1M    VSS 4f
CWIB1R    IB1R    VSS 4f
CWIB2M    IB2M    VSS 4f
CWIB2R    IB2R    VSS 4f
CWIREF    IREF    VSS 10f
CWPCM     PCM     VSS 5f
CWPCR     PCR     VSS 5f
CWREB     REB     VSS 2.5f
CWREP_EN  REP_EN  VSS 3.5f
CWSD      SD      VSS 2f
CWSM0     SM0     VSS 3f
CWSM1     SM1     VSS 3f
CWSM2     SM2     VSS 3f
CWSM3     SM3     VSS 3f
CWSMU     SMU     VSS 3f
CWSR0     SR0     VSS 3f
CWSR1     SR1     VSS 3f
CWSR2     SR2     VSS 3f
CWSR3     SR3     VSS 3f
CWSRE     SRE     VSS 4.5f
CWSRU     SRU     VSS 3f
CWVBCM_M  VBCM_M  VSS 2.5f
CWVBCM_R  VBCM_R  VSS 2.5f
.ends idac4
