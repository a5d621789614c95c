* subadc (parent, included by decks): 1.5-bit sub-ADC of the MDAC, thresholds at +-150 mV differential.
* Taps T75P/T75N (VCM +- 75 mV) come from ref_ladder. Evaluates from the fall of PH1E, returns to zero
* while PH1E is high, so DP = DN = DV = 0 in PH1 (review R10).
* DP = 1: VINP - VINN > +150 mV.  DN = 1: VINP - VINN < -150 mV.  DV = 1: both comparators have decided.
.subckt subadc VINP VINN T75P T75N PH1E DP DN DV VDD VSS
* hi comparator: Q = 1 when (VINP - VINN) - (T75P - T75N) > 0
XCHI VINP VINN T75P T75N CLKC DP QBHI VDD VSS strongarm
* lo comparator: references swapped, Q = 1 when (VINP - VINN) + 150 mV > 0, so QB = 1 below -150 mV
XCLO VINP VINN T75N T75P CLKC QLO DN VDD VSS strongarm
XLOG PH1E CLKC DP QBHI QLO DN DV VDD VSS subadc_logic
.ends subadc
