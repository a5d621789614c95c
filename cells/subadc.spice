* ==================================================================================================
* subadc.spice : 1.5-bit sub-ADC of the MDAC (parent)
* ==================================================================================================
.subckt subadc VINP VINN T75P T75N SMP DP DN DV VDD VSS

* ---- comparators at +-150 mV (T75P/T75N), clocked after the MDAC's sampling edge SMP ----------------
* DP, DN and DV return to zero while SMP is high (R10)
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
