* rhoprint high-to-low frequency ratio of every ring
.include spice/rp_bias.sp
.include spice/rp_mirror.sp
.include spice/rp_array.sp
.include spice/rp_analog.sp
.include spice/rp_macro.sp

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* logic-side drives
* each range starts with the bias at its operating point and the rings from 5 ns. the high range
* gets its own operating point through alterparam, as an evaluation sets the range before enable,
* because switching the bank while running moves charge from ibias into the high-range gates.
* every drive comes through 1 kohm into 20 fF
.param hi=0
vbias bias_src 0 {vddd}
rbias bias_src bias_d 1k
cbias bias_d 0 20f
vring ring_src 0 pwl(0 0 5n 0 6n {vddd})
rring ring_src ring_d 1k
cring ring_d 0 20f
vrange range_src 0 {hi*vddd}
rrange range_src range_hi_d 1k
crange range_hi_d 0 20f

xmacro vdda vddd 0 bias_d ring_d range_hi_d
+ ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 ck9 ck10 ck11 ck12 ck13 ck14 ck15 ck16 rp_macro

* integration
* trapezoidal with damping. a ring read within 0.04% of its 0.125 ns figure at 0.5 ns in the low
* range (xmu 0.49) and within 0.02% of its 0.03 ns figure at 0.12 ns in the high range (xmu 0.45,
* trtol 20, because the cap and not the truncation check sets the steps there)
.option method=trap xmu=0.49
.save v(xmacro.ro0) v(xmacro.ro1) v(xmacro.ro2) v(xmacro.ro3) v(xmacro.ro4) v(xmacro.ro5) v(xmacro.ro6) v(xmacro.ro7) v(xmacro.ro8) v(xmacro.ro9) v(xmacro.ro10) v(xmacro.ro11) v(xmacro.ro12) v(xmacro.ro13) v(xmacro.ro14) v(xmacro.ro15) v(xmacro.ro16)

.control
set wr_vecnames
set wr_singlescale

* low range
tran 0.2n 0.8u 0 0.5n
rusage all
foreach ring 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let ro$ring = v(xmacro.ro$ring)
end
wrdata ratio_low.txt ro0 ro1 ro2 ro3 ro4 ro5 ro6 ro7 ro8 ro9 ro10 ro11 ro12 ro13 ro14 ro15 ro16

* high range
alterparam hi=1
reset
option xmu=0.45 trtol=20
tran 0.06n 0.35u 0 0.12n
rusage all
foreach ring 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let ro$ring = v(xmacro.ro$ring)
end
wrdata ratio_high.txt ro0 ro1 ro2 ro3 ro4 ro5 ro6 ro7 ro8 ro9 ro10 ro11 ro12 ro13 ro14 ro15 ro16
.endc
.end
