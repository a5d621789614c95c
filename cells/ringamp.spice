* ringamp: fully differential three-stage ring amplifier with a code-scaled stage-2 CMOS-switch resistor
*
* Stage 1: pseudo-differential NMOS inverters, each loaded by a PMOS current source that mirrors IB1
*   (I1/2 a side, I1 = 8 x the pin current), AC-coupled from the summing nodes. While EN is low each
*   NMOS is auto-zeroed (gate tied to drain), so stage 1 rests at its own balance and no stacked tail
*   needs headroom at 1.08 V. VCMFB steers the common mode through two small NMOS devices that draw
*   current from the stage-1 outputs (the common-mode loop).
* Stage 2: per side, an NMOS inverter loaded by a PMOS current source that mirrors IB2 (I2 = 8 x the pin
*   current = I1/2; a PMOS input device under that source would add gate load and no transconductance),
*   with a bank of unit CMOS switches between its drains A (drives the stage-3 PMOS) and B (drives the
*   stage-3 NMOS). code + 1 units are on, so the current per unit, and with it the dead zone
*   A - B, stays put as the code steps I2 (review R1). Switch gates get VB3N/VB3P through a local
*   RC filter (review R6); EN acts on the switch gates only.
* Stage 3: output inverters; with the bank open (EN low) A rises and B falls, so stage 3 is off.
*
* Per-side current at code c: I1/2 = I2 = (c + 1) x 10 uA; stage 3 sits in its dead zone when settled.
*
.subckt ringamp INP INN OUTP OUTN EN AZ CODE3 CODE2 CODE1 CODE0 VCMFB IB1 IB2 VB3N VB3P VDD VSS

* ---- bias mirrors --------------------------------------------------------------------------------
XMB1  IB1 IB1 VDD VDD sg13_lv_pmos w=2u l=0.5u
* diode for I1: 2.5-40 uA at the pin; L = 0.5 um for mirror accuracy and output resistance
XMT1P O1P IB1 VDD VDD sg13_lv_pmos w=8u l=0.5u ng=4
* stage-1 current source, INP side: 4 x the diode -> I1/2 = 10-160 uA
XMT1N O1N IB1 VDD VDD sg13_lv_pmos w=8u l=0.5u ng=4
* stage-1 current source, INN side: its own instance (matched pair, mismatched independently)
XMB2  IB2 IB2 VDD VDD sg13_lv_pmos w=2u l=0.5u
* diode for I2: 1.25-20 uA at the pin, same unit as XMB1
XMT2P AP IB2 VDD VDD sg13_lv_pmos w=16u l=0.5u ng=8
* stage-2 current source, INP side: 8 x the diode -> I2 = I1/2 = 10-160 uA into node A
XMT2N AN IB2 VDD VDD sg13_lv_pmos w=16u l=0.5u ng=8
* stage-2 current source, INN side: as XMT2P

* ---- stage 1 --------------------------------------------------------------------------------------
XCNP  INP GNP cap_cmim w=8.2u l=8.2u
* 100 fF coupling to the NMOS gate: ~10x the gate, so the signal loses < 10%
XCNN  INN GNN cap_cmim w=8.2u l=8.2u
XM1NP O1P GNP VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
* stage-1 NMOS, INP side: minimum L for speed; with XDLP, the stage-2 NMOS's width at the same current,
* so the auto-zeroed O1 is stage 2's trip point
XDLP  O1P O1P VSS VSS sg13_lv_nmos w=0.7u l=0.13u
* diode load, INP side: holds stage-1 gain near 4 and puts P1 at gm/C (~5x higher than a current-source
* load); below 0.7u the loop rang at mid codes (design notes)
XM1NN O1N GNN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XDLN  O1N O1N VSS VSS sg13_lv_nmos w=0.7u l=0.13u
XMCP  O1P VCMFB VSS VSS sg13_lv_nmos w=1u l=0.5u
* CM steering, INP side: VCMFB draws ~1/8 of I1/2 from O1; small against XM1NP so the CM loop is slower than the DM loop
XMCN  O1N VCMFB VSS VSS sg13_lv_nmos w=1u l=0.5u
* CM steering, INN side: its own instance, mismatched independently of XMCP

* auto-zero while AZ (PH1) is high: each NMOS gate tied to its drain, so O1 rests at V_GS for I1/2 (the
* stage-2 trip point) and the coupling capacitor stores the summing node's offset from it. AZ falls before
* EN rises, so the summing nodes' step at the start of the amplify phase reaches the gates whole.
XIZ1N AZB AZ VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* AZ inverter: drives two small switch gates
XIZ1P AZB AZ VDD VDD sg13_lv_pmos w=1u l=0.13u
XSGNP GNP AZ O1P VSS sg13_lv_nmos w=0.5u l=0.13u
* auto-zero switch, NMOS side of a transmission gate: levels near 0.5-0.65 V; small for low charge injection
XSGQP GNP AZB O1P VDD sg13_lv_pmos w=0.5u l=0.13u
XSGNN GNN AZ O1N VSS sg13_lv_nmos w=0.5u l=0.13u
XSGQN GNN AZB O1N VDD sg13_lv_pmos w=0.5u l=0.13u

