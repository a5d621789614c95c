* ==================================================================================================
* clock.inc : phases and reset of the stage benches
* ==================================================================================================
* Needs .param tper, t0 and nrst in the deck.

* phase driver's output resistance
.param rdrv=100
* the transients' largest step: after its slew the ringamp crawls over its last millivolt for several
* nanoseconds, and a 2 ns step read that residue up to 0.3 mV off at ss_cold (convergence run)
.param tmax=0.25n
* the residue at the end of the amplify phase is read tres before the cycle ends, 0.3 ns before PH2 falls
.param tres=0.55n
.include $ROOT/benches/lib/strobe.inc
.include $ROOT/benches/lib/sample.inc

* ---- phases: logic level, 50 ps edges -------------------------------------------------------------
VPH1  ph1r  0 PULSE({vdd} 0 {t0+tper/2-tadv-0.25n} 50p 50p {tper/2+tadv+0.25n-50p} {tper})
VPS   psr   0 PULSE({vdd} 0 {t0+tper/2-tadv-tsmp} 50p 50p {tper/2+tadv+tsmp-50p} {tper})
VPH1E ph1er 0 PULSE({vdd} 0 {t0+tper/2-tadv-tph1e} 50p 50p {tper/2+tadv+tph1e-50p} {tper})
VPH2  ph2r  0 PULSE(0 {vdd} {t0+tper/2-tadv} 50p 50p {tper/2+tadv-0.25n-50p} {tper})
* the detector's two strobes (strobe.inc)
VDST2 dstb2r 0 PULSE(0 {vdd} {t0+3*tper/4-tadv-tdsep} 50p 50p {tdsep} {tper})
VDST  dstbr  0 PULSE(0 {vdd} {t0+3*tper/4-tadv+tdsep} 50p 50p {tper/4+tadv-tdsep-0.25n-50p} {tper})
VCLK  clkr  0 PULSE(0 {vdd} {t0} 50p 50p {tper/2-50p} {tper})
VRST  rstn  0 PWL(0 0 {t0+(nrst-0.25)*tper} 0 {t0+(nrst-0.25)*tper+50p} {vdd})

