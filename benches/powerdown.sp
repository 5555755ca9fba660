* rhoprint analog power-down current
.include spice/rp_bias.sp
.include spice/rp_mirror.sp
.include spice/rp_array.sp
.include spice/rp_analog.sp
.include spice/rp_macro.sp

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* logic-side drives
* the rings start at 100 ns and both enables drop together at 1.0137 us, in mid-oscillation
* as a reset does, so some buffers are stopped in mid-edge
venable enable_src 0 pwl(0 0 100n 0 101n {vddd} 1.0137u {vddd} 1.0147u 0)
renable enable_src enable 1k
vrange range_src 0 0
rrange range_src range_hi_d 1k

xmacro vdda vddd 0 enable enable range_hi_d
+ ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 ck9 ck10 ck11 ck12 ck13 ck14 ck15 ck16 rp_macro

.option method=gear
.save i(vdda) v(xmacro.ro8)

.control
tran 0.2n 3.5u 0 0.5n
rusage all
meas tran ion avg i(vdda) from=0.6u to=1u
meas tran ioff avg i(vdda) from=2.5u to=3.5u
meas tran ioff_early avg i(vdda) from=1.5u to=2.5u
let ivdda_na = -ioff*1e9
let ivdda_early_na = -ioff_early*1e9
let ivdda_running_ua = -ion*1e6
echo "ivdda_na = $&ivdda_na"
echo "ivdda_early_na = $&ivdda_early_na"
echo "ivdda_running_ua = $&ivdda_running_ua"
.endc
.end
