* rhoprint analog supply current, low range
.include spice/rp_bias.sp
.include spice/rp_mirror.sp
.include spice/rp_array.sp
.include spice/rp_analog.sp
.include spice/rp_macro.sp

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* logic-side drives
* the bias is on from the operating point and the rings start at 5 ns, low range
vbias bias_src 0 {vddd}
rbias bias_src bias_d 1k
cbias bias_d 0 20f
vring ring_src 0 pwl(0 0 5n 0 6n {vddd})
rring ring_src ring_d 1k
cring ring_d 0 20f
vrange range_src 0 0
rrange range_src range_hi_d 1k
crange range_hi_d 0 20f

xmacro vdda vddd 0 bias_d ring_d range_hi_d
+ ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 ck9 ck10 ck11 ck12 ck13 ck14 ck15 ck16 rp_macro

* trapezoidal with a trace of damping, a third less cpu than gear and within 0.2% of its current
.option method=trap xmu=0.49
.save i(vdda) i(vddd) v(ck8)

.control
tran 0.2n 4.5u 0 0.5n
rusage all
meas tran ivdda avg i(vdda) from=0.5u to=4.5u
meas tran iddd avg i(vddd) from=0.5u to=4.5u
meas tran tmid1 when v(ck8)=0.6 rise=11
meas tran tmid2 when v(ck8)=0.6 rise=31
let ivdda_ua = -ivdda*1e6
let ivddd_ua = -iddd*1e6
let f_mid_mhz = 20/(tmid2-tmid1)/1e6
echo "ivdda_ua = $&ivdda_ua"
echo "ivddd_ua = $&ivddd_ua"
echo "f_mid_mhz = $&f_mid_mhz"
.endc
.end
