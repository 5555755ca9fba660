* rp_ring: one slice of the ring array, a starved nand and two starved inverters with a restoring buffer
.subckt rp_ring vdda vss vbn vbp en ro

* enable inverter
xnenb enb en vss vss sg13_lv_nmos w=0.15u l=0.13u
xpenb enb en vdda vdda sg13_lv_pmos w=0.15u l=0.13u

* stage 1, starved nand
* starving pair at 0.5/0.5 matches the mirror diodes, weak inversion at the 138 nA unit current, and
* its small area is the entropy
* the switching pairs are 0.4u long because their gates are the ring nodes' only load. with 0.13u
* gates the starving node charge is shared back onto a ring node as light as this one, and the ring
* settles at mid-rail. the longer gate adds about 1 fF a node, which is lighter than the mim plate
* and its hookup that the first drawn slice needed
xps1 sp1 vbp vdda vdda sg13_lv_pmos w=0.5u l=0.5u
xpa1 n1 en sp1 vdda sg13_lv_pmos w=0.15u l=0.13u
xpb1 n1 n3 sp1 vdda sg13_lv_pmos w=0.15u l=0.4u
xna1 n1 n3 nx1 vss sg13_lv_nmos w=0.15u l=0.4u
xnb1 nx1 en sn1 vss sg13_lv_nmos w=0.15u l=0.13u
xns1 sn1 vbn vss vss sg13_lv_nmos w=0.5u l=0.5u

* stage 2
xps2 sp2 vbp vdda vdda sg13_lv_pmos w=0.5u l=0.5u
xp2 n2 n1 sp2 vdda sg13_lv_pmos w=0.15u l=0.4u
xn2 n2 n1 sn2 vss sg13_lv_nmos w=0.15u l=0.4u
xns2 sn2 vbn vss vss sg13_lv_nmos w=0.5u l=0.5u

* stage 3
xps3 sp3 vbp vdda vdda sg13_lv_pmos w=0.5u l=0.5u
xp3 n3 n2 sp3 vdda sg13_lv_pmos w=0.15u l=0.4u
xn3 n3 n2 sn3 vss sg13_lv_nmos w=0.15u l=0.4u
xns3 sn3 vbn vss vss sg13_lv_nmos w=0.5u l=0.5u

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
