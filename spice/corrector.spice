.subckt corrector r0 r1 r2 r3 r4 r5 r6 r7 c0 c1 c2 c3 c4 c5 c6 c7 vdd vss

* set a pulls down far harder than it pulls up, so c_k rises only when set a
* releases it at phase k+1 and falls with set c and phase k-1. this centres each
* pulse between its neighbours at every corner but narrows it, and the lo
* buffers' latches restore the duty cycle

* set c, c_k from r_(k+4)
* 5u nmos to follow 1 ghz at ss_cold, 6.4u pmos to stay under set a's nmos,
* each in two halves; 0.2u keeps the ring's load down. set c carries most of
* the block's 0.29 degree of sigma a phase at ss_cold (make block-mismatch)
xcp0a c0 r4 vdd vdd sg13_lv_pmos w=3.2u l=0.2u
xcp0b c0 r4 vdd vdd sg13_lv_pmos w=3.2u l=0.2u
xcn0a c0 r4 vss vss sg13_lv_nmos w=2.5u l=0.2u
xcn0b c0 r4 vss vss sg13_lv_nmos w=2.5u l=0.2u
xcp1a c1 r5 vdd vdd sg13_lv_pmos w=3.2u l=0.2u
xcp1b c1 r5 vdd vdd sg13_lv_pmos w=3.2u l=0.2u
xcn1a c1 r5 vss vss sg13_lv_nmos w=2.5u l=0.2u
xcn1b c1 r5 vss vss sg13_lv_nmos w=2.5u l=0.2u
xcp2a c2 r6 vdd vdd sg13_lv_pmos w=3.2u l=0.2u
xcp2b c2 r6 vdd vdd sg13_lv_pmos w=3.2u l=0.2u
xcn2a c2 r6 vss vss sg13_lv_nmos w=2.5u l=0.2u
xcn2b c2 r6 vss vss sg13_lv_nmos w=2.5u l=0.2u
xcp3a c3 r7 vdd vdd sg13_lv_pmos w=3.2u l=0.2u
xcp3b c3 r7 vdd vdd sg13_lv_pmos w=3.2u l=0.2u
xcn3a c3 r7 vss vss sg13_lv_nmos w=2.5u l=0.2u
xcn3b c3 r7 vss vss sg13_lv_nmos w=2.5u l=0.2u
xcp4a c4 r0 vdd vdd sg13_lv_pmos w=3.2u l=0.2u
xcp4b c4 r0 vdd vdd sg13_lv_pmos w=3.2u l=0.2u
xcn4a c4 r0 vss vss sg13_lv_nmos w=2.5u l=0.2u
xcn4b c4 r0 vss vss sg13_lv_nmos w=2.5u l=0.2u
xcp5a c5 r1 vdd vdd sg13_lv_pmos w=3.2u l=0.2u
xcp5b c5 r1 vdd vdd sg13_lv_pmos w=3.2u l=0.2u
xcn5a c5 r1 vss vss sg13_lv_nmos w=2.5u l=0.2u
xcn5b c5 r1 vss vss sg13_lv_nmos w=2.5u l=0.2u
xcp6a c6 r2 vdd vdd sg13_lv_pmos w=3.2u l=0.2u
xcp6b c6 r2 vdd vdd sg13_lv_pmos w=3.2u l=0.2u
xcn6a c6 r2 vss vss sg13_lv_nmos w=2.5u l=0.2u
xcn6b c6 r2 vss vss sg13_lv_nmos w=2.5u l=0.2u
xcp7a c7 r3 vdd vdd sg13_lv_pmos w=3.2u l=0.2u
xcp7b c7 r3 vdd vdd sg13_lv_pmos w=3.2u l=0.2u
xcn7a c7 r3 vss vss sg13_lv_nmos w=2.5u l=0.2u
xcn7b c7 r3 vss vss sg13_lv_nmos w=2.5u l=0.2u

