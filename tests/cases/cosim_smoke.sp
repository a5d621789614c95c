* ==================================================================================================
* cosim_smoke.sp : the search logic through d_cosim in ngspice
* ==================================================================================================
* Needs vdd and fs (signoff's header or the make rule's .param line) and $ROOT. The detector is an
* ideal source: SETTLED is high from code 6 up while EN_SET is high.

.param tp = {1/fs}
.param t0 = {0.25/fs}
vpv vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} {t0} 50p 50p {0.5/fs-50p} {1/fs})
* reset released between edges 4 and 5, a quarter period before edge 5 (at 4.625 T)
vrst rst_n 0 pwl(0 0 {4.625*tp} 0 {4.625*tp+50p} {vdd})
* cal_start pulses around the edges at 65.25 T and 100.25 T
vcal cal_start 0 pwl(0 0 {64.625*tp} 0 {64.625*tp+50p} {vdd} {65.625*tp} {vdd} {65.625*tp+50p} 0
+ {99.625*tp} 0 {99.625*tp+50p} {vdd} {100.625*tp} {vdd} {100.625*tp+50p} 0)
* force: on at edge 40.25 T with code 9, code 3 from edge 55.25 T, off at edge 60.25 T
vfen force_en 0 pwl(0 0 {39.625*tp} 0 {39.625*tp+50p} {vdd} {59.625*tp} {vdd} {59.625*tp+50p} 0)
vfc3 fc3 0 pwl(0 0 {39*tp} 0 {39*tp+50p} {vdd} {54.625*tp} {vdd} {54.625*tp+50p} 0)
vfc2 fc2 0 0
vfc1 fc1 0 pwl(0 0 {54.625*tp} 0 {54.625*tp+50p} {vdd})
vfc0 fc0 0 pwl(0 0 {39*tp} 0 {39*tp+50p} {vdd})
* the ideal detector is enabled until 99 T (the third search never settles)
ven en_set 0 pwl(0 {vdd} {99*tp} {vdd} {99*tp+50p} 0)
bset settled 0 V = (v(code3)*8 + v(code2)*4 + v(code1)*2 + v(code0)) > 5.5*v(vdd) && v(en_set) > 0.5*v(vdd) ? v(vdd) : 0

.include $ROOT/benches/lib/cal_logic.inc
xlogic clk rst_n cal_start force_en fc3 fc2 fc1 fc0 settled
+ code3 code2 code1 code0 rep_en done fail settled_o vdd 0 cal_logic

.tran 0.1n {163*tp}
.save v(vdd) v(clk) v(code3) v(code2) v(code1) v(code0) v(rep_en) v(done) v(fail) v(settled_o)

.control
run
let vd = v(vdd)[0]
let vh = 0.5*vd
let ck = 0
meas tran ck when v(clk)=$&vh rise=1 from=0
let ck2 = 0
meas tran ck2 when v(clk)=$&vh rise=2 from=0
let tper = ck2 - ck
let nfail = 0
let nchk = 0

* ---- reset: the library loaded (rep_en high early in reset), code 0, done low
let r = -1
meas tran r find v(rep_en) at=10n
let nchk = nchk + 1
if r lt vh
  echo "FAIL reset: rep_en low in reset (library not loaded?)"
  let nfail = nfail + 1
end
let r = -1
meas tran r find v(done) at=50n
let nchk = nchk + 1
if r gt vh
  echo "FAIL reset: done high in reset"
  let nfail = nfail + 1
end

* ---- search 1: done with code 6 after 33 cycles, rep_en low after done
let trel = 4.625*tper
let td1 = -1
meas tran td1 when v(done)=$&vh rise=1
* rising clk edges counted in (trel, td1]
let cyc1 = floor((td1 - ck)/tper) - floor((trel - ck)/tper)
echo "cycles = $&cyc1"
let nchk = nchk + 1
if td1 lt 0 or cyc1 ne 33
  echo "FAIL search 1: done after $&cyc1 cycles, expected 33"
  let nfail = nfail + 1
end
let tq = td1 + 2n
let b3 = 0
let b2 = 0
let b1 = 0
let b0 = 0
meas tran b3 find v(code3) at=$&tq
meas tran b2 find v(code2) at=$&tq
meas tran b1 find v(code1) at=$&tq
meas tran b0 find v(code0) at=$&tq
let cc1 = (b3 gt vh)*8 + (b2 gt vh)*4 + (b1 gt vh)*2 + (b0 gt vh)
echo "cal_code = $&cc1"
let nchk = nchk + 1
if cc1 ne 6
  echo "FAIL search 1: code $&cc1 at done, expected 6"
  let nfail = nfail + 1
end
let tb = td1 - 1n
let rb = -1
let ra = -1
meas tran rb find v(rep_en) at=$&tb
meas tran ra find v(rep_en) at=$&tq
let nchk = nchk + 1
if rb lt vh or ra gt vh
  echo "FAIL search 1: rep_en not high before done and low after"
  let nfail = nfail + 1
end

* ---- force: code 9 (settled_o low through the wait, then high), then 3 (low); then back to code 6
let tq = 46*tper
meas tran ra find v(rep_en) at=$&tq
meas tran rb find v(settled_o) at=$&tq
let nchk = nchk + 1
if ra lt vh or rb gt vh
  echo "FAIL force wait: rep_en $&ra, settled_o $&rb (expected high, low: the flag counts only after the wait)"
  let nfail = nfail + 1
