.subckt ring inj_p inj_n pbias nbias r0 r1 r2 r3 r4 r5 r6 r7 vdd vss

* heads and feet, eight times the bias diodes in ringbias; two instances each
* so that the four stages' currents match
xh0a vh0 pbias vdd vdd sg13_lv_pmos w=16u l=0.26u ng=2
xh0b vh0 pbias vdd vdd sg13_lv_pmos w=16u l=0.26u ng=2
xf0a vl0 nbias vss vss sg13_lv_nmos w=8u l=0.26u
xf0b vl0 nbias vss vss sg13_lv_nmos w=8u l=0.26u
xh1a vh1 pbias vdd vdd sg13_lv_pmos w=16u l=0.26u ng=2
xh1b vh1 pbias vdd vdd sg13_lv_pmos w=16u l=0.26u ng=2
xf1a vl1 nbias vss vss sg13_lv_nmos w=8u l=0.26u
xf1b vl1 nbias vss vss sg13_lv_nmos w=8u l=0.26u
xh2a vh2 pbias vdd vdd sg13_lv_pmos w=16u l=0.26u ng=2
xh2b vh2 pbias vdd vdd sg13_lv_pmos w=16u l=0.26u ng=2
xf2a vl2 nbias vss vss sg13_lv_nmos w=8u l=0.26u
xf2b vl2 nbias vss vss sg13_lv_nmos w=8u l=0.26u
xh3a vh3 pbias vdd vdd sg13_lv_pmos w=16u l=0.26u ng=2
xh3b vh3 pbias vdd vdd sg13_lv_pmos w=16u l=0.26u ng=2
xf3a vl3 nbias vss vss sg13_lv_nmos w=8u l=0.26u
xf3b vl3 nbias vss vss sg13_lv_nmos w=8u l=0.26u

* stage 0, crossed at the wrap: the ring path and the injection inverter share
* the stage's head and foot, so r0 and r4 slew like every other node and the
* injection takes 3 of the stage's 7 um
xp0p r0 r3 vh0 vdd sg13_lv_pmos w=4u l=0.13u
xn0p r0 r3 vl0 vss sg13_lv_nmos w=1.33u l=0.13u
xq0p r0 inj_p vh0 vdd sg13_lv_pmos w=3u l=0.13u
xm0p r0 inj_p vl0 vss sg13_lv_nmos w=1u l=0.13u
xp0n r4 r7 vh0 vdd sg13_lv_pmos w=4u l=0.13u
xn0n r4 r7 vl0 vss sg13_lv_nmos w=1.33u l=0.13u
xq0n r4 inj_n vh0 vdd sg13_lv_pmos w=3u l=0.13u
xm0n r4 inj_n vl0 vss sg13_lv_nmos w=1u l=0.13u
xlp0p r0 r4 vh0 vdd sg13_lv_pmos w=4u l=0.13u
xln0p r0 r4 vl0 vss sg13_lv_nmos w=1.33u l=0.13u
xlp0n r4 r0 vh0 vdd sg13_lv_pmos w=4u l=0.13u
xln0n r4 r0 vl0 vss sg13_lv_nmos w=1.33u l=0.13u

* stages 1 to 3 at stage 0's whole width, pmos three times the nmos for equal
* edges; latch inverters at the ring path's width give the common-mode state a
* differential gain to escape with the lo at rest (review F7)

* stage 1: 1p = r5, 1n = r1
xp1p r5 r0 vh1 vdd sg13_lv_pmos w=7u l=0.13u
xn1p r5 r0 vl1 vss sg13_lv_nmos w=2.33u l=0.13u
xp1n r1 r4 vh1 vdd sg13_lv_pmos w=7u l=0.13u
xn1n r1 r4 vl1 vss sg13_lv_nmos w=2.33u l=0.13u
xlp1p r5 r1 vh1 vdd sg13_lv_pmos w=4u l=0.13u
xln1p r5 r1 vl1 vss sg13_lv_nmos w=1.33u l=0.13u
xlp1n r1 r5 vh1 vdd sg13_lv_pmos w=4u l=0.13u
xln1n r1 r5 vl1 vss sg13_lv_nmos w=1.33u l=0.13u

* stage 2: 2p = r2, 2n = r6
xp2p r2 r5 vh2 vdd sg13_lv_pmos w=7u l=0.13u
xn2p r2 r5 vl2 vss sg13_lv_nmos w=2.33u l=0.13u
xp2n r6 r1 vh2 vdd sg13_lv_pmos w=7u l=0.13u
xn2n r6 r1 vl2 vss sg13_lv_nmos w=2.33u l=0.13u
xlp2p r2 r6 vh2 vdd sg13_lv_pmos w=4u l=0.13u
xln2p r2 r6 vl2 vss sg13_lv_nmos w=1.33u l=0.13u
xlp2n r6 r2 vh2 vdd sg13_lv_pmos w=4u l=0.13u
xln2n r6 r2 vl2 vss sg13_lv_nmos w=1.33u l=0.13u

* stage 3: 3p = r7, 3n = r3
xp3p r7 r2 vh3 vdd sg13_lv_pmos w=7u l=0.13u
xn3p r7 r2 vl3 vss sg13_lv_nmos w=2.33u l=0.13u
xp3n r3 r6 vh3 vdd sg13_lv_pmos w=7u l=0.13u
xn3n r3 r6 vl3 vss sg13_lv_nmos w=2.33u l=0.13u
xlp3p r7 r3 vh3 vdd sg13_lv_pmos w=4u l=0.13u
xln3p r7 r3 vl3 vss sg13_lv_nmos w=1.33u l=0.13u
xlp3n r3 r7 vh3 vdd sg13_lv_pmos w=4u l=0.13u
xln3n r3 r7 vl3 vss sg13_lv_nmos w=1.33u l=0.13u

* r3 and r7 drive only the ring path of stage 0, so each also drives an
* unloaded inverter of the injection width and every node sees one load
xdp3 d3 r3 vdd vdd sg13_lv_pmos w=3u l=0.13u
xdn3 d3 r3 vss vss sg13_lv_nmos w=1u l=0.13u
xdp7 d7 r7 vdd vdd sg13_lv_pmos w=3u l=0.13u
xdn7 d7 r7 vss vss sg13_lv_nmos w=1u l=0.13u
.ends ring
