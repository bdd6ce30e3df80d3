.subckt corrector r0 r1 r2 r3 r4 r5 r6 r7 c0 c1 c2 c3 c4 c5 c6 c7 vdd vss

* set c, c_k from r_(k+4): the injection path, weak against set a
xcp0 c0 r4 vdd vdd sg13_lv_pmos w=3u l=0.13u
xcn0 c0 r4 vss vss sg13_lv_nmos w=1.5u l=0.13u
xcp1 c1 r5 vdd vdd sg13_lv_pmos w=3u l=0.13u
xcn1 c1 r5 vss vss sg13_lv_nmos w=1.5u l=0.13u
xcp2 c2 r6 vdd vdd sg13_lv_pmos w=3u l=0.13u
xcn2 c2 r6 vss vss sg13_lv_nmos w=1.5u l=0.13u
xcp3 c3 r7 vdd vdd sg13_lv_pmos w=3u l=0.13u
xcn3 c3 r7 vss vss sg13_lv_nmos w=1.5u l=0.13u
xcp4 c4 r0 vdd vdd sg13_lv_pmos w=3u l=0.13u
xcn4 c4 r0 vss vss sg13_lv_nmos w=1.5u l=0.13u
xcp5 c5 r1 vdd vdd sg13_lv_pmos w=3u l=0.13u
xcn5 c5 r1 vss vss sg13_lv_nmos w=1.5u l=0.13u
xcp6 c6 r2 vdd vdd sg13_lv_pmos w=3u l=0.13u
xcn6 c6 r2 vss vss sg13_lv_nmos w=1.5u l=0.13u
xcp7 c7 r3 vdd vdd sg13_lv_pmos w=3u l=0.13u
xcn7 c7 r3 vss vss sg13_lv_nmos w=1.5u l=0.13u

* set a, c_k from c_(k+3) and c_(k+5): twice minimum length for matching, and
* about 3x set c because their drive ratio sets how much ring error survives
xap0_3 c0 c3 vdd vdd sg13_lv_pmos w=8u l=0.26u
xan0_3 c0 c3 vss vss sg13_lv_nmos w=4u l=0.26u
xap0_5 c0 c5 vdd vdd sg13_lv_pmos w=8u l=0.26u
xan0_5 c0 c5 vss vss sg13_lv_nmos w=4u l=0.26u
xap1_3 c1 c4 vdd vdd sg13_lv_pmos w=8u l=0.26u
xan1_3 c1 c4 vss vss sg13_lv_nmos w=4u l=0.26u
xap1_5 c1 c6 vdd vdd sg13_lv_pmos w=8u l=0.26u
xan1_5 c1 c6 vss vss sg13_lv_nmos w=4u l=0.26u
xap2_3 c2 c5 vdd vdd sg13_lv_pmos w=8u l=0.26u
xan2_3 c2 c5 vss vss sg13_lv_nmos w=4u l=0.26u
xap2_5 c2 c7 vdd vdd sg13_lv_pmos w=8u l=0.26u
xan2_5 c2 c7 vss vss sg13_lv_nmos w=4u l=0.26u
xap3_3 c3 c6 vdd vdd sg13_lv_pmos w=8u l=0.26u
xan3_3 c3 c6 vss vss sg13_lv_nmos w=4u l=0.26u
xap3_5 c3 c0 vdd vdd sg13_lv_pmos w=8u l=0.26u
xan3_5 c3 c0 vss vss sg13_lv_nmos w=4u l=0.26u
xap4_3 c4 c7 vdd vdd sg13_lv_pmos w=8u l=0.26u
xan4_3 c4 c7 vss vss sg13_lv_nmos w=4u l=0.26u
xap4_5 c4 c1 vdd vdd sg13_lv_pmos w=8u l=0.26u
xan4_5 c4 c1 vss vss sg13_lv_nmos w=4u l=0.26u
xap5_3 c5 c0 vdd vdd sg13_lv_pmos w=8u l=0.26u
xan5_3 c5 c0 vss vss sg13_lv_nmos w=4u l=0.26u
xap5_5 c5 c2 vdd vdd sg13_lv_pmos w=8u l=0.26u
xan5_5 c5 c2 vss vss sg13_lv_nmos w=4u l=0.26u
xap6_3 c6 c1 vdd vdd sg13_lv_pmos w=8u l=0.26u
xan6_3 c6 c1 vss vss sg13_lv_nmos w=4u l=0.26u
xap6_5 c6 c3 vdd vdd sg13_lv_pmos w=8u l=0.26u
xan6_5 c6 c3 vss vss sg13_lv_nmos w=4u l=0.26u
xap7_3 c7 c2 vdd vdd sg13_lv_pmos w=8u l=0.26u
xan7_3 c7 c2 vss vss sg13_lv_nmos w=4u l=0.26u
xap7_5 c7 c4 vdd vdd sg13_lv_pmos w=8u l=0.26u
xan7_5 c7 c4 vss vss sg13_lv_nmos w=4u l=0.26u

* set b, c_k from c_(k+4): keeps each pair complementary
xbp0 c0 c4 vdd vdd sg13_lv_pmos w=2u l=0.13u
xbn0 c0 c4 vss vss sg13_lv_nmos w=1u l=0.13u
xbp1 c1 c5 vdd vdd sg13_lv_pmos w=2u l=0.13u
xbn1 c1 c5 vss vss sg13_lv_nmos w=1u l=0.13u
xbp2 c2 c6 vdd vdd sg13_lv_pmos w=2u l=0.13u
xbn2 c2 c6 vss vss sg13_lv_nmos w=1u l=0.13u
xbp3 c3 c7 vdd vdd sg13_lv_pmos w=2u l=0.13u
xbn3 c3 c7 vss vss sg13_lv_nmos w=1u l=0.13u
xbp4 c4 c0 vdd vdd sg13_lv_pmos w=2u l=0.13u
xbn4 c4 c0 vss vss sg13_lv_nmos w=1u l=0.13u
xbp5 c5 c1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xbn5 c5 c1 vss vss sg13_lv_nmos w=1u l=0.13u
xbp6 c6 c2 vdd vdd sg13_lv_pmos w=2u l=0.13u
xbn6 c6 c2 vss vss sg13_lv_nmos w=1u l=0.13u
xbp7 c7 c3 vdd vdd sg13_lv_pmos w=2u l=0.13u
xbn7 c7 c3 vss vss sg13_lv_nmos w=1u l=0.13u
.ends corrector
