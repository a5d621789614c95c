* ==================================================================================================
* subadc.spice : 1.5-bit sub-ADC of the MDAC (parent)
* ==================================================================================================

.subckt subadc VINP VINN T75P T75N SMP DP DN DV VDD VSS
* Thresholds at +-150 mV from the taps T75P/T75N. It evaluates after SMP (the MDAC's PE) falls
* and returns to zero while SMP is high, so DP = DN = DV = 0 in PH1.

* high threshold: DP = 1 above +150 mV
XCHI VINP VINN T75P T75N CLKC DP  QBHI VDD VSS strongarm
* low threshold, references swapped: DN = 1 below -150 mV
XCLO VINP VINN T75N T75P CLKC QLO DN   VDD VSS strongarm
XLOG SMP  CLKC DP   QBHI QLO  DN  DV   VDD VSS subadc_logic

* ---- wiring, estimated: 5 fF on every net that joins two blocks ----------------------------------
CWVINP VINP VSS 5f
CWVINN VINN VSS 5f
CWT75P T75P VSS 5f
CWT75N T75N VSS 5f
CWCLKC CLKC VSS 5f
CWDP   DP   VSS 5f
CWQBHI QBHI VSS 5f
CWQLO  QLO  VSS 5f
CWDN   DN   VSS 5f
.ends subadc
