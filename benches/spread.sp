* rhoprint middle ring frequency, low range, one mismatch sample
.include spice/rp_bias.sp
.include spice/rp_mirror.sp
.include spice/rp_array.sp

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* logic-side drives
* the bias is on from the operating point and the ring starts at 5 ns, so the run spends
* nothing on the reference's start-up
vbias bias_src 0 {vddd}
rbias bias_src bias_d 1k
cbias bias_d 0 20f
vring ring_src 0 pwl(0 0 5n 0 6n {vddd})
rring ring_src ring_d 1k
cring ring_d 0 20f
xdrive_bias bias_en bias_d vddd 0 sg13g2_buf_1
xdrive_ring ring_en ring_d vddd 0 sg13g2_buf_1
xdrive_range range_hi 0 vddd 0 sg13g2_buf_1

* reference and mirror
xbias vdda 0 bias_en ibias rp_bias
xmirror vdda 0 bias_en range_hi ibias vbn vbp rp_mirror

* middle slice alone
* a stopped slice draws only leakage from vbn and vbp, so the other sixteen and the dummies are
* left out, which cuts the run about sevenfold. the chip bench runs all seventeen together
xring8 vdda 0 vbn vbp ring_en ro8 rp_ring

* counter clock buffer of the middle ring
xclock8 ck8 ro8 vddd 0 sg13g2_buf_1
cw_ro8 ro8 0 1.5f
cpin_ck8 ck8 0 40f

.option method=trap
.save v(ro8)

.control
tran 0.2n 0.7u 0 0.5n
rusage all
set wr_vecnames
set wr_singlescale
wrdata spread.txt v(ro8)
.endc
.end