* ---- stage 2 --------------------------------------------------------------------------------------
XM2NP BP O1P VSS VSS sg13_lv_nmos w=4.7u l=0.13u ng=2
* stage-2 NMOS, INP side: the stage-1 NMOS's size and current, so it trips at the auto-zeroed O1
XM2NN BN O1N VSS VSS sg13_lv_nmos w=4.7u l=0.13u ng=2

* switch bank: unit = NMOS 0.5u/0.13u + PMOS 1u/0.13u, 10 uA a unit; groups of 1 (always), 1, 2, 4, 8
XSNAP AP GNA BP VSS sg13_lv_nmos w=0.5u l=0.13u
* always-on unit, INP side: the code-0 resistor
XSPAP AP GPA BP VDD sg13_lv_pmos w=1u l=0.13u
XSN0P AP GN0 BP VSS sg13_lv_nmos w=0.5u l=0.13u
XSP0P AP GP0 BP VDD sg13_lv_pmos w=1u l=0.13u
XSN1P AP GN1 BP VSS sg13_lv_nmos w=1u l=0.13u ng=2
XSP1P AP GP1 BP VDD sg13_lv_pmos w=2u l=0.13u ng=2
XSN2P AP GN2 BP VSS sg13_lv_nmos w=2u l=0.13u ng=4
XSP2P AP GP2 BP VDD sg13_lv_pmos w=4u l=0.13u ng=4
XSN3P AP GN3 BP VSS sg13_lv_nmos w=4u l=0.13u ng=8
XSP3P AP GP3 BP VDD sg13_lv_pmos w=8u l=0.13u ng=8
XSNAN AN GNA BN VSS sg13_lv_nmos w=0.5u l=0.13u
XSPAN AN GPA BN VDD sg13_lv_pmos w=1u l=0.13u
XSN0N AN GN0 BN VSS sg13_lv_nmos w=0.5u l=0.13u
XSP0N AN GP0 BN VDD sg13_lv_pmos w=1u l=0.13u
XSN1N AN GN1 BN VSS sg13_lv_nmos w=1u l=0.13u ng=2
XSP1N AN GP1 BN VDD sg13_lv_pmos w=2u l=0.13u ng=2
XSN2N AN GN2 BN VSS sg13_lv_nmos w=2u l=0.13u ng=4
XSP2N AN GP2 BN VDD sg13_lv_pmos w=4u l=0.13u ng=4
XSN3N AN GN3 BN VSS sg13_lv_nmos w=4u l=0.13u ng=8
XSP3N AN GP3 BN VDD sg13_lv_pmos w=8u l=0.13u ng=8

* ---- stage 3 --------------------------------------------------------------------------------------
XM3PP OUTP AP VDD VDD sg13_lv_pmos w=2u l=0.26u
* stage-3 PMOS: ~150 uA when fully on slews ~350 fF at ~0.4 V/ns; L = 0.26 um doubles its sub-threshold
* gain (the settled loop gain) and keeps gm3 low against P1, P2; twice the NMOS width for mobility
XM3NP OUTP BP VSS VSS sg13_lv_nmos w=1u l=0.26u
XM3PN OUTN AN VDD VDD sg13_lv_pmos w=2u l=0.26u
XM3NN OUTN BN VSS VSS sg13_lv_nmos w=1u l=0.26u

* ---- disable clamps: with the bank open, A to VDD and B to VSS, so stage 3 is off while EN is low --
XDAP  AP ENX VDD VDD sg13_lv_pmos w=1u l=0.13u
* pull-up of AP: must beat the stage-2 NMOS only through the open bank (leakage), so small
XDAN  AN ENX VDD VDD sg13_lv_pmos w=1u l=0.13u
XDBP  BP ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* pull-down of BP, as XDAP
XDBN  BN ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* ---- switch-gate drive: local RC filter of VB3N/VB3P (review R6), then per-group pass gates ------
XRFN  VB3N VB3NF VSS rppd w=0.5u l=20u
* ~10 kOhm; with 2 pF a 20 ns filter, >100x the switched gate capacitance (~15 fF)
XCFN  VB3NF VSS cap_cmim w=36u l=36u
* 2 pF
XRFP  VB3P VB3PF VSS rppd w=0.5u l=20u
XCFP  VB3PF VDD cap_cmim w=36u l=36u

* EN buffer: ENB = not EN, ENX = EN (regenerated)
XIE1N ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* logic inverter: minimum-ish sizes, it drives only switch gates
XIE1P ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u
XIE2N ENX ENB VSS VSS sg13_lv_nmos w=1u l=0.13u
XIE2P ENX ENB VDD VDD sg13_lv_pmos w=2u l=0.13u

