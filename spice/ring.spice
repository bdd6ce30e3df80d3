.subckt ring inj_p inj_n band0 band1 r0 r1 r2 r3 r4 r5 r6 r7 vdd vss

* lo-tracking bias: two switched caps pull 2*cs*vdd*flo out of node dump,
* which the common-gate device holds at vss because its gate is the nmos
* mirror node at the same current density
xsa1 topa inj_p vss vss sg13_lv_nmos w=1u l=0.13u
xsa2 bota inj_n vdd vdd sg13_lv_pmos w=2u l=0.13u
xsa3 bota inj_n vss vss sg13_lv_nmos w=1u l=0.13u
xsa4 topa inj_n dump vss sg13_lv_nmos w=1u l=0.13u
xcsa bota topa cap_cmim w=6.6u l=6.6u
xsb1 topb inj_n vss vss sg13_lv_nmos w=1u l=0.13u
xsb2 botb inj_p vdd vdd sg13_lv_pmos w=2u l=0.13u
xsb3 botb inj_p vss vss sg13_lv_nmos w=1u l=0.13u
xsb4 topb inj_p dump vss sg13_lv_nmos w=1u l=0.13u
xcsb botb topb cap_cmim w=6.6u l=6.6u

* band trim: band0 adds 30% and band1 60% to each switched cap, so the
* bands step the ring's current by about 1.0, 1.3, 1.6 and 1.9 times
xba0 topa band0 trima0 vss sg13_lv_nmos w=1u l=0.13u
xca0 bota trima0 cap_cmim w=3.6u l=3.6u
xbb0 topb band0 trimb0 vss sg13_lv_nmos w=1u l=0.13u
xcb0 botb trimb0 cap_cmim w=3.6u l=3.6u
xba1 topa band1 trima1 vss sg13_lv_nmos w=2u l=0.13u
xca1 bota trima1 cap_cmim w=5.1u l=5.1u
xbb1 topb band1 trimb1 vss sg13_lv_nmos w=2u l=0.13u
xcb1 botb trimb1 cap_cmim w=5.1u l=5.1u

* dump node and mirror filtering, keeps the 2*flo ripple of the stage current under 1%
xcdump dump vss cap_cmim w=26u l=26u
xcg pbias nbias dump vss sg13_lv_nmos w=3u l=0.26u
xpd pbias pbias vdd vdd sg13_lv_pmos w=4u l=0.26u
xcp vdd pbias cap_cmim w=36u l=36u
xpm nbias pbias vdd vdd sg13_lv_pmos w=4u l=0.26u
xnd nbias nbias vss vss sg13_lv_nmos w=2u l=0.26u
xcn nbias vss cap_cmim w=26u l=26u

* always-on current, starts the ring with the lo at rest; at a fifth of this
* the ring took over 100 ns to leave its common-mode state from noise
xon pbias vdd vss vss sg13_lv_nmos w=1.5u l=6u

* stage heads and feet, one pair a stage, twice the reference current
xh0 vh0 pbias vdd vdd sg13_lv_pmos w=8u l=0.26u
xf0 vl0 nbias vss vss sg13_lv_nmos w=4u l=0.26u
xh1 vh1 pbias vdd vdd sg13_lv_pmos w=8u l=0.26u
xf1 vl1 nbias vss vss sg13_lv_nmos w=4u l=0.26u
xh2 vh2 pbias vdd vdd sg13_lv_pmos w=8u l=0.26u
xf2 vl2 nbias vss vss sg13_lv_nmos w=4u l=0.26u
xh3 vh3 pbias vdd vdd sg13_lv_pmos w=8u l=0.26u
xf3 vl3 nbias vss vss sg13_lv_nmos w=4u l=0.26u

* stage 0, crossed at the wrap: 0p from 3n, 0n from 3p
xp0p r0 r3 vh0 vdd sg13_lv_pmos w=2u l=0.13u
xn0p r0 r3 vl0 vss sg13_lv_nmos w=1u l=0.13u
xp0n r4 r7 vh0 vdd sg13_lv_pmos w=2u l=0.13u
xn0n r4 r7 vl0 vss sg13_lv_nmos w=1u l=0.13u

