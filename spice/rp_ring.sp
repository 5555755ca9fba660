* rp_ring: one slice of the ring array, a starved nand and two starved inverters with a restoring buffer
.subckt rp_ring vdda vss vbn vbp en ro

* enable inverter
xnenb enb en vss vss sg13_lv_nmos w=0.15u l=0.13u
xpenb enb en vdda vdda sg13_lv_pmos w=0.15u l=0.13u

* stage 1, starved nand
* starving pair at 0.5/0.5 matches the mirror diodes, weak inversion at the unit current, and its
* small area is the entropy
* each starving device sits next to the ring node and its switch next to the rail. with the switch
* next to the node, the node took the charge of the starving node at every edge, and a ring this
* light ran in a fast mode of partial swing or stopped at mid-rail
* no pmos for en, because the n1 clamp holds n1 high while en is low
xps1 n1 vbp sp1 vdda sg13_lv_pmos w=0.5u l=0.5u
xpb1 sp1 n3 vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xns1 n1 vbn sn1 vss sg13_lv_nmos w=0.5u l=0.5u
xna1 sn1 n3 nx1 vss sg13_lv_nmos w=0.3u l=0.13u
xnb1 nx1 en vss vss sg13_lv_nmos w=0.15u l=0.13u

* stage 2
xps2 n2 vbp sp2 vdda sg13_lv_pmos w=0.5u l=0.5u
xp2 sp2 n1 vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xns2 n2 vbn sn2 vss sg13_lv_nmos w=0.5u l=0.5u
xn2 sn2 n1 vss vss sg13_lv_nmos w=0.3u l=0.13u

* stage 3
xps3 n3 vbp sp3 vdda sg13_lv_pmos w=0.5u l=0.5u
xp3 sp3 n2 vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xns3 n3 vbn sn3 vss sg13_lv_nmos w=0.5u l=0.5u
xn3 sn3 n2 vss vss sg13_lv_nmos w=0.3u l=0.13u

* buffer, starved first stage
xpsb spb vbp vdda vdda sg13_lv_pmos w=0.5u l=0.5u
xpb mid n1 spb vdda sg13_lv_pmos w=0.15u l=0.13u
xnb mid n1 snb vss sg13_lv_nmos w=0.15u l=0.13u
xnsb snb vbn vss vss sg13_lv_nmos w=0.5u l=0.5u

* buffer, output inverter
* three in series each side, because mid moves in about 5 ns at the starving current and a single
* minimum inverter drew 1.25 uA of crowbar current a slice at the fast corner. the stack cuts a slice
* from 2.06 to 1.30 uA at fast and from 0.70 to 0.62 uA typical, and ro still rises in 1.2 ns
xpo1 ro mid po1 vdda sg13_lv_pmos w=0.15u l=0.13u
xpo2 po1 mid po2 vdda sg13_lv_pmos w=0.15u l=0.13u
xpo3 po2 mid vdda vdda sg13_lv_pmos w=0.15u l=0.13u
xno1 ro mid no1 vss sg13_lv_nmos w=0.15u l=0.13u
xno2 no1 mid no2 vss sg13_lv_nmos w=0.15u l=0.13u
xno3 no2 mid vss vss sg13_lv_nmos w=0.15u l=0.13u

* disable clamps, each node parked at the level the stopped ring holds
xcc1 n1 en vdda vdda sg13_lv_pmos w=0.15u l=0.13u
xcc2 n2 enb vss vss sg13_lv_nmos w=0.15u l=0.13u
xcc3 n3 en vdda vdda sg13_lv_pmos w=0.15u l=0.13u
xccm mid enb vss vss sg13_lv_nmos w=0.15u l=0.13u
xcco ro en vdda vdda sg13_lv_pmos w=0.15u l=0.13u
.ends rp_ring
