.subckt lobuf c0 c1 c2 c3 c4 c5 c6 c7 lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 vdd vss

* first stage at twice minimum length for matching, second stage sized for
* 40 ps edges into a 7-unit switch gate, two transmission gates and 15 ff of
* wire, weak latch at 0.3 of the first stage's width to pull each pair
* complementary without slowing it

* i buffer 0, phases 0 and 4
xip1_0 im0 c0 vdd vdd sg13_lv_pmos w=2u l=0.26u
xin1_0 im0 c0 vss vss sg13_lv_nmos w=1u l=0.26u
xip2_0 lo0 im0 vdd vdd sg13_lv_pmos w=4u l=0.13u
xin2_0 lo0 im0 vss vss sg13_lv_nmos w=2u l=0.13u
xip1_4 im4 c4 vdd vdd sg13_lv_pmos w=2u l=0.26u
xin1_4 im4 c4 vss vss sg13_lv_nmos w=1u l=0.26u
xip2_4 lo4 im4 vdd vdd sg13_lv_pmos w=4u l=0.13u
xin2_4 lo4 im4 vss vss sg13_lv_nmos w=2u l=0.13u
xilp_0 im0 im4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xiln_0 im0 im4 vss vss sg13_lv_nmos w=0.3u l=0.13u
xilp_4 im4 im0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xiln_4 im4 im0 vss vss sg13_lv_nmos w=0.3u l=0.13u

* i buffer 1, phases 1 and 5
xip1_1 im1 c1 vdd vdd sg13_lv_pmos w=2u l=0.26u
xin1_1 im1 c1 vss vss sg13_lv_nmos w=1u l=0.26u
xip2_1 lo1 im1 vdd vdd sg13_lv_pmos w=4u l=0.13u
xin2_1 lo1 im1 vss vss sg13_lv_nmos w=2u l=0.13u
xip1_5 im5 c5 vdd vdd sg13_lv_pmos w=2u l=0.26u
xin1_5 im5 c5 vss vss sg13_lv_nmos w=1u l=0.26u
xip2_5 lo5 im5 vdd vdd sg13_lv_pmos w=4u l=0.13u
xin2_5 lo5 im5 vss vss sg13_lv_nmos w=2u l=0.13u
xilp_1 im1 im5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xiln_1 im1 im5 vss vss sg13_lv_nmos w=0.3u l=0.13u
xilp_5 im5 im1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xiln_5 im5 im1 vss vss sg13_lv_nmos w=0.3u l=0.13u

* i buffer 2, phases 2 and 6
xip1_2 im2 c2 vdd vdd sg13_lv_pmos w=2u l=0.26u
xin1_2 im2 c2 vss vss sg13_lv_nmos w=1u l=0.26u
xip2_2 lo2 im2 vdd vdd sg13_lv_pmos w=4u l=0.13u
xin2_2 lo2 im2 vss vss sg13_lv_nmos w=2u l=0.13u
xip1_6 im6 c6 vdd vdd sg13_lv_pmos w=2u l=0.26u
xin1_6 im6 c6 vss vss sg13_lv_nmos w=1u l=0.26u
xip2_6 lo6 im6 vdd vdd sg13_lv_pmos w=4u l=0.13u
xin2_6 lo6 im6 vss vss sg13_lv_nmos w=2u l=0.13u
xilp_2 im2 im6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xiln_2 im2 im6 vss vss sg13_lv_nmos w=0.3u l=0.13u
xilp_6 im6 im2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xiln_6 im6 im2 vss vss sg13_lv_nmos w=0.3u l=0.13u

* i buffer 3, phases 3 and 7
xip1_3 im3 c3 vdd vdd sg13_lv_pmos w=2u l=0.26u
xin1_3 im3 c3 vss vss sg13_lv_nmos w=1u l=0.26u
xip2_3 lo3 im3 vdd vdd sg13_lv_pmos w=4u l=0.13u
xin2_3 lo3 im3 vss vss sg13_lv_nmos w=2u l=0.13u
xip1_7 im7 c7 vdd vdd sg13_lv_pmos w=2u l=0.26u
xin1_7 im7 c7 vss vss sg13_lv_nmos w=1u l=0.26u
xip2_7 lo7 im7 vdd vdd sg13_lv_pmos w=4u l=0.13u
xin2_7 lo7 im7 vss vss sg13_lv_nmos w=2u l=0.13u
xilp_3 im3 im7 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xiln_3 im3 im7 vss vss sg13_lv_nmos w=0.3u l=0.13u
xilp_7 im7 im3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xiln_7 im7 im3 vss vss sg13_lv_nmos w=0.3u l=0.13u

