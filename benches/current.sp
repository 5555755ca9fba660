* rhoprint analog supply current, low range
.include spice/rp_bias.sp
.include spice/rp_mirror.sp
.include spice/rp_array.sp
.include spice/rp_analog.sp
.include spice/rp_macro.sp
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* logic-side drives
* enables rise with 1 ns edges through 1 kohm at 100 ns, low range
venable enable_src 0 pwl(0 0 100n 0 101n {vddd})
renable enable_src enable 1k
vrange range_src 0 0
rrange range_src range_hi_d 1k

xmacro vdda vddd 0 enable enable range_hi_d
+ ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 ck9 ck10 ck11 ck12 ck13 ck14 ck15 ck16 rp_macro

.option method=gear
.save i(vdda) i(vddd) v(ck8)

.control
tran 0.2n 6.1u 0 0.5n
meas tran ivdda avg i(vdda) from=2.1u to=6.1u
meas tran iddd avg i(vddd) from=2.1u to=6.1u
meas tran tmid1 when v(ck8)=0.6 rise=41
meas tran tmid2 when v(ck8)=0.6 rise=81
let ivdda_ua = -ivdda*1e6
let ivddd_ua = -iddd*1e6
let f_mid_mhz = 40/(tmid2-tmid1)/1e6
echo "ivdda_ua = $&ivdda_ua"
echo "ivddd_ua = $&ivddd_ua"
echo "f_mid_mhz = $&f_mid_mhz"
.endc
.end
