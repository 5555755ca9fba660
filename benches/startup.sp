* rp_bias start-up from enable and from a supply ramp
.include spice/rp_bias.sp

.include spice/rp_mirror.sp

* enable edge, steady supply
vcell_a vdda_a 0 {vdd}
vlogic_a vlogic_a 0 {vdd}
vpulse_a pulse_a 0 pwl(0 0 1u 0 1.001u {vdd} 6u {vdd} 6.001u 0)
xbuf_a en_a pulse_a vlogic_a 0 sg13g2_buf_1
xbias_a vdda_a 0 en_a ibias_a rp_bias
vsense_a ibias_a load_a 0
xmirror_a vdda_a 0 en_a 0 load_a vbn_a vbp_a rp_mirror

* supply ramp, enable tied high
vcell_b vdda_b 0 pwl(0 0 1u 0 2u {vdd})
vlogic_b vlogic_b 0 pwl(0 0 1u 0 2u {vdd})
xbuf_b en_b vlogic_b vlogic_b 0 sg13g2_buf_1
xbias_b vdda_b 0 en_b ibias_b rp_bias
vsense_b ibias_b load_b 0
xmirror_b vdda_b 0 en_b 0 load_b vbn_b vbp_b rp_mirror

* supply dip to 0.6 V for 1 us, enable held high from a steady logic supply
vcell_c vdda_c 0 pwl(0 {vdd} 2u {vdd} 2.01u 0.6 3u 0.6 3.01u {vdd})
xbuf_c en_c vlogic_a vlogic_a 0 sg13g2_buf_1
xbias_c vdda_c 0 en_c ibias_c rp_bias
vsense_c ibias_c load_c 0
xmirror_c vdda_c 0 en_c 0 load_c vbn_c vbp_c rp_mirror

.control
save i(vsense_a) i(vsense_b) i(vsense_c) i(vcell_a) v(en_a) v(vdda_a) v(vdda_b)
tran 2n 8u
rusage all

let iload_a = i(vsense_a)
let iload_b = i(vsense_b)
let icell_a = -i(vcell_a)
meas tran ifinal_a avg iload_a from=4.5u to=5.9u
meas tran ifinal_b avg iload_b from=6u to=8u
meas tran ion_a avg icell_a from=4.5u to=5.9u
meas tran ioff_a avg icell_a from=7.5u to=8u
meas tran ibefore_c avg i(vsense_c) from=1.5u to=2u
meas tran iafter_c avg i(vsense_c) from=7u to=8u
meas tran idip_c avg i(vsense_c) from=2.5u to=3u

* edge and band exit
let level = v(vdda_a)[0]
let half = 0.5 * level
let ninety = 0.9 * level
meas tran tedge_a when v(en_a)=$&half rise=1
meas tran tsupply_b when v(vdda_b)=$&ninety rise=1
let error_a = abs(iload_a - ifinal_a) / ifinal_a * (time lt 5.9e-6)
let error_b = abs(iload_b - ifinal_b) / ifinal_b
meas tran tband_a when error_a=0.05 cross=last
meas tran tband_b when error_b=0.05 cross=last

let start_a = (tband_a - tedge_a) * 1e6
let start_b = (tband_b - tsupply_b) * 1e6

* settled before the supply reached 90% counts as zero
if start_b lt 0
  let start_b = 0
end

* a reference that never started reports the whole window
if ifinal_a lt 10e-9
  let start_a = (5.9e-6 - tedge_a) * 1e6
end
if ifinal_b lt 10e-9
  let start_b = (8e-6 - tsupply_b) * 1e6
end

let ibias_a = ifinal_a * 1e9
let ibias_b = ifinal_b * 1e9
let ivdda_on = ion_a * 1e9
let ivdda_off = ioff_a * 1e9
echo "enable edge"
echo "t_start_us = $&start_a"
echo "ibias_na = $&ibias_a"
echo "ivdda_na = $&ivdda_on"
echo "ivdda_off_na = $&ivdda_off"
echo "supply ramp"
echo "t_start_us = $&start_b"
echo "ibias_na = $&ibias_b"

* the dip is below the specified supply and is reported, not judged
let dip_before = ibefore_c * 1e9
let dip_after = iafter_c * 1e9
let dip_low = idip_c * 1e9
let error_c = abs(i(vsense_c) - iafter_c) / iafter_c
meas tran tband_c when error_c=0.05 cross=last
let dip_recover = (tband_c - 3.01e-6) * 1e6
if iafter_c lt 10e-9
  let dip_recover = (8e-6 - 3.01e-6) * 1e6
end
echo "supply dip"
echo "dip_ibias_before_na = $&dip_before"
echo "dip_ibias_low_na = $&dip_low"
echo "dip_ibias_after_na = $&dip_after"
echo "dip_recover_us = $&dip_recover"
.endc
.end
