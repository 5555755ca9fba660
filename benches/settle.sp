* rhoprint enable to settled ring frequencies, low range
.include spice/rp_bias.sp
.include spice/rp_mirror.sp
.include spice/rp_array.sp
.include spice/rp_analog.sp
.include spice/rp_macro.sp

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* logic-side drives
* both enables rise together with 1 ns edges through 1 kohm at 100 ns, as the settle step does
venable enable_src 0 pwl(0 0 100n 0 101n {vddd})
renable enable_src enable 1k
vrange range_src 0 0
rrange range_src range_hi_d 1k

xmacro vdda vddd 0 enable enable range_hi_d
+ ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 ck9 ck10 ck11 ck12 ck13 ck14 ck15 ck16 rp_macro

.option method=gear
.save v(xmacro.ro0) v(xmacro.ro1) v(xmacro.ro2) v(xmacro.ro3) v(xmacro.ro4) v(xmacro.ro5) v(xmacro.ro6) v(xmacro.ro7) v(xmacro.ro8) v(xmacro.ro9) v(xmacro.ro10) v(xmacro.ro11) v(xmacro.ro12) v(xmacro.ro13) v(xmacro.ro14) v(xmacro.ro15) v(xmacro.ro16)

.control
tran 0.2n 4.1u 0 0.5n
rusage all
let ro0 = v(xmacro.ro0)
let ro1 = v(xmacro.ro1)
let ro2 = v(xmacro.ro2)
let ro3 = v(xmacro.ro3)
let ro4 = v(xmacro.ro4)
let ro5 = v(xmacro.ro5)
let ro6 = v(xmacro.ro6)
let ro7 = v(xmacro.ro7)
let ro8 = v(xmacro.ro8)
let ro9 = v(xmacro.ro9)
let ro10 = v(xmacro.ro10)
let ro11 = v(xmacro.ro11)
let ro12 = v(xmacro.ro12)
let ro13 = v(xmacro.ro13)
let ro14 = v(xmacro.ro14)
let ro15 = v(xmacro.ro15)
let ro16 = v(xmacro.ro16)
set wr_vecnames
set wr_singlescale
wrdata settle.txt ro0 ro1 ro2 ro3 ro4 ro5 ro6 ro7 ro8 ro9 ro10 ro11 ro12 ro13 ro14 ro15 ro16
.endc
.end
