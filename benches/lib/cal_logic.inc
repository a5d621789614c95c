* cal_logic: the calibration search (rtl/cal_search.sv) in a bench, through d_cosim and Verilator.
*
* Bench include only (ideal bridges and B-sources; no kit devices). Needs the library that
* `make cosim` builds: build/cosim/cal_search_cosim.so, named by the generated model line in
* build/cosim/cal_search_cosim.mod (absolute path, written by make). Include this file as
*     .include $ROOT/benches/lib/cal_logic.inc
* signoff substitutes $ROOT and inlines the file; plain ngspice expands $ROOT in .include paths
* from the environment (run `ROOT=$PWD ngspice -b deck`). ngspice does NOT expand $ROOT inside a
* model's string parameter, hence the generated model file.
*
* One instance a deck: the Verilator shim keeps its state in statics of the shared library, so two
* d_cosim instances of the same library share one register state.
*
* Levels follow VDD: inputs are divided by VDD before the adc_bridge (threshold VDD/2 with a
* 0.45-0.55 VDD band in which the last value holds); outputs leave the dac_bridge at 0/1 and are
* scaled by V(VDD,VSS) in a B-source, so a logic 1 is VDD at every corner.
* Delays (XSPICE defaults to 1 ns; all set here):
*   adc_bridge 10 ps   input sampling delay (the pins' edges are 50 ps)
*   d_cosim    150 ps  clock-to-output of the flops (an sg13g2 DFF at tt is ~150-250 ps)
*   dac_bridge 50 ps   output rise/fall, as the bench's phases
* The logic draws no supply current here (tens of uW in silicon); B-source outputs return to VSS.
* A d_cosim whose library fails to load only prints "Cannot open shared library" and drives 0:
* rep_en is 1 from reset (the all-zero state), so a bench checks REP_EN high early in reset.
*
* Port order = input/output vector bit order of rtl/cal_search_cosim.v (MSB first).

.subckt cal_logic CLK RST_N CAL_START FORCE_EN FC3 FC2 FC1 FC0 SETTLED
+ CODE3 CODE2 CODE1 CODE0 REP_EN DONE FAIL SETTLED_O VDD VSS

* inputs, normalised to VDD (1 = VDD); max() keeps the division defined while VDD ramps up
Bi8 nclk 0 V = v(CLK,VSS)/max(v(VDD,VSS),0.1)
Bi7 nrst 0 V = v(RST_N,VSS)/max(v(VDD,VSS),0.1)
Bi6 ncal 0 V = v(CAL_START,VSS)/max(v(VDD,VSS),0.1)
Bi5 nfen 0 V = v(FORCE_EN,VSS)/max(v(VDD,VSS),0.1)
Bi4 nfc3 0 V = v(FC3,VSS)/max(v(VDD,VSS),0.1)
Bi3 nfc2 0 V = v(FC2,VSS)/max(v(VDD,VSS),0.1)
Bi2 nfc1 0 V = v(FC1,VSS)/max(v(VDD,VSS),0.1)
Bi1 nfc0 0 V = v(FC0,VSS)/max(v(VDD,VSS),0.1)
Bi0 nset 0 V = v(SETTLED,VSS)/max(v(VDD,VSS),0.1)
.model cl_in adc_bridge(in_low=0.45 in_high=0.55 rise_delay=10p fall_delay=10p)
Ain [nclk nrst ncal nfen nfc3 nfc2 nfc1 nfc0 nset]
+ [dclk drst dcal dfen dfc3 dfc2 dfc1 dfc0 dset] cl_in

* the logic: input vector MSB first (clk = din[8]), output vector MSB first (code[3] = dout[7])
Alogic [dclk drst dcal dfen dfc3 dfc2 dfc1 dfc0 dset]
+ [dc3 dc2 dc1 dc0 drep ddone dfail dseto] cal_search_cosim
.include $ROOT/build/cosim/cal_search_cosim.mod

* outputs: 0/1 from the bridge, scaled to VDD
.model cl_out dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=50p t_fall=50p)
Aout [dc3 dc2 dc1 dc0 drep ddone dfail dseto] [nc3 nc2 nc1 nc0 nrep ndone nfail nseto] cl_out
Bo7 CODE3 VSS V = v(VDD,VSS)*v(nc3)
Bo6 CODE2 VSS V = v(VDD,VSS)*v(nc2)
Bo5 CODE1 VSS V = v(VDD,VSS)*v(nc1)
Bo4 CODE0 VSS V = v(VDD,VSS)*v(nc0)
Bo3 REP_EN VSS V = v(VDD,VSS)*v(nrep)
Bo2 DONE VSS V = v(VDD,VSS)*v(ndone)
Bo1 FAIL VSS V = v(VDD,VSS)*v(nfail)
Bo0 SETTLED_O VSS V = v(VDD,VSS)*v(nseto)
.ends cal_logic
