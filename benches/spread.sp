* rhoprint middle ring frequency, low range, one mismatch sample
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
venable enable_src 0 pwl(0 0 100n 0 101n {vddd})
renable enable_src enable 1k
vrange range_src 0 0
rrange range_src range_hi_d 1k

xmacro vdda vddd 0 enable enable range_hi_d
+ ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 ck9 ck10 ck11 ck12 ck13 ck14 ck15 ck16 rp_macro

.option method=gear
.save v(xmacro.ro8)

.control
tran 0.2n 2.6u 0 0.5n
let ro8 = v(xmacro.ro8)
set wr_vecnames
set wr_singlescale
wrdata spread.txt ro8
.endc
.end