* always-on group: on = ENX
XTAN  GNA ENX VB3NF VSS sg13_lv_nmos w=1u l=0.13u
* pass gate VB3NF -> GNA (NMOS side) while enabled
XTAP  GNA ENB VB3NF VDD sg13_lv_pmos w=1u l=0.13u
* pass gate, PMOS side
XKAN  GNA ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* pull-down: unit switches off while disabled
XUAN  GPA ENX VB3PF VSS sg13_lv_nmos w=1u l=0.13u
XUAP  GPA ENB VB3PF VDD sg13_lv_pmos w=1u l=0.13u
XKAP  GPA ENX VDD VDD sg13_lv_pmos w=0.5u l=0.13u
* pull-up: unit PMOS switches off while disabled

* group k on = EN and CODEk: NAND2 gives SBk (low = on), inverter gives SK (high = on)
XNA0A SB0 ENX VDD VDD sg13_lv_pmos w=1u l=0.13u
* NAND2 pull-ups
XNA0B SB0 CODE0 VDD VDD sg13_lv_pmos w=1u l=0.13u
XNA0C SB0 ENX NA0 VSS sg13_lv_nmos w=1u l=0.13u
* NAND2 series pull-down, twice the inverter's NMOS
XNA0D NA0 CODE0 VSS VSS sg13_lv_nmos w=1u l=0.13u
XIN0N S0 SB0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XIN0P S0 SB0 VDD VDD sg13_lv_pmos w=1u l=0.13u
XT0N  GN0 S0 VB3NF VSS sg13_lv_nmos w=1u l=0.13u
XT0P  GN0 SB0 VB3NF VDD sg13_lv_pmos w=1u l=0.13u
XK0N  GN0 SB0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XU0N  GP0 S0 VB3PF VSS sg13_lv_nmos w=1u l=0.13u
XU0P  GP0 SB0 VB3PF VDD sg13_lv_pmos w=1u l=0.13u
XK0P  GP0 S0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u

XNA1A SB1 ENX VDD VDD sg13_lv_pmos w=1u l=0.13u
XNA1B SB1 CODE1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XNA1C SB1 ENX NA1 VSS sg13_lv_nmos w=1u l=0.13u
XNA1D NA1 CODE1 VSS VSS sg13_lv_nmos w=1u l=0.13u
XIN1N S1 SB1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XIN1P S1 SB1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XT1N  GN1 S1 VB3NF VSS sg13_lv_nmos w=1u l=0.13u
XT1P  GN1 SB1 VB3NF VDD sg13_lv_pmos w=1u l=0.13u
XK1N  GN1 SB1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XU1N  GP1 S1 VB3PF VSS sg13_lv_nmos w=1u l=0.13u
XU1P  GP1 SB1 VB3PF VDD sg13_lv_pmos w=1u l=0.13u
XK1P  GP1 S1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u

XNA2A SB2 ENX VDD VDD sg13_lv_pmos w=1u l=0.13u
XNA2B SB2 CODE2 VDD VDD sg13_lv_pmos w=1u l=0.13u
XNA2C SB2 ENX NA2 VSS sg13_lv_nmos w=1u l=0.13u
XNA2D NA2 CODE2 VSS VSS sg13_lv_nmos w=1u l=0.13u
XIN2N S2 SB2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XIN2P S2 SB2 VDD VDD sg13_lv_pmos w=1u l=0.13u
XT2N  GN2 S2 VB3NF VSS sg13_lv_nmos w=1u l=0.13u
XT2P  GN2 SB2 VB3NF VDD sg13_lv_pmos w=1u l=0.13u
XK2N  GN2 SB2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XU2N  GP2 S2 VB3PF VSS sg13_lv_nmos w=1u l=0.13u
XU2P  GP2 SB2 VB3PF VDD sg13_lv_pmos w=1u l=0.13u
XK2P  GP2 S2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u

XNA3A SB3 ENX VDD VDD sg13_lv_pmos w=1u l=0.13u
XNA3B SB3 CODE3 VDD VDD sg13_lv_pmos w=1u l=0.13u
XNA3C SB3 ENX NA3 VSS sg13_lv_nmos w=1u l=0.13u
XNA3D NA3 CODE3 VSS VSS sg13_lv_nmos w=1u l=0.13u
XIN3N S3 SB3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XIN3P S3 SB3 VDD VDD sg13_lv_pmos w=1u l=0.13u
XT3N  GN3 S3 VB3NF VSS sg13_lv_nmos w=1u l=0.13u
XT3P  GN3 SB3 VB3NF VDD sg13_lv_pmos w=1u l=0.13u
XK3N  GN3 SB3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XU3N  GP3 S3 VB3PF VSS sg13_lv_nmos w=1u l=0.13u
XU3P  GP3 SB3 VB3PF VDD sg13_lv_pmos w=1u l=0.13u
XK3P  GP3 S3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
.ends ringamp
