* ==================================================================================================
* subadc.spice : 1.5-bit sub-ADC of the MDAC (parent, included by decks)
* ==================================================================================================
* Thresholds at +-150 mV differential from the taps T75P/T75N (VCM +- 75 mV) of ref_ladder. SMP is the
* MDAC's sampling phase PE: the sub-ADC evaluates after its fall, once the sample is frozen, and
* returns to zero while it is high, so DP = DN = DV = 0 in PH1 (review R10).
* DP = 1: VINP - VINN > +150 mV.  DN = 1: VINP - VINN < -150 mV.  DV = 1: both comparators have decided.
.subckt subadc VINP VINN T75P T75N SMP DP DN DV VDD VSS
* hi comparator: Q = 1 when (VINP - VINN) - (T75P - T75N) > 0
XCHI VINP VINN T75P T75N CLKC DP QBHI VDD VSS strongarm
* lo comparator: references swapped, Q = 1 when (VINP - VINN) + 150 mV > 0, so QB = 1 below -150 mV
XCLO VINP VINN T75N T75P CLKC QLO DN VDD VSS strongarm
XLOG SMP CLKC DP QBHI QLO DN DV VDD VSS subadc_logic

* ---- wiring, estimated: 5 fF on every net that joins two blocks ----------------------------------
CWVINP   VINP   VSS  5f
CWVINN   VINN   VSS  5f
CWT75P   T75P   VSS  5f
CWT75N   T75N   VSS  5f
CWCLKC   CLKC   VSS  5f
CWDP     DP     VSS  5f
CWQBHI   QBHI   VSS  5f
CWQLO    QLO    VSS  5f
CWDN     DN     VSS  5f
.ends subadc
