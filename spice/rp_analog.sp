* rp_analog: reference, mirror bank and ring array on vdda
.subckt rp_analog vdda vss bias_en ring_en range_hi ro0 ro1 ro2 ro3 ro4 ro5 ro6 ro7 ro8 ro9 ro10 ro11 ro12 ro13 ro14 ro15 ro16
xbias vdda vss bias_en ibias rp_bias
xmirror vdda vss bias_en range_hi ibias vbn vbp rp_mirror
xarray vdda vss vbn vbp ring_en ro0 ro1 ro2 ro3 ro4 ro5 ro6 ro7 ro8 ro9 ro10 ro11 ro12 ro13 ro14 ro15 ro16 rp_array
.ends rp_analog