end
let tq = 54*tper
meas tran b3 find v(code3) at=$&tq
meas tran b2 find v(code2) at=$&tq
meas tran b1 find v(code1) at=$&tq
meas tran b0 find v(code0) at=$&tq
let cf = (b3 gt vh)*8 + (b2 gt vh)*4 + (b1 gt vh)*2 + (b0 gt vh)
meas tran ra find v(rep_en) at=$&tq
meas tran rb find v(settled_o) at=$&tq
let nchk = nchk + 1
if cf ne 9 or ra lt vh or rb lt vh
  echo "FAIL force 9: code $&cf, rep_en $&ra, settled_o $&rb (expected 9, high, high)"
  let nfail = nfail + 1
end
let tq = 59*tper
meas tran b3 find v(code3) at=$&tq
meas tran b2 find v(code2) at=$&tq
meas tran b1 find v(code1) at=$&tq
meas tran b0 find v(code0) at=$&tq
let cf = (b3 gt vh)*8 + (b2 gt vh)*4 + (b1 gt vh)*2 + (b0 gt vh)
meas tran ra find v(rep_en) at=$&tq
meas tran rb find v(settled_o) at=$&tq
let nchk = nchk + 1
if cf ne 3 or ra lt vh or rb gt vh
  echo "FAIL force 3: code $&cf, rep_en $&ra, settled_o $&rb (expected 3, high, low)"
  let nfail = nfail + 1
end
let tq = 62*tper
meas tran b3 find v(code3) at=$&tq
meas tran b2 find v(code2) at=$&tq
meas tran b1 find v(code1) at=$&tq
meas tran b0 find v(code0) at=$&tq
let cf = (b3 gt vh)*8 + (b2 gt vh)*4 + (b1 gt vh)*2 + (b0 gt vh)
meas tran ra find v(rep_en) at=$&tq
meas tran rb find v(done) at=$&tq
let nchk = nchk + 1
if cf ne 6 or ra gt vh or rb lt vh
  echo "FAIL force off: code $&cf, rep_en $&ra, done $&rb (expected 6, low, high)"
  let nfail = nfail + 1
end

* ---- cal_start: restart (code 0, rep_en high, done low), code 6 again after 33 cycles
let tq = 66*tper
meas tran b3 find v(code3) at=$&tq
meas tran b2 find v(code2) at=$&tq
meas tran b1 find v(code1) at=$&tq
meas tran b0 find v(code0) at=$&tq
let cf = (b3 gt vh)*8 + (b2 gt vh)*4 + (b1 gt vh)*2 + (b0 gt vh)
meas tran ra find v(rep_en) at=$&tq
meas tran rb find v(done) at=$&tq
let nchk = nchk + 1
if cf ne 0 or ra lt vh or rb gt vh
  echo "FAIL cal_start: code $&cf, rep_en $&ra, done $&rb (expected 0, high, low)"
  let nfail = nfail + 1
end
let tcs = 64.625*tper
let td2 = -1
meas tran td2 when v(done)=$&vh rise=2
let cyc2 = floor((td2 - ck)/tper) - floor((tcs - ck)/tper) - 1
echo "cycles_restart = $&cyc2"
let tq = td2 + 2n
meas tran b3 find v(code3) at=$&tq
meas tran b2 find v(code2) at=$&tq
meas tran b1 find v(code1) at=$&tq
meas tran b0 find v(code0) at=$&tq
let cf = (b3 gt vh)*8 + (b2 gt vh)*4 + (b1 gt vh)*2 + (b0 gt vh)
meas tran ra find v(rep_en) at=$&tq
let nchk = nchk + 1
if td2 lt 0 or cyc2 ne 33 or cf ne 6 or ra gt vh
  echo "FAIL restart: $&cyc2 cycles from the cal_start edge, code $&cf, rep_en $&ra (expected 33, 6, low)"
  let nfail = nfail + 1
end

* ---- never settles: fail, code 15, 60 cycles from the cal_start edge
let tcs = 99.625*tper
let td3 = -1
meas tran td3 when v(done)=$&vh rise=3
let cyc3 = floor((td3 - ck)/tper) - floor((tcs - ck)/tper) - 1
echo "cycles_fail = $&cyc3"
let tq = td3 + 2n
meas tran b3 find v(code3) at=$&tq
meas tran b2 find v(code2) at=$&tq
meas tran b1 find v(code1) at=$&tq
meas tran b0 find v(code0) at=$&tq
let cf = (b3 gt vh)*8 + (b2 gt vh)*4 + (b1 gt vh)*2 + (b0 gt vh)
meas tran ra find v(rep_en) at=$&tq
meas tran rb find v(fail) at=$&tq
let nchk = nchk + 1
if td3 lt 0 or cyc3 ne 60 or cf ne 15 or ra gt vh or rb lt vh
  echo "FAIL never settles: $&cyc3 cycles, code $&cf, rep_en $&ra, fail $&rb (expected 60, 15, low, high)"
  let nfail = nfail + 1
end

* ---- output levels follow VDD
let vmax = maximum(v(rep_en))
let dv = abs(vmax - vd)
let nchk = nchk + 1
if dv gt 1m
  echo "FAIL levels: rep_en high level $&vmax, vdd $&vd"
  let nfail = nfail + 1
end

echo "failures = $&nfail"
echo "checks = $&nchk"
if nfail gt 0
  quit 1
end
quit 0
.endc
.end
