.subckt lobuf c0 c1 c2 c3 c4 c5 c6 c7 lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 vdd vss

* first stage at twice minimum length for matching, second stage sized for
* 40 ps edges into a 7-unit switch gate, two transmission gates and 15 ff of
* wire; latch at 0.65 of the first stage's width, because the corrector's
* pulses are narrow and each pair must switch on the rising edges of its inputs

* i buffer 0, phases 0 and 4
xip1_0 im0 c0 vdd vdd sg13_lv_pmos w=2u l=0.26u
xin1_0 im0 c0 vss vss sg13_lv_nmos w=1u l=0.26u
xip2_0 lo0 im0 vdd vdd sg13_lv_pmos w=4u l=0.13u
xin2_0 lo0 im0 vss vss sg13_lv_nmos w=2u l=0.13u
xip1_4 im4 c4 vdd vdd sg13_lv_pmos w=2u l=0.26u
xin1_4 im4 c4 vss vss sg13_lv_nmos w=1u l=0.26u
xip2_4 lo4 im4 vdd vdd sg13_lv_pmos w=4u l=0.13u
xin2_4 lo4 im4 vss vss sg13_lv_nmos w=2u l=0.13u
xilp_0 im0 im4 vdd vdd sg13_lv_pmos w=1.3u l=0.13u
xiln_0 im0 im4 vss vss sg13_lv_nmos w=0.65u l=0.13u
xilp_4 im4 im0 vdd vdd sg13_lv_pmos w=1.3u l=0.13u
xiln_4 im4 im0 vss vss sg13_lv_nmos w=0.65u l=0.13u

* i buffer 1, phases 1 and 5
xip1_1 im1 c1 vdd vdd sg13_lv_pmos w=2u l=0.26u
xin1_1 im1 c1 vss vss sg13_lv_nmos w=1u l=0.26u
xip2_1 lo1 im1 vdd vdd sg13_lv_pmos w=4u l=0.13u
xin2_1 lo1 im1 vss vss sg13_lv_nmos w=2u l=0.13u
xip1_5 im5 c5 vdd vdd sg13_lv_pmos w=2u l=0.26u
xin1_5 im5 c5 vss vss sg13_lv_nmos w=1u l=0.26u
xip2_5 lo5 im5 vdd vdd sg13_lv_pmos w=4u l=0.13u
xin2_5 lo5 im5 vss vss sg13_lv_nmos w=2u l=0.13u
xilp_1 im1 im5 vdd vdd sg13_lv_pmos w=1.3u l=0.13u
xiln_1 im1 im5 vss vss sg13_lv_nmos w=0.65u l=0.13u
xilp_5 im5 im1 vdd vdd sg13_lv_pmos w=1.3u l=0.13u
xiln_5 im5 im1 vss vss sg13_lv_nmos w=0.65u l=0.13u

* i buffer 2, phases 2 and 6
xip1_2 im2 c2 vdd vdd sg13_lv_pmos w=2u l=0.26u
xin1_2 im2 c2 vss vss sg13_lv_nmos w=1u l=0.26u
xip2_2 lo2 im2 vdd vdd sg13_lv_pmos w=4u l=0.13u
xin2_2 lo2 im2 vss vss sg13_lv_nmos w=2u l=0.13u
xip1_6 im6 c6 vdd vdd sg13_lv_pmos w=2u l=0.26u
xin1_6 im6 c6 vss vss sg13_lv_nmos w=1u l=0.26u
xip2_6 lo6 im6 vdd vdd sg13_lv_pmos w=4u l=0.13u
xin2_6 lo6 im6 vss vss sg13_lv_nmos w=2u l=0.13u
xilp_2 im2 im6 vdd vdd sg13_lv_pmos w=1.3u l=0.13u
xiln_2 im2 im6 vss vss sg13_lv_nmos w=0.65u l=0.13u
xilp_6 im6 im2 vdd vdd sg13_lv_pmos w=1.3u l=0.13u
xiln_6 im6 im2 vss vss sg13_lv_nmos w=0.65u l=0.13u