* stage 1: 1p = r5, 1n = r1
xp1p r5 r0 vh1 vdd sg13_lv_pmos w=2u l=0.13u
xn1p r5 r0 vl1 vss sg13_lv_nmos w=1u l=0.13u
xp1n r1 r4 vh1 vdd sg13_lv_pmos w=2u l=0.13u
xn1n r1 r4 vl1 vss sg13_lv_nmos w=1u l=0.13u

* stage 2: 2p = r2, 2n = r6
xp2p r2 r5 vh2 vdd sg13_lv_pmos w=2u l=0.13u
xn2p r2 r5 vl2 vss sg13_lv_nmos w=1u l=0.13u
xp2n r6 r1 vh2 vdd sg13_lv_pmos w=2u l=0.13u
xn2n r6 r1 vl2 vss sg13_lv_nmos w=1u l=0.13u

* stage 3: 3p = r7, 3n = r3
xp3p r7 r2 vh3 vdd sg13_lv_pmos w=2u l=0.13u
xn3p r7 r2 vl3 vss sg13_lv_nmos w=1u l=0.13u
xp3n r3 r6 vh3 vdd sg13_lv_pmos w=2u l=0.13u
xn3n r3 r6 vl3 vss sg13_lv_nmos w=1u l=0.13u

* latch inverters, half the main width: breaks the common-mode latch of a ring at rest
xlp0a r4 r0 vh0 vdd sg13_lv_pmos w=1u l=0.13u
xln0a r4 r0 vl0 vss sg13_lv_nmos w=0.5u l=0.13u
xlp0b r0 r4 vh0 vdd sg13_lv_pmos w=1u l=0.13u
xln0b r0 r4 vl0 vss sg13_lv_nmos w=0.5u l=0.13u
xlp1a r1 r5 vh1 vdd sg13_lv_pmos w=1u l=0.13u
xln1a r1 r5 vl1 vss sg13_lv_nmos w=0.5u l=0.13u
xlp1b r5 r1 vh1 vdd sg13_lv_pmos w=1u l=0.13u
xln1b r5 r1 vl1 vss sg13_lv_nmos w=0.5u l=0.13u
xlp2a r6 r2 vh2 vdd sg13_lv_pmos w=1u l=0.13u
xln2a r6 r2 vl2 vss sg13_lv_nmos w=0.5u l=0.13u
xlp2b r2 r6 vh2 vdd sg13_lv_pmos w=1u l=0.13u
xln2b r2 r6 vl2 vss sg13_lv_nmos w=0.5u l=0.13u
xlp3a r3 r7 vh3 vdd sg13_lv_pmos w=1u l=0.13u
xln3a r3 r7 vl3 vss sg13_lv_nmos w=0.5u l=0.13u
xlp3b r7 r3 vh3 vdd sg13_lv_pmos w=1u l=0.13u
xln3b r7 r3 vl3 vss sg13_lv_nmos w=0.5u l=0.13u

* node loads, cap_cmim so that the ring's delay tracks the switched caps
xl0 r0 vss cap_cmim w=3.65u l=3.65u
xl1 r1 vss cap_cmim w=3.65u l=3.65u
xl2 r2 vss cap_cmim w=3.65u l=3.65u
xl3 r3 vss cap_cmim w=3.65u l=3.65u
xl4 r4 vss cap_cmim w=3.65u l=3.65u
xl5 r5 vss cap_cmim w=3.65u l=3.65u
xl6 r6 vss cap_cmim w=3.65u l=3.65u
xl7 r7 vss cap_cmim w=3.65u l=3.65u

* injection into stage 0, unstarved so the lock range covers the residual detuning
xjpp r0 inj_p vdd vdd sg13_lv_pmos w=2u l=0.13u
xjpn r0 inj_p vss vss sg13_lv_nmos w=1u l=0.13u
xjnp r4 inj_n vdd vdd sg13_lv_pmos w=2u l=0.13u
xjnn r4 inj_n vss vss sg13_lv_nmos w=1u l=0.13u
.ends ring
