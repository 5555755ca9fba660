* rp_mirror: starving bias for the ring array, one or twelve times the reference current
* rp_stack_n, rp_stack_p: four strings of four 0.5/0.5 devices
* the diodes that set vbn and vbp are built from the ring's own starving device, because a
* single long device has a threshold about 80 mV away from that of the 0.5u channel. sixteen
* units average their mismatch to a quarter, and in weak inversion four in series with four in
* parallel carry the current of one unit at the same gate voltage.
.subckt rp_stack_n d g s b
x00 d g c0_1 b sg13_lv_nmos w=0.5u l=0.5u
x01 c0_1 g c0_2 b sg13_lv_nmos w=0.5u l=0.5u
x02 c0_2 g c0_3 b sg13_lv_nmos w=0.5u l=0.5u
x03 c0_3 g s b sg13_lv_nmos w=0.5u l=0.5u
x10 d g c1_1 b sg13_lv_nmos w=0.5u l=0.5u
x11 c1_1 g c1_2 b sg13_lv_nmos w=0.5u l=0.5u
x12 c1_2 g c1_3 b sg13_lv_nmos w=0.5u l=0.5u
x13 c1_3 g s b sg13_lv_nmos w=0.5u l=0.5u
x20 d g c2_1 b sg13_lv_nmos w=0.5u l=0.5u
x21 c2_1 g c2_2 b sg13_lv_nmos w=0.5u l=0.5u
x22 c2_2 g c2_3 b sg13_lv_nmos w=0.5u l=0.5u
x23 c2_3 g s b sg13_lv_nmos w=0.5u l=0.5u
x30 d g c3_1 b sg13_lv_nmos w=0.5u l=0.5u
x31 c3_1 g c3_2 b sg13_lv_nmos w=0.5u l=0.5u
x32 c3_2 g c3_3 b sg13_lv_nmos w=0.5u l=0.5u
x33 c3_3 g s b sg13_lv_nmos w=0.5u l=0.5u
.ends rp_stack_n

.subckt rp_stack_p d g s b
x00 d g c0_1 b sg13_lv_pmos w=0.5u l=0.5u
x01 c0_1 g c0_2 b sg13_lv_pmos w=0.5u l=0.5u
x02 c0_2 g c0_3 b sg13_lv_pmos w=0.5u l=0.5u
x03 c0_3 g s b sg13_lv_pmos w=0.5u l=0.5u
x10 d g c1_1 b sg13_lv_pmos w=0.5u l=0.5u
x11 c1_1 g c1_2 b sg13_lv_pmos w=0.5u l=0.5u
x12 c1_2 g c1_3 b sg13_lv_pmos w=0.5u l=0.5u
x13 c1_3 g s b sg13_lv_pmos w=0.5u l=0.5u
x20 d g c2_1 b sg13_lv_pmos w=0.5u l=0.5u
x21 c2_1 g c2_2 b sg13_lv_pmos w=0.5u l=0.5u
x22 c2_2 g c2_3 b sg13_lv_pmos w=0.5u l=0.5u
x23 c2_3 g s b sg13_lv_pmos w=0.5u l=0.5u
x30 d g c3_1 b sg13_lv_pmos w=0.5u l=0.5u
x31 c3_1 g c3_2 b sg13_lv_pmos w=0.5u l=0.5u
x32 c3_2 g c3_3 b sg13_lv_pmos w=0.5u l=0.5u
x33 c3_3 g s b sg13_lv_pmos w=0.5u l=0.5u
.ends rp_stack_p

.subckt rp_mirror vdda vss en range_hi ibias vbn vbp

* enable and range logic
xnenb enb en vss vss sg13_lv_nmos w=0.15u l=0.13u
xpenb enb en vdda vdda sg13_lv_pmos w=0.15u l=0.13u

* reference input diode
* the input diode and the bank only have to match each other. they are 4u by 4u because their
* mismatch is common to all 17 rings, and in weak inversion a 0.5u pair (about 11 mV of threshold
* difference) would move every ring of a chip by about 35%.
xnin ibias ibias vss vss sg13_lv_nmos w=4u l=4u

* nmos bank, one unit always on and eleven more in the high range
* the eleven high-range units take their gate through a switch, so in the low range ibias carries
* two gates and not thirteen and settles in a few hundred ns at the slow corner. they keep the
* 4u length, because a 2u channel has a threshold high enough to halve its current.
* the current ratio is 12 and not 10 because switching delay and moderate inversion take 15% to
* 30% off the frequency ratio in the high range, most at the slow corner, and 12 puts the
* frequency ratio near the geometric middle of its window at the slow and fast corners
xnu0 vbp ibias vss vss sg13_lv_nmos w=4u l=4u
xnu1 hs ibias_hi vss vss sg13_lv_nmos w=4u l=4u
xnu2 hs ibias_hi vss vss sg13_lv_nmos w=4u l=4u
xnu3 hs ibias_hi vss vss sg13_lv_nmos w=4u l=4u
xnu4 hs ibias_hi vss vss sg13_lv_nmos w=4u l=4u
xnu5 hs ibias_hi vss vss sg13_lv_nmos w=4u l=4u
xnu6 hs ibias_hi vss vss sg13_lv_nmos w=4u l=4u
xnu7 hs ibias_hi vss vss sg13_lv_nmos w=4u l=4u
xnu8 hs ibias_hi vss vss sg13_lv_nmos w=4u l=4u
xnu9 hs ibias_hi vss vss sg13_lv_nmos w=4u l=4u
xnu10 hs ibias_hi vss vss sg13_lv_nmos w=4u l=4u
xnu11 hs ibias_hi vss vss sg13_lv_nmos w=4u l=4u

* range switch
xnrl range_lo range_hi vss vss sg13_lv_nmos w=0.15u l=0.13u
xprl range_lo range_hi vdda vdda sg13_lv_pmos w=0.15u l=0.13u
xnsw ibias range_hi ibias_hi vss sg13_lv_nmos w=0.15u l=0.13u
xpsw ibias range_lo ibias_hi vdda sg13_lv_pmos w=0.15u l=0.13u
xcsw ibias_hi range_lo vss vss sg13_lv_nmos w=0.15u l=0.13u

* the units leak about 14 nA each with their gates at vss at the fast corner, so their drains are
* switched too. the switch is short because this kit's short nmos leaks least, and 1u wide drops
* under 10 mV at 2 uA.
xsw vbp range_hi hs vss sg13_lv_nmos w=1u l=0.13u

* pmos diode sets vbp
xpd vbp vbp vdda vdda rp_stack_p

* pmos copy into the nmos diode that sets vbn
xpc vbn vbp vdda vdda rp_stack_p
xnd vbn vbn vss vss rp_stack_n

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
