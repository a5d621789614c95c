* ==================================================================================================
* cal_logic.inc : the search logic in a bench, through d_cosim
* ==================================================================================================
* Bench include only: ideal bridges and B-sources, no kit devices. Include it as
*     .include $ROOT/benches/lib/cal_logic.inc
* ngspice expands $ROOT in an .include path from the environment, but not inside a model's string
* parameter, so the library's path comes from build/cosim/cal_search_cosim.mod, written by make cosim.
* One instance a deck: the Verilator shim keeps its state in statics of the shared library, so two
* instances of the same library would share one register state.
* A d_cosim whose library fails to load only prints "Cannot open shared library" and drives 0. rep_en
* is 1 from reset (the all-zero state), so a bench checks REP_EN high early in reset.
.subckt cal_logic CLK RST_N CAL_START FORCE_EN FC3 FC2 FC1 FC0 SETTLED
+ CODE3 CODE2 CODE1 CODE0 REP_EN DONE FAIL SETTLED_O VDD VSS

* ---- inputs, normalised to VDD -------------------------------------------------------------------
* Threshold VDD/2, the last value held within 0.45-0.55 VDD; max() keeps the division defined while VDD
* ramps up. Delays (XSPICE defaults to 1 ns): input bridge 10 ps, flops 150 ps clock to output (an
* sg13g2 DFF at tt is ~150-250 ps), output edges 50 ps as the bench's phases.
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

* ---- the logic, port order as the vectors of rtl/cal_search_cosim.v (MSB first) --------------------
* input vector clk = din[8] ... settled = din[0], output vector code[3] = dout[7] ... settled_o = dout[0]
Alogic [dclk drst dcal dfen dfc3 dfc2 dfc1 dfc0 dset]
+ [dc3 dc2 dc1 dc0 drep ddone dfail dseto] cal_search_cosim
.include $ROOT/build/cosim/cal_search_cosim.mod

* ---- outputs: 0/1 from the bridge, scaled to VDD; the logic draws no supply current here ------------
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
