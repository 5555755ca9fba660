.subckt rp_bias vdda vss en ibias

* enable inverter
* static level, sized for leakage only (this kit's nmos leaks least at minimum length, the pmos at 0.5u)
xnenb enb en vss vss sg13_lv_nmos w=0.15u l=0.13u
xpenb enb en vdda vdda sg13_lv_pmos w=0.15u l=0.5u

* unit device
* w/l of 2 keeps it in weak inversion (gm/id 24 to 31 over the corners) while leaving 0.1 V on its
* gate and drain at the fast corner, and 32 um2 holds the threshold spread near 0.7 mV
xnd ngate ngate vss vss sg13_lv_nmos w=8u l=4u

* k device
* eight separate copies of the unit, each at an eighth of the current and deep in weak inversion
xnk1 kdrain ngate ksource vss sg13_lv_nmos w=8u l=4u
xnk2 kdrain ngate ksource vss sg13_lv_nmos w=8u l=4u
xnk3 kdrain ngate ksource vss sg13_lv_nmos w=8u l=4u
xnk4 kdrain ngate ksource vss sg13_lv_nmos w=8u l=4u
xnk5 kdrain ngate ksource vss sg13_lv_nmos w=8u l=4u
xnk6 kdrain ngate ksource vss sg13_lv_nmos w=8u l=4u
xnk7 kdrain ngate ksource vss sg13_lv_nmos w=8u l=4u
xnk8 kdrain ngate ksource vss sg13_lv_nmos w=8u l=4u

* drain cascodes
* the k device must see the drain voltage of the unit device, because drain-induced barrier lowering
* of the lv nmos is about 8% of current per 100 mV in weak inversion even at 4u, and without them the
* current rises by 12% at slow to 21% at fast. the 1:4 width ratio evens the two drains at every corner.
xndc cascode cascode ngate vss sg13_lv_nmos w=1u l=1u
xnkc cdrain cascode kdrain vss sg13_lv_nmos w=4u l=1u

* source resistor
* twelve 163u segments of 1u rppd, about 510 kohm, for 120 nA at 27 C. the kit's weak-inversion
* slope puts about 1.14 UT ln(8) on the k source, not UT ln(8), so the value is above UT ln(8) / I.
xr1 ksource r1 vss rppd w=1u l=163u
xr2 r1 r2 vss rppd w=1u l=163u
xr3 r2 r3 vss rppd w=1u l=163u
xr4 r3 r4 vss rppd w=1u l=163u
xr5 r4 r5 vss rppd w=1u l=163u
xr6 r5 r6 vss rppd w=1u l=163u
xr7 r6 r7 vss rppd w=1u l=163u
xr8 r7 r8 vss rppd w=1u l=163u
xr9 r8 r9 vss rppd w=1u l=163u
xr10 r9 r10 vss rppd w=1u l=163u
xr11 r10 r11 vss rppd w=1u l=163u
xr12 r11 vss vss rppd w=1u l=163u

* pmos mirror and output
* moderate inversion (gm/id 16 to 21) and 16 um2 each for about 1% current matching, and the long
* channel keeps the output within 2% of the diode with ibias anywhere from 0.2 V to 0.35 V
xpd pgate pgate vdda vdda sg13_lv_pmos w=4u l=4u
xpm cascode pgate vdda vdda sg13_lv_pmos w=4u l=4u
xpo ibias pgate vdda vdda sg13_lv_pmos w=4u l=4u

* loop cut
* the wide weak-inversion nmos leak tens of nA at zero gate bias in the fast corner, so this small
* switch opens the k branch in power-down. a pmos passes the pgate level with about 15 mV of drop at 1.08 V.
xpcut cdrain enb pgate vdda sg13_lv_pmos w=0.5u l=0.5u

* start-up
* started is cleared while en is low. the injector then lifts the unit diode until the loop's own
* current, copied by xps, pulls started to vdda, and afterwards only leakage flows.
* xps has the mirror's w/l so started charges at the loop current
xps started pgate vdda vdda sg13_lv_pmos w=1u l=1u
* long and narrow to limit the kick to a few uA
xpi inject started vdda vdda sg13_lv_pmos w=0.15u l=1u
* opened by en so the injector draws nothing in power-down
xpie cascode enb inject vdda sg13_lv_pmos w=0.15u l=0.5u
* holds started low against coupling from vdda during a supply ramp. without it the slow corner
* never starts from the ramp, and 2u by 2u was already enough, so this has six times the margin
xcs started vss cap_cmim w=5u l=5u

* power-down clamps
* minimum size, since they only hold nodes at a rail and the short nmos leaks least
xpcp pgate en vdda vdda sg13_lv_pmos w=0.15u l=0.13u
xncc cascode enb vss vss sg13_lv_nmos w=0.15u l=0.13u
xncn ngate enb vss vss sg13_lv_nmos w=0.15u l=0.13u
xnccd cdrain enb vss vss sg13_lv_nmos w=0.15u l=0.13u
xnck kdrain enb vss vss sg13_lv_nmos w=0.15u l=0.13u
xncs started enb vss vss sg13_lv_nmos w=0.15u l=0.13u
xnco ibias enb vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends rp_bias
