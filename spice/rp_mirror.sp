* rp_mirror: starving bias for the ring array, one or twenty times the reference current
* rp_stack_n, rp_stack_p: four in series of 24 0.5/0.5 fingers
* the diodes that set vbn and vbp are built from the ring's own starving finger, because a
* single long device has a threshold about 80 mV away from that of the 0.5u channel. in weak
* inversion four in series carry the current of one finger each at the same gate voltage, so a
* stack carries six times the current of one ring's starving device.
.subckt rp_stack_n d g s b
x0 d g c1 b sg13_lv_nmos w=12u l=0.5u ng=24
x1 c1 g c2 b sg13_lv_nmos w=12u l=0.5u ng=24
x2 c2 g c3 b sg13_lv_nmos w=12u l=0.5u ng=24
x3 c3 g s b sg13_lv_nmos w=12u l=0.5u ng=24
.ends rp_stack_n

.subckt rp_stack_p d g s b
x0 d g c1 b sg13_lv_pmos w=12u l=0.5u ng=24
x1 c1 g c2 b sg13_lv_pmos w=12u l=0.5u ng=24
x2 c2 g c3 b sg13_lv_pmos w=12u l=0.5u ng=24
x3 c3 g s b sg13_lv_pmos w=12u l=0.5u ng=24
.ends rp_stack_p

.subckt rp_mirror vdda vss en range_hi ibias vbn vbp

* enable and range logic
xnenb enb en vss vss sg13_lv_nmos w=0.15u l=0.13u
xpenb enb en vdda vdda sg13_lv_pmos w=0.15u l=0.13u

* reference input diode
* the input diode and the bank only have to match each other. their mismatch is common to all 17
* rings, and in weak inversion a 0.5u pair (about 11 mV of threshold difference) would move every
* ring of a chip by about 35%, so they are 1.4u by 1.4u (about 9% a chip, one sigma). they are
* no larger, because the reference alone charges all 121 unit gates on ibias when the high range
* is enabled, and the high range must settle before counting starts
xnin ibias ibias vss vss sg13_lv_nmos w=1.4u l=1.4u

* nmos bank, six units always on and 114 more in the high range
* each unit is the input diode, drawn as a finger of a wider device, because a single wide channel
* carries about twice the current of the same width in fingers here. the high-range units take
* their gate through a switch, so in the low range ibias carries seven unit gates and not 121.
* the current ratio is 20 because the ring's frequency grows only about half as fast as its
* current between the ranges (moderate inversion of the starving devices and the fixed delay of
* the switches), and 20 puts the high range near 200 MHz with a frequency ratio of 8.7 to 10.6
* over the corners
xnu0 low ibias vss vss sg13_lv_nmos w=8.4u l=1.4u ng=6
xnu1 hs ibias_hi vss vss sg13_lv_nmos w=8.4u l=1.4u ng=6
xnu2 hs ibias_hi vss vss sg13_lv_nmos w=8.4u l=1.4u ng=6
xnu3 hs ibias_hi vss vss sg13_lv_nmos w=8.4u l=1.4u ng=6
xnu4 hs ibias_hi vss vss sg13_lv_nmos w=8.4u l=1.4u ng=6
xnu5 hs ibias_hi vss vss sg13_lv_nmos w=8.4u l=1.4u ng=6
xnu6 hs ibias_hi vss vss sg13_lv_nmos w=8.4u l=1.4u ng=6
xnu7 hs ibias_hi vss vss sg13_lv_nmos w=8.4u l=1.4u ng=6
xnu8 hs ibias_hi vss vss sg13_lv_nmos w=8.4u l=1.4u ng=6
xnu9 hs ibias_hi vss vss sg13_lv_nmos w=8.4u l=1.4u ng=6
xnu10 hs ibias_hi vss vss sg13_lv_nmos w=8.4u l=1.4u ng=6
xnu11 hs ibias_hi vss vss sg13_lv_nmos w=8.4u l=1.4u ng=6
xnu12 hs ibias_hi vss vss sg13_lv_nmos w=8.4u l=1.4u ng=6
xnu13 hs ibias_hi vss vss sg13_lv_nmos w=8.4u l=1.4u ng=6
xnu14 hs ibias_hi vss vss sg13_lv_nmos w=8.4u l=1.4u ng=6
xnu15 hs ibias_hi vss vss sg13_lv_nmos w=8.4u l=1.4u ng=6
xnu16 hs ibias_hi vss vss sg13_lv_nmos w=8.4u l=1.4u ng=6
xnu17 hs ibias_hi vss vss sg13_lv_nmos w=8.4u l=1.4u ng=6
xnu18 hs ibias_hi vss vss sg13_lv_nmos w=8.4u l=1.4u ng=6
xnu19 hs ibias_hi vss vss sg13_lv_nmos w=8.4u l=1.4u ng=6

* range switch
xnrl range_lo range_hi vss vss sg13_lv_nmos w=0.15u l=0.13u
xprl range_lo range_hi vdda vdda sg13_lv_pmos w=0.15u l=0.13u
xnsw ibias range_hi ibias_hi vss sg13_lv_nmos w=0.15u l=0.13u
xpsw ibias range_lo ibias_hi vdda sg13_lv_pmos w=0.15u l=0.13u
xcsw ibias_hi range_lo vss vss sg13_lv_nmos w=0.15u l=0.13u

* the units leak about 14 nA each with their gates at vss at the fast corner, so their drains
* are switched, the always-on units by en and the others by range_hi. the switches are short
* because this kit's short nmos leaks least, and they drop under 10 mV at the fast corner.
xsw0 vbp en low vss sg13_lv_nmos w=4u l=0.13u
xsw vbp range_hi hs vss sg13_lv_nmos w=12u l=0.13u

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

* decoupling
* each ring edge kicks vbn and vbp through the starving devices' gate to drain capacitance, and
* with the lines held by their diodes alone the kicks of 17 rings pulled neighbours together by up
* to 10%. one pf to its own rail each puts the lines' impedance near 1/(2 pi f C) at the ring
* frequency, and the diodes run at six times the ring current so that they charge it within the
* settle step
xcdn vbn vss cap_cmim w=25u l=25u
xcdp vdda vbp cap_cmim w=25u l=25u

* wire estimates
* vbn and vbp run the length of the array
cwn vbn vss 20f
cwp vbp vss 20f
.ends rp_mirror