* i buffer 3, phases 3 and 7
xip1_3 im3 c3 vdd vdd sg13_lv_pmos w=2u l=0.26u
xin1_3 im3 c3 vss vss sg13_lv_nmos w=1u l=0.26u
xip2_3 lo3 im3 vdd vdd sg13_lv_pmos w=4u l=0.13u
xin2_3 lo3 im3 vss vss sg13_lv_nmos w=2u l=0.13u
xip1_7 im7 c7 vdd vdd sg13_lv_pmos w=2u l=0.26u
xin1_7 im7 c7 vss vss sg13_lv_nmos w=1u l=0.26u
xip2_7 lo7 im7 vdd vdd sg13_lv_pmos w=4u l=0.13u
xin2_7 lo7 im7 vss vss sg13_lv_nmos w=2u l=0.13u
xilp_3 im3 im7 vdd vdd sg13_lv_pmos w=1.3u l=0.13u
xiln_3 im3 im7 vss vss sg13_lv_nmos w=0.65u l=0.13u
xilp_7 im7 im3 vdd vdd sg13_lv_pmos w=1.3u l=0.13u
xiln_7 im7 im3 vss vss sg13_lv_nmos w=0.65u l=0.13u

* q buffer 0, phases 0 and 4
xqp1_0 qm0 c0 vdd vdd sg13_lv_pmos w=2u l=0.26u
xqn1_0 qm0 c0 vss vss sg13_lv_nmos w=1u l=0.26u
xqp2_0 q0 qm0 vdd vdd sg13_lv_pmos w=4u l=0.13u
xqn2_0 q0 qm0 vss vss sg13_lv_nmos w=2u l=0.13u
xqp1_4 qm4 c4 vdd vdd sg13_lv_pmos w=2u l=0.26u
xqn1_4 qm4 c4 vss vss sg13_lv_nmos w=1u l=0.26u
xqp2_4 q4 qm4 vdd vdd sg13_lv_pmos w=4u l=0.13u
xqn2_4 q4 qm4 vss vss sg13_lv_nmos w=2u l=0.13u
xqlp_0 qm0 qm4 vdd vdd sg13_lv_pmos w=1.3u l=0.13u
xqln_0 qm0 qm4 vss vss sg13_lv_nmos w=0.65u l=0.13u
xqlp_4 qm4 qm0 vdd vdd sg13_lv_pmos w=1.3u l=0.13u
xqln_4 qm4 qm0 vss vss sg13_lv_nmos w=0.65u l=0.13u

* q buffer 1, phases 1 and 5
xqp1_1 qm1 c1 vdd vdd sg13_lv_pmos w=2u l=0.26u
xqn1_1 qm1 c1 vss vss sg13_lv_nmos w=1u l=0.26u
xqp2_1 q1 qm1 vdd vdd sg13_lv_pmos w=4u l=0.13u
xqn2_1 q1 qm1 vss vss sg13_lv_nmos w=2u l=0.13u
xqp1_5 qm5 c5 vdd vdd sg13_lv_pmos w=2u l=0.26u
xqn1_5 qm5 c5 vss vss sg13_lv_nmos w=1u l=0.26u
xqp2_5 q5 qm5 vdd vdd sg13_lv_pmos w=4u l=0.13u
xqn2_5 q5 qm5 vss vss sg13_lv_nmos w=2u l=0.13u
xqlp_1 qm1 qm5 vdd vdd sg13_lv_pmos w=1.3u l=0.13u
xqln_1 qm1 qm5 vss vss sg13_lv_nmos w=0.65u l=0.13u
xqlp_5 qm5 qm1 vdd vdd sg13_lv_pmos w=1.3u l=0.13u
xqln_5 qm5 qm1 vss vss sg13_lv_nmos w=0.65u l=0.13u

* q buffer 2, phases 2 and 6
xqp1_2 qm2 c2 vdd vdd sg13_lv_pmos w=2u l=0.26u
xqn1_2 qm2 c2 vss vss sg13_lv_nmos w=1u l=0.26u
xqp2_2 q2 qm2 vdd vdd sg13_lv_pmos w=4u l=0.13u
xqn2_2 q2 qm2 vss vss sg13_lv_nmos w=2u l=0.13u
xqp1_6 qm6 c6 vdd vdd sg13_lv_pmos w=2u l=0.26u
xqn1_6 qm6 c6 vss vss sg13_lv_nmos w=1u l=0.26u
xqp2_6 q6 qm6 vdd vdd sg13_lv_pmos w=4u l=0.13u
xqn2_6 q6 qm6 vss vss sg13_lv_nmos w=2u l=0.13u
xqlp_2 qm2 qm6 vdd vdd sg13_lv_pmos w=1.3u l=0.13u
xqln_2 qm2 qm6 vss vss sg13_lv_nmos w=0.65u l=0.13u
xqlp_6 qm6 qm2 vdd vdd sg13_lv_pmos w=1.3u l=0.13u
xqln_6 qm6 qm2 vss vss sg13_lv_nmos w=0.65u l=0.13u