* q buffer 0, phases 0 and 4
xqp1_0 qm0 c0 vdd vdd sg13_lv_pmos w=2u l=0.26u
xqn1_0 qm0 c0 vss vss sg13_lv_nmos w=1u l=0.26u
xqp2_0 q0 qm0 vdd vdd sg13_lv_pmos w=4u l=0.13u
xqn2_0 q0 qm0 vss vss sg13_lv_nmos w=2u l=0.13u
xqp1_4 qm4 c4 vdd vdd sg13_lv_pmos w=2u l=0.26u
xqn1_4 qm4 c4 vss vss sg13_lv_nmos w=1u l=0.26u
xqp2_4 q4 qm4 vdd vdd sg13_lv_pmos w=4u l=0.13u
xqn2_4 q4 qm4 vss vss sg13_lv_nmos w=2u l=0.13u
xqlp_0 qm0 qm4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xqln_0 qm0 qm4 vss vss sg13_lv_nmos w=0.3u l=0.13u
xqlp_4 qm4 qm0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xqln_4 qm4 qm0 vss vss sg13_lv_nmos w=0.3u l=0.13u

* q buffer 1, phases 1 and 5
xqp1_1 qm1 c1 vdd vdd sg13_lv_pmos w=2u l=0.26u
xqn1_1 qm1 c1 vss vss sg13_lv_nmos w=1u l=0.26u
xqp2_1 q1 qm1 vdd vdd sg13_lv_pmos w=4u l=0.13u
xqn2_1 q1 qm1 vss vss sg13_lv_nmos w=2u l=0.13u
xqp1_5 qm5 c5 vdd vdd sg13_lv_pmos w=2u l=0.26u
xqn1_5 qm5 c5 vss vss sg13_lv_nmos w=1u l=0.26u
xqp2_5 q5 qm5 vdd vdd sg13_lv_pmos w=4u l=0.13u
xqn2_5 q5 qm5 vss vss sg13_lv_nmos w=2u l=0.13u
xqlp_1 qm1 qm5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xqln_1 qm1 qm5 vss vss sg13_lv_nmos w=0.3u l=0.13u
xqlp_5 qm5 qm1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xqln_5 qm5 qm1 vss vss sg13_lv_nmos w=0.3u l=0.13u

* q buffer 2, phases 2 and 6
xqp1_2 qm2 c2 vdd vdd sg13_lv_pmos w=2u l=0.26u
xqn1_2 qm2 c2 vss vss sg13_lv_nmos w=1u l=0.26u
xqp2_2 q2 qm2 vdd vdd sg13_lv_pmos w=4u l=0.13u
xqn2_2 q2 qm2 vss vss sg13_lv_nmos w=2u l=0.13u
xqp1_6 qm6 c6 vdd vdd sg13_lv_pmos w=2u l=0.26u
xqn1_6 qm6 c6 vss vss sg13_lv_nmos w=1u l=0.26u
xqp2_6 q6 qm6 vdd vdd sg13_lv_pmos w=4u l=0.13u
xqn2_6 q6 qm6 vss vss sg13_lv_nmos w=2u l=0.13u
xqlp_2 qm2 qm6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xqln_2 qm2 qm6 vss vss sg13_lv_nmos w=0.3u l=0.13u
xqlp_6 qm6 qm2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xqln_6 qm6 qm2 vss vss sg13_lv_nmos w=0.3u l=0.13u

* q buffer 3, phases 3 and 7
xqp1_3 qm3 c3 vdd vdd sg13_lv_pmos w=2u l=0.26u
xqn1_3 qm3 c3 vss vss sg13_lv_nmos w=1u l=0.26u
xqp2_3 q3 qm3 vdd vdd sg13_lv_pmos w=4u l=0.13u
xqn2_3 q3 qm3 vss vss sg13_lv_nmos w=2u l=0.13u
xqp1_7 qm7 c7 vdd vdd sg13_lv_pmos w=2u l=0.26u
xqn1_7 qm7 c7 vss vss sg13_lv_nmos w=1u l=0.26u
xqp2_7 q7 qm7 vdd vdd sg13_lv_pmos w=4u l=0.13u
xqn2_7 q7 qm7 vss vss sg13_lv_nmos w=2u l=0.13u
xqlp_3 qm3 qm7 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xqln_3 qm3 qm7 vss vss sg13_lv_nmos w=0.3u l=0.13u
xqlp_7 qm7 qm3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xqln_7 qm7 qm3 vss vss sg13_lv_nmos w=0.3u l=0.13u

