* ==================================================================================================
* ref_ladder.spice : resistor reference ladder with decoupled taps
* ==================================================================================================
.subckt ref_ladder VREFP VREFN T75P T75N T285P T285N T240P T240N VDD VSS
* VDD is unused: the ladder hangs between the references

* ---- 40 equal rppd segments of 15 mV, VREFN to VREFP (node Nk = VREFN + k x 15 mV) -----------------
* 2 um wide, so the 0.01 um edge variation is 0.5 % of a segment; equal segments keep the tap ratios
* independent of the sheet corner. rppd's third pin is its substrate, at VSS.
XR1  VREFN T285N  VSS rppd w=2u l=2u  $ segment 1 of 40: 293 ohm, 15 mV at 51 uA
XR2  T285N  N2  VSS rppd w=2u l=2u  $ equal segment (ratio-matched)
XR3  N2  N3  VSS rppd w=2u l=2u  $ equal segment
XR4  N3  T240N  VSS rppd w=2u l=2u  $ equal segment
XR5  T240N  N5  VSS rppd w=2u l=2u  $ equal segment
XR6  N5  N6  VSS rppd w=2u l=2u  $ equal segment
XR7  N6  N7  VSS rppd w=2u l=2u  $ equal segment
XR8  N7  N8  VSS rppd w=2u l=2u  $ equal segment
XR9  N8  N9  VSS rppd w=2u l=2u  $ equal segment
XR10 N9  N10 VSS rppd w=2u l=2u  $ equal segment
XR11 N10 N11 VSS rppd w=2u l=2u  $ equal segment
XR12 N11 N12 VSS rppd w=2u l=2u  $ equal segment
XR13 N12 N13 VSS rppd w=2u l=2u  $ equal segment
XR14 N13 N14 VSS rppd w=2u l=2u  $ equal segment
XR15 N14 T75N VSS rppd w=2u l=2u  $ equal segment
XR16 T75N N16 VSS rppd w=2u l=2u  $ equal segment
XR17 N16 N17 VSS rppd w=2u l=2u  $ equal segment
XR18 N17 N18 VSS rppd w=2u l=2u  $ equal segment
XR19 N18 N19 VSS rppd w=2u l=2u  $ equal segment
XR20 N19 N20 VSS rppd w=2u l=2u  $ equal segment
XR21 N20 N21 VSS rppd w=2u l=2u  $ equal segment
XR22 N21 N22 VSS rppd w=2u l=2u  $ equal segment
XR23 N22 N23 VSS rppd w=2u l=2u  $ equal segment
XR24 N23 N24 VSS rppd w=2u l=2u  $ equal segment
XR25 N24 T75P VSS rppd w=2u l=2u  $ equal segment
XR26 T75P N26 VSS rppd w=2u l=2u  $ equal segment
XR27 N26 N27 VSS rppd w=2u l=2u  $ equal segment
XR28 N27 N28 VSS rppd w=2u l=2u  $ equal segment
XR29 N28 N29 VSS rppd w=2u l=2u  $ equal segment
XR30 N29 N30 VSS rppd w=2u l=2u  $ equal segment
XR31 N30 N31 VSS rppd w=2u l=2u  $ equal segment
XR32 N31 N32 VSS rppd w=2u l=2u  $ equal segment
XR33 N32 N33 VSS rppd w=2u l=2u  $ equal segment
XR34 N33 N34 VSS rppd w=2u l=2u  $ equal segment
XR35 N34 N35 VSS rppd w=2u l=2u  $ equal segment
XR36 N35 T240P VSS rppd w=2u l=2u  $ equal segment
XR37 T240P N37 VSS rppd w=2u l=2u  $ equal segment
XR38 N37 N38 VSS rppd w=2u l=2u  $ equal segment
XR39 N38 T285P VSS rppd w=2u l=2u  $ equal segment
XR40 T285P VREFP VSS rppd w=2u l=2u  $ segment 40 of 40

* ---- tap decoupling to VSS ------------------------------------------------------------------------
* The comparators kick the taps at each strobe, and each tap recovers through its Thevenin resistance
* within the cycle
XC75P  T75P VSS cap_cmim w=51.6u l=51.6u  $ 4.0 pF: the two comparators' unequal kick (gates at 0.675 vs
*        0.525 V) shifted both thresholds 6.5 mV inward with 1 pF; 4 pF leaves < 1 mV; tau 11 ns < T
XC75N  T75N VSS cap_cmim w=51.6u l=51.6u  $ 4.0 pF, as T75P
XC240P T240P VSS cap_cmim w=73u l=73u  $ 8.0 pF: the detector's 8 um x 1 um reference device at 0.84 V kicks ~35 mV.pF
*        into this tap during the decision (1 pF: low edge -35 mV, 4 pF: -9 mV); 8 pF: ~ -4 mV, tau 8 ns
XC240N T240N VSS cap_cmim w=73u l=73u  $ 8.0 pF, as T240P (its device at 0.36 V kicks little; kept equal for symmetry)
XC285P T285P VSS cap_cmim w=36.5u l=36.5u  $ 2.0 pF: replica Cs (200 fF) sampling step < 30 mV, tau ~0.6 ns
XC285N T285N  VSS cap_cmim w=36.5u l=36.5u  $ 2.0 pF, as T285P

* ---- wiring, estimated: 1 fF + 0.5 fF a device terminal on the node ------------------------------
CWVREFP   VREFP   VSS  1.5f
CWVREFN   VREFN   VSS  1.5f
CWT75P    T75P    VSS  2.5f
CWT75N    T75N    VSS  2.5f
CWT285P   T285P   VSS  2.5f
CWT285N   T285N   VSS  2.5f
CWT240P   T240P   VSS  2.5f
CWT240N   T240N   VSS  2.5f
CWN2      N2      VSS  2f
CWN3      N3      VSS  2f
CWN5      N5      VSS  2f
CWN6      N6      VSS  2f
CWN7      N7      VSS  2f
CWN8      N8      VSS  2f
CWN9      N9      VSS  2f
CWN10     N10     VSS  2f
CWN11     N11     VSS  2f
CWN12     N12     VSS  2f
CWN13     N13     VSS  2f
CWN14     N14     VSS  2f
CWN16     N16     VSS  2f
CWN17     N17     VSS  2f
CWN18     N18     VSS  2f
CWN19     N19     VSS  2f
CWN20     N20     VSS  2f
CWN21     N21     VSS  2f
CWN22     N22     VSS  2f
CWN23     N23     VSS  2f
CWN24     N24     VSS  2f
CWN26     N26     VSS  2f
CWN27     N27     VSS  2f
CWN28     N28     VSS  2f
CWN29     N29     VSS  2f
CWN30     N30     VSS  2f
CWN31     N31     VSS  2f
CWN32     N32     VSS  2f
CWN33     N33     VSS  2f
CWN34     N34     VSS  2f
CWN35     N35     VSS  2f
CWN37     N37     VSS  2f
CWN38     N38     VSS  2f
.ends ref_ladder
