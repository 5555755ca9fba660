* rp_mirror: starving bias for the ring array, one or twelve times the reference current
.subckt rp_mirror vdda vss en range_hi ibias vbn vbp

* enable and range logic
xnenb enb en vss vss sg13_lv_nmos w=0.15u l=0.13u
xpenb enb en vdda vdda sg13_lv_pmos w=0.15u l=0.13u

* reference input diode
* every unit device of the chain is 0.5/0.5, exactly the ring's starving device, so the
* unit current copies across at 1:1 and the inversion level stays that of the rings
xnin ibias ibias vss vss sg13_lv_nmos w=0.5u l=0.5u

* nmos bank, one unit always on and eleven more in the high range
* the current ratio is 12 and not 10 because switching delay and moderate inversion take
* about 15% off the frequency ratio at 12 times the current, and 12 puts the frequency
* ratio near 10, in the middle of its window, at every corner
xnu0 vbp ibias vss vss sg13_lv_nmos w=0.5u l=0.5u
xnu1 hs ibias vss vss sg13_lv_nmos w=0.5u l=0.5u
xnu2 hs ibias vss vss sg13_lv_nmos w=0.5u l=0.5u
xnu3 hs ibias vss vss sg13_lv_nmos w=0.5u l=0.5u
xnu4 hs ibias vss vss sg13_lv_nmos w=0.5u l=0.5u
xnu5 hs ibias vss vss sg13_lv_nmos w=0.5u l=0.5u
xnu6 hs ibias vss vss sg13_lv_nmos w=0.5u l=0.5u
xnu7 hs ibias vss vss sg13_lv_nmos w=0.5u l=0.5u
xnu8 hs ibias vss vss sg13_lv_nmos w=0.5u l=0.5u
xnu9 hs ibias vss vss sg13_lv_nmos w=0.5u l=0.5u
xnu10 hs ibias vss vss sg13_lv_nmos w=0.5u l=0.5u
xnu11 hs ibias vss vss sg13_lv_nmos w=0.5u l=0.5u

* range switch
* wide enough to drop under 10 mV at 2 uA, so the eleven units stay saturated
xsw vbp range_hi hs vss sg13_lv_nmos w=1u l=0.13u

* pmos diode sets vbp
xpd vbp vbp vdda vdda sg13_lv_pmos w=0.5u l=0.5u

* pmos copy into the nmos diode that sets vbn
xpc vbn vbp vdda vdda sg13_lv_pmos w=0.5u l=0.5u
xnd vbn vbn vss vss sg13_lv_nmos w=0.5u l=0.5u

* disable clamps
* the input diode is clamped too, so a disabled bank draws nothing even if range_hi is left high
xcin ibias enb vss vss sg13_lv_nmos w=0.15u l=0.13u
xcbn vbn enb vss vss sg13_lv_nmos w=0.15u l=0.13u
xcbp vbp en vdda vdda sg13_lv_pmos w=0.15u l=0.13u

* wire estimates
* vbn and vbp run the length of the array
cwn vbn vss 20f
cwp vbp vss 20f
.ends rp_mirror
