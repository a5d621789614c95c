* ==================================================================================================
* clock.inc : phases and reset of the stage benches
* ==================================================================================================
* needs .param tper, t0, nrst

* ---- phase driver's output resistance, between each source and its pin (R37) ---------------------
.param rdrv=100

* ---- phases: logic level, 50 ps edges -------------------------------------------------------------
VPH1  ph1r  0 PULSE({vdd} 0 {t0+tper/2-0.25n} 50p 50p {tper/2+0.25n-50p} {tper})
VPH1E ph1er 0 PULSE({vdd} 0 {t0+tper/2-0.40n} 50p 50p {tper/2+0.40n-50p} {tper})
VPH2  ph2r  0 PULSE(0 {vdd} {t0+tper/2} 50p 50p {tper/2-0.25n-50p} {tper})
* the detector's two strobes, 1.8 ns apart about half the amplify phase (DSTB2 first): about half
* the replica's ringing period (3-4 ns), so no ringing passes both decisions (R32); 3 ns was a whole
* period at ss_cold and both decisions read the same phase
VDST2 dstb2r 0 PULSE(0 {vdd} {t0+3*tper/4-0.9n} 50p 50p 0.9n {tper})
VDST  dstbr  0 PULSE(0 {vdd} {t0+3*tper/4+0.9n} 50p 50p {tper/4-1.15n-50p} {tper})
VCLK  clkr  0 PULSE(0 {vdd} {t0} 50p 50p {tper/2-50p} {tper})
* reset released a quarter period before edge nrst, the logic's first edge
VRST  rstn  0 PWL(0 0 {t0+(nrst-0.25)*tper} 0 {t0+(nrst-0.25)*tper+50p} {vdd})