* q buffer 3, phases 3 and 7
xqp1_3 qm3 c3 vdd vdd sg13_lv_pmos w=2u l=0.26u
xqn1_3 qm3 c3 vss vss sg13_lv_nmos w=1u l=0.26u
xqp2_3 q3 qm3 vdd vdd sg13_lv_pmos w=4u l=0.13u
xqn2_3 q3 qm3 vss vss sg13_lv_nmos w=2u l=0.13u
xqp1_7 qm7 c7 vdd vdd sg13_lv_pmos w=2u l=0.26u
xqn1_7 qm7 c7 vss vss sg13_lv_nmos w=1u l=0.26u
xqp2_7 q7 qm7 vdd vdd sg13_lv_pmos w=4u l=0.13u
xqn2_7 q7 qm7 vss vss sg13_lv_nmos w=2u l=0.13u
xqlp_3 qm3 qm7 vdd vdd sg13_lv_pmos w=1.3u l=0.13u
xqln_3 qm3 qm7 vss vss sg13_lv_nmos w=0.65u l=0.13u
xqlp_7 qm7 qm3 vdd vdd sg13_lv_pmos w=1.3u l=0.13u
xqln_7 qm7 qm3 vss vss sg13_lv_nmos w=0.65u l=0.13u

* q-side dummy loads, the gate area of one i-side output's load: a 7-unit switch
* (0.588 um2) and the nmos (0.208 um2) and pmos (0.52 um2) of two monitor pass gates
xdn0 vss q0 vss vss sg13_lv_nmos w=2.84u l=0.28u $ 0.796 um2 of nmos gate
xdp0 vdd q0 vdd vdd sg13_lv_pmos w=4u l=0.13u $ 0.52 um2 of pmos gate
xdn1 vss q1 vss vss sg13_lv_nmos w=2.84u l=0.28u $ 0.796 um2 of nmos gate
xdp1 vdd q1 vdd vdd sg13_lv_pmos w=4u l=0.13u $ 0.52 um2 of pmos gate
xdn2 vss q2 vss vss sg13_lv_nmos w=2.84u l=0.28u $ 0.796 um2 of nmos gate
xdp2 vdd q2 vdd vdd sg13_lv_pmos w=4u l=0.13u $ 0.52 um2 of pmos gate
xdn3 vss q3 vss vss sg13_lv_nmos w=2.84u l=0.28u $ 0.796 um2 of nmos gate
xdp3 vdd q3 vdd vdd sg13_lv_pmos w=4u l=0.13u $ 0.52 um2 of pmos gate
xdn4 vss q4 vss vss sg13_lv_nmos w=2.84u l=0.28u $ 0.796 um2 of nmos gate
xdp4 vdd q4 vdd vdd sg13_lv_pmos w=4u l=0.13u $ 0.52 um2 of pmos gate
xdn5 vss q5 vss vss sg13_lv_nmos w=2.84u l=0.28u $ 0.796 um2 of nmos gate
xdp5 vdd q5 vdd vdd sg13_lv_pmos w=4u l=0.13u $ 0.52 um2 of pmos gate
xdn6 vss q6 vss vss sg13_lv_nmos w=2.84u l=0.28u $ 0.796 um2 of nmos gate
xdp6 vdd q6 vdd vdd sg13_lv_pmos w=4u l=0.13u $ 0.52 um2 of pmos gate
xdn7 vss q7 vss vss sg13_lv_nmos w=2.84u l=0.28u $ 0.796 um2 of nmos gate
xdp7 vdd q7 vdd vdd sg13_lv_pmos w=4u l=0.13u $ 0.52 um2 of pmos gate
.ends lobuf
