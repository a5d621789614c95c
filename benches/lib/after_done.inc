* ==================================================================================================
* after_done.inc : the count of cycles after the search logic's DONE
* ==================================================================================================
* Needs .param tper and t0 in the deck, and the logic's DONE on node done.

* ---- DONE's time, held on a capacitor (tracks time, in us, until DONE rises) ------------------------
BTMU  tmu 0 V = time*1e6
BDNB  dnb 0 V = {vdd} - v(done)
STRK  tmu tdh dnb 0 SWT
CTDH  tdh 0 1p
.model SWT sw vt={vdd/2} vh=0 ron=1 roff=1e15

* ---- kc: cycles since the edge that raised DONE (-1 before it), counted from 0.3 ns into a cycle ---
* ---- kh: the same count, from 0.1 ns after T/2, with PH2 high (a hold keyed on it keeps PH2's rise) -
BKC   kc 0 V = (v(done) > {vdd/2}) ? floor((time-{t0}-0.3n)/{tper}) - floor((v(tdh)*1e-6-{t0})/{tper}) : -1
BKH   kh 0 V = (v(done) > {vdd/2}) ? floor((time-{t0}-tper/2-0.1n)/{tper}) - floor((v(tdh)*1e-6-{t0})/{tper}) : -1
