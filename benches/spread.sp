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

* array with only the middle ring running
* the other slices stay on vbn and vbp with their own gates but hold still, which cuts the run
* time about threefold and leaves the middle ring's frequency to its own devices and the bias
xdummy_lo vdda 0 vbn vbp 0 dummy_lo_ro rp_ring
xring0 vdda 0 vbn vbp 0 ro0 rp_ring
xring1 vdda 0 vbn vbp 0 ro1 rp_ring
xring2 vdda 0 vbn vbp 0 ro2 rp_ring
xring3 vdda 0 vbn vbp 0 ro3 rp_ring
xring4 vdda 0 vbn vbp 0 ro4 rp_ring
xring5 vdda 0 vbn vbp 0 ro5 rp_ring
xring6 vdda 0 vbn vbp 0 ro6 rp_ring
xring7 vdda 0 vbn vbp 0 ro7 rp_ring
xring8 vdda 0 vbn vbp ring_en ro8 rp_ring
xring9 vdda 0 vbn vbp 0 ro9 rp_ring
xring10 vdda 0 vbn vbp 0 ro10 rp_ring
xring11 vdda 0 vbn vbp 0 ro11 rp_ring
xring12 vdda 0 vbn vbp 0 ro12 rp_ring
xring13 vdda 0 vbn vbp 0 ro13 rp_ring
xring14 vdda 0 vbn vbp 0 ro14 rp_ring
xring15 vdda 0 vbn vbp 0 ro15 rp_ring
xring16 vdda 0 vbn vbp 0 ro16 rp_ring
xdummy_hi vdda 0 vbn vbp 0 dummy_hi_ro rp_ring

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
