* ==================================================================================================
* core.spice : the drawn core's netlist for LVS
* ==================================================================================================
* The replica's ports carry R_. Supplies are joined in the layout (VDD in M5, VSS in M5 and through the
* substrate).
.subckt core INP INN OUTP OUTN EN AZ CODE3 CODE2 CODE1 CODE0 VCMFB IB1 IB2 VB3N VB3P O1P O1N XP XN
+ R_INP R_INN R_OUTP R_OUTN R_EN R_AZ R_CODE3 R_CODE2 R_CODE1 R_CODE0 R_VCMFB R_IB1 R_IB2 R_VB3N R_VB3P
+ R_O1P R_O1N R_XP R_XN VCM VBCM PH1 PH2 VDD VSS
XMAIN INP INN OUTP OUTN EN AZ CODE3 CODE2 CODE1 CODE0 VCMFB IB1 IB2 VB3N VB3P O1P O1N XP XN VDD VSS ringamp
XREP  R_INP R_INN R_OUTP R_OUTN R_EN R_AZ R_CODE3 R_CODE2 R_CODE1 R_CODE0 R_VCMFB R_IB1 R_IB2 R_VB3N R_VB3P
+ R_O1P R_O1N R_XP R_XN VDD VSS ringamp
XCM   OUTP OUTN VCMFB VCM VBCM PH1 PH2 VDD VSS cmfb
.ends core