* q-side dummy loads, each a 7-unit switch gate and two monitor
* transmission gates held off, with q_k on their drains
xdsw0 vss q0 vss vss sg13_lv_nmos w=2.1u l=0.28u
xdtn0_0 q0 vss vss vss sg13_lv_nmos w=0.5u l=0.13u
xdtp0_0 q0 vdd vdd vdd sg13_lv_pmos w=1u l=0.13u
xdtn0_1 q0 vss vss vss sg13_lv_nmos w=0.5u l=0.13u
xdtp0_1 q0 vdd vdd vdd sg13_lv_pmos w=1u l=0.13u
xdsw1 vss q1 vss vss sg13_lv_nmos w=2.1u l=0.28u
xdtn1_0 q1 vss vss vss sg13_lv_nmos w=0.5u l=0.13u
xdtp1_0 q1 vdd vdd vdd sg13_lv_pmos w=1u l=0.13u
xdtn1_1 q1 vss vss vss sg13_lv_nmos w=0.5u l=0.13u
xdtp1_1 q1 vdd vdd vdd sg13_lv_pmos w=1u l=0.13u
xdsw2 vss q2 vss vss sg13_lv_nmos w=2.1u l=0.28u
xdtn2_0 q2 vss vss vss sg13_lv_nmos w=0.5u l=0.13u
xdtp2_0 q2 vdd vdd vdd sg13_lv_pmos w=1u l=0.13u
xdtn2_1 q2 vss vss vss sg13_lv_nmos w=0.5u l=0.13u
xdtp2_1 q2 vdd vdd vdd sg13_lv_pmos w=1u l=0.13u
xdsw3 vss q3 vss vss sg13_lv_nmos w=2.1u l=0.28u
xdtn3_0 q3 vss vss vss sg13_lv_nmos w=0.5u l=0.13u
xdtp3_0 q3 vdd vdd vdd sg13_lv_pmos w=1u l=0.13u
xdtn3_1 q3 vss vss vss sg13_lv_nmos w=0.5u l=0.13u
xdtp3_1 q3 vdd vdd vdd sg13_lv_pmos w=1u l=0.13u
xdsw4 vss q4 vss vss sg13_lv_nmos w=2.1u l=0.28u
xdtn4_0 q4 vss vss vss sg13_lv_nmos w=0.5u l=0.13u
xdtp4_0 q4 vdd vdd vdd sg13_lv_pmos w=1u l=0.13u
xdtn4_1 q4 vss vss vss sg13_lv_nmos w=0.5u l=0.13u
xdtp4_1 q4 vdd vdd vdd sg13_lv_pmos w=1u l=0.13u
xdsw5 vss q5 vss vss sg13_lv_nmos w=2.1u l=0.28u
xdtn5_0 q5 vss vss vss sg13_lv_nmos w=0.5u l=0.13u
xdtp5_0 q5 vdd vdd vdd sg13_lv_pmos w=1u l=0.13u
xdtn5_1 q5 vss vss vss sg13_lv_nmos w=0.5u l=0.13u
xdtp5_1 q5 vdd vdd vdd sg13_lv_pmos w=1u l=0.13u
xdsw6 vss q6 vss vss sg13_lv_nmos w=2.1u l=0.28u
xdtn6_0 q6 vss vss vss sg13_lv_nmos w=0.5u l=0.13u
xdtp6_0 q6 vdd vdd vdd sg13_lv_pmos w=1u l=0.13u
xdtn6_1 q6 vss vss vss sg13_lv_nmos w=0.5u l=0.13u
xdtp6_1 q6 vdd vdd vdd sg13_lv_pmos w=1u l=0.13u
xdsw7 vss q7 vss vss sg13_lv_nmos w=2.1u l=0.28u
xdtn7_0 q7 vss vss vss sg13_lv_nmos w=0.5u l=0.13u
xdtp7_0 q7 vdd vdd vdd sg13_lv_pmos w=1u l=0.13u
xdtn7_1 q7 vss vss vss sg13_lv_nmos w=0.5u l=0.13u
xdtp7_1 q7 vdd vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends lobuf