* set a, c_k from c_(k+3) and c_(k+5)
* 4.4u nmos at 0.39u in two halves outdrives set c's pmos at every corner.
* 1u pmos only holds the node and keeps fight current low
xap0_3 c0 c3 vdd vdd sg13_lv_pmos w=1u l=0.26u
xan0_3a c0 c3 vss vss sg13_lv_nmos w=2.2u l=0.39u
xan0_3b c0 c3 vss vss sg13_lv_nmos w=2.2u l=0.39u
xap0_5 c0 c5 vdd vdd sg13_lv_pmos w=1u l=0.26u
xan0_5a c0 c5 vss vss sg13_lv_nmos w=2.2u l=0.39u
xan0_5b c0 c5 vss vss sg13_lv_nmos w=2.2u l=0.39u
xap1_3 c1 c4 vdd vdd sg13_lv_pmos w=1u l=0.26u
xan1_3a c1 c4 vss vss sg13_lv_nmos w=2.2u l=0.39u
xan1_3b c1 c4 vss vss sg13_lv_nmos w=2.2u l=0.39u
xap1_5 c1 c6 vdd vdd sg13_lv_pmos w=1u l=0.26u
xan1_5a c1 c6 vss vss sg13_lv_nmos w=2.2u l=0.39u
xan1_5b c1 c6 vss vss sg13_lv_nmos w=2.2u l=0.39u
xap2_3 c2 c5 vdd vdd sg13_lv_pmos w=1u l=0.26u
xan2_3a c2 c5 vss vss sg13_lv_nmos w=2.2u l=0.39u
xan2_3b c2 c5 vss vss sg13_lv_nmos w=2.2u l=0.39u
xap2_5 c2 c7 vdd vdd sg13_lv_pmos w=1u l=0.26u
xan2_5a c2 c7 vss vss sg13_lv_nmos w=2.2u l=0.39u
xan2_5b c2 c7 vss vss sg13_lv_nmos w=2.2u l=0.39u
xap3_3 c3 c6 vdd vdd sg13_lv_pmos w=1u l=0.26u
xan3_3a c3 c6 vss vss sg13_lv_nmos w=2.2u l=0.39u
xan3_3b c3 c6 vss vss sg13_lv_nmos w=2.2u l=0.39u
xap3_5 c3 c0 vdd vdd sg13_lv_pmos w=1u l=0.26u
xan3_5a c3 c0 vss vss sg13_lv_nmos w=2.2u l=0.39u
xan3_5b c3 c0 vss vss sg13_lv_nmos w=2.2u l=0.39u
xap4_3 c4 c7 vdd vdd sg13_lv_pmos w=1u l=0.26u
xan4_3a c4 c7 vss vss sg13_lv_nmos w=2.2u l=0.39u
xan4_3b c4 c7 vss vss sg13_lv_nmos w=2.2u l=0.39u
xap4_5 c4 c1 vdd vdd sg13_lv_pmos w=1u l=0.26u
xan4_5a c4 c1 vss vss sg13_lv_nmos w=2.2u l=0.39u
xan4_5b c4 c1 vss vss sg13_lv_nmos w=2.2u l=0.39u
xap5_3 c5 c0 vdd vdd sg13_lv_pmos w=1u l=0.26u
xan5_3a c5 c0 vss vss sg13_lv_nmos w=2.2u l=0.39u
xan5_3b c5 c0 vss vss sg13_lv_nmos w=2.2u l=0.39u
xap5_5 c5 c2 vdd vdd sg13_lv_pmos w=1u l=0.26u
xan5_5a c5 c2 vss vss sg13_lv_nmos w=2.2u l=0.39u
xan5_5b c5 c2 vss vss sg13_lv_nmos w=2.2u l=0.39u
xap6_3 c6 c1 vdd vdd sg13_lv_pmos w=1u l=0.26u
xan6_3a c6 c1 vss vss sg13_lv_nmos w=2.2u l=0.39u
xan6_3b c6 c1 vss vss sg13_lv_nmos w=2.2u l=0.39u
xap6_5 c6 c3 vdd vdd sg13_lv_pmos w=1u l=0.26u
xan6_5a c6 c3 vss vss sg13_lv_nmos w=2.2u l=0.39u
xan6_5b c6 c3 vss vss sg13_lv_nmos w=2.2u l=0.39u
xap7_3 c7 c2 vdd vdd sg13_lv_pmos w=1u l=0.26u
xan7_3a c7 c2 vss vss sg13_lv_nmos w=2.2u l=0.39u
xan7_3b c7 c2 vss vss sg13_lv_nmos w=2.2u l=0.39u
xap7_5 c7 c4 vdd vdd sg13_lv_pmos w=1u l=0.26u
xan7_5a c7 c4 vss vss sg13_lv_nmos w=2.2u l=0.39u
xan7_5b c7 c4 vss vss sg13_lv_nmos w=2.2u l=0.39u

* set b, c_k from c_(k+4)
* equal 2u pmos and 0.6u nmos currents, just enough to break the alternating
* latch. a stronger set b slows the corrector, which then loses 862 mhz at ss_cold
xbp0 c0 c4 vdd vdd sg13_lv_pmos w=2u l=0.26u
xbn0 c0 c4 vss vss sg13_lv_nmos w=0.6u l=0.26u
xbp1 c1 c5 vdd vdd sg13_lv_pmos w=2u l=0.26u
xbn1 c1 c5 vss vss sg13_lv_nmos w=0.6u l=0.26u
xbp2 c2 c6 vdd vdd sg13_lv_pmos w=2u l=0.26u
xbn2 c2 c6 vss vss sg13_lv_nmos w=0.6u l=0.26u
xbp3 c3 c7 vdd vdd sg13_lv_pmos w=2u l=0.26u
xbn3 c3 c7 vss vss sg13_lv_nmos w=0.6u l=0.26u
xbp4 c4 c0 vdd vdd sg13_lv_pmos w=2u l=0.26u
xbn4 c4 c0 vss vss sg13_lv_nmos w=0.6u l=0.26u
xbp5 c5 c1 vdd vdd sg13_lv_pmos w=2u l=0.26u
xbn5 c5 c1 vss vss sg13_lv_nmos w=0.6u l=0.26u
xbp6 c6 c2 vdd vdd sg13_lv_pmos w=2u l=0.26u
xbn6 c6 c2 vss vss sg13_lv_nmos w=0.6u l=0.26u
xbp7 c7 c3 vdd vdd sg13_lv_pmos w=2u l=0.26u
xbn7 c7 c3 vss vss sg13_lv_nmos w=0.6u l=0.26u
.ends corrector
