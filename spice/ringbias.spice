.subckt ringbias inj_p inj_n band0 band1 r0 r1 r2 r3 r4 r5 r6 r7 pbias nbias vdd vss

* switched capacitors, i_ref = 2 cs vdd flo
xsa1 topa inj_p vss vss sg13_lv_nmos w=1u l=0.13u
xsa2 bota inj_n vdd vdd sg13_lv_pmos w=2u l=0.13u
xsa3 bota inj_n vss vss sg13_lv_nmos w=1u l=0.13u
xsa4 topa inj_n dump vss sg13_lv_nmos w=1u l=0.13u
xcsa bota topa cap_cmim w=3.7u l=3.7u
xsb1 topb inj_n vss vss sg13_lv_nmos w=1u l=0.13u
xsb2 botb inj_p vdd vdd sg13_lv_pmos w=2u l=0.13u
xsb3 botb inj_p vss vss sg13_lv_nmos w=1u l=0.13u
xsb4 topb inj_p dump vss sg13_lv_nmos w=1u l=0.13u
xcsb botb topb cap_cmim w=3.7u l=3.7u

* band capacitors, 13.7 um2 raised 1.21, 1.42 and 1.64 times for bands 1 to 3,
* so that ctrl sits near mid-range at tt and ff_hot over the band
xba0 topa band0 trima0 vss sg13_lv_nmos w=1u l=0.13u
xca0 bota trima0 cap_cmim w=1.7u l=1.7u
xbb0 topb band0 trimb0 vss sg13_lv_nmos w=1u l=0.13u
xcb0 botb trimb0 cap_cmim w=1.7u l=1.7u
xba1 topa band1 trima1 vss sg13_lv_nmos w=1u l=0.13u
xca1 bota trima1 cap_cmim w=2.4u l=2.4u
xbb1 topb band1 trimb1 vss sg13_lv_nmos w=1u l=0.13u
xcb1 botb trimb1 cap_cmim w=2.4u l=2.4u

* common-gate device and reference diode; the dump and pref capacitors keep
* the 2 flo ripple of i_ref off the mirrors
xcdump dump vss cap_cmim w=14u l=14u
xcg pref nref dump vss sg13_lv_nmos w=12u l=1u $ near nref's current density
xpref pref pref vdd vdd sg13_lv_pmos w=40u l=1u ng=5 $ 8 um fingers, wider ones lose current in the model
xcpref vdd pref cap_cmim w=14u l=14u

* mirrors of i_ref
xmref nref pref vdd vdd sg13_lv_pmos w=6u l=1u $ 0.15 i_ref
xnref nref nref vss vss sg13_lv_nmos w=1u l=0.5u $ short, with xonk and xft, so nref settles in a few cycles
xmbase nbias pref vdd vdd sg13_lv_pmos w=13.6u l=1u ng=2 $ base, 0.34 i_ref
xmtail tail pref vdd vdd sg13_lv_pmos w=64u l=1u ng=8 $ trim, up to 1.6 i_ref

* trim pair in weak inversion, so that its gain follows its tail current;
* ctrl falling steers the tail into nbias
xtra nbias ctrl tail vdd sg13_lv_pmos w=32u l=0.5u ng=4
xtrb vss vmid tail vdd sg13_lv_pmos w=32u l=0.5u ng=4

* start current for the lo at rest; a sink mirrored from nref diverts it once
* the lo runs, because it would otherwise take much of the trim range at ff_hot
xon ons vss vdd vdd sg13_lv_pmos w=0.5u l=1u
xonk ons nref vss vss sg13_lv_nmos w=10u l=0.5u ng=2 $ ten times nref, sinks all of it at 470 mhz
xond ons ons nbias vss sg13_lv_nmos w=1u l=0.26u

* stage bias diodes, an eighth of the ring's heads and feet
xnd nbias nbias vss vss sg13_lv_nmos w=2u l=0.26u
xnm pbias nbias vss vss sg13_lv_nmos w=2u l=0.26u
xpd pbias pbias vdd vdd sg13_lv_pmos w=4u l=0.26u

* trim reference
xvp vmid vmid vdd vdd sg13_lv_pmos w=1u l=2u
xvn vmid vmid vss vss sg13_lv_nmos w=8u l=1u
xcvmid vmid vss cap_cmim w=10u l=10u

* phase detector, one xor a spacing
xxa r7 r0 ua ub boa vdd vss pdxor
xxb r3 r4 uc ud bob vdd vss pdxor
xxc r1 r2 da db boc vdd vss pdxor
xxd r5 r6 dc dd bod vdd vss pdxor

* pump tails, each steered by its own xor between vdd and its side's mirror;
* they follow the stage current, which offsets the ring's lower current gain
* where its fixed delay is large (ss_cold)
xta sta nbias vss vss sg13_lv_nmos w=0.5u l=0.52u
xtaon mu ua sta vss sg13_lv_nmos w=1u l=0.13u
xtaoff vdd ub sta vss sg13_lv_nmos w=1u l=0.13u
xtc stc nbias vss vss sg13_lv_nmos w=0.5u l=0.52u
xtcon mu uc stc vss sg13_lv_nmos w=1u l=0.13u
xtcoff vdd ud stc vss sg13_lv_nmos w=1u l=0.13u
xtd std nbias vss vss sg13_lv_nmos w=0.5u l=0.52u
xtdon md da std vss sg13_lv_nmos w=1u l=0.13u
xtdoff vdd db std vss sg13_lv_nmos w=1u l=0.13u
xtf stf nbias vss vss sg13_lv_nmos w=0.5u l=0.52u
xtfon md dc stf vss sg13_lv_nmos w=1u l=0.13u
xtfoff vdd dd stf vss sg13_lv_nmos w=1u l=0.13u

* identical mirrors average both sides, so that up and down switch alike;
* the down side turns once more to sink from ctrl
xmu mu mu vdd vdd sg13_lv_pmos w=2u l=1u
xmuo ctrl mu vdd vdd sg13_lv_pmos w=2u l=1u
xmd md md vdd vdd sg13_lv_pmos w=2u l=1u
xmdo nd md vdd vdd sg13_lv_pmos w=2u l=1u
xnd1 nd nd vss vss sg13_lv_nmos w=2u l=2u $ long, ctrl and nd differ by up to 0.1 v
xnd2 ctrl nd vss vss sg13_lv_nmos w=2u l=2u

* frequency guard: r1 low at a rising inj_p edge means the ring is not 1:1,
* and a sink then pulls ctrl toward the fast end
xf1 f1 boc vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xf2 fa inj_p f1 vdd sg13_lv_pmos w=0.5u l=0.13u
xf3 fa boc vss vss sg13_lv_nmos w=0.5u l=0.13u
xf4 fb inj_p vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xf5 fb fa f2 vss sg13_lv_nmos w=0.5u l=0.13u
xf6 f2 inj_p vss vss sg13_lv_nmos w=0.5u l=0.13u
xf7 slow fb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xf8 slow fb f3 vss sg13_lv_nmos w=0.5u l=0.13u
xf9 f3 inj_p vss vss sg13_lv_nmos w=0.5u l=0.13u
xfs ctrl slow sfg vss sg13_lv_nmos w=1u l=0.13u
xft sfg nref vss vss sg13_lv_nmos w=2u l=0.5u $ twice nref, outruns the pump

* guard loads copied onto inj_n and the other xors
xfdg vdd inj_n vdd vdd sg13_lv_pmos w=1u l=0.13u
xfdh vss inj_n vss vss sg13_lv_nmos w=1u l=0.13u
xfda vdd boa vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xfdb vss boa vss vss sg13_lv_nmos w=0.5u l=0.13u
xfdc vdd bob vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xfdd vss bob vss vss sg13_lv_nmos w=0.5u l=0.13u
xfde vdd bod vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xfdf vss bod vss vss sg13_lv_nmos w=0.5u l=0.13u

* leak to the fast end, where ctrl waits while the lo is at rest
xleak ctrl vmid vss vss sg13_lv_nmos w=0.15u l=10u

* integrator, 0.3 pf: a time constant of about 5 lo cycles at typical
xcia ctrl vss cap_cmim w=14.2u l=14.2u
.ends ringbias

.subckt pdxor a b x xn ap vdd vss

* inputs squared up; the first inverter is the ring node's only load
xia1 a1 a vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xna1 a1 a vss vss sg13_lv_nmos w=0.3u l=0.13u
xib1 b1 b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnb1 b1 b vss vss sg13_lv_nmos w=0.3u l=0.13u
xia2 ap a1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xna2 ap a1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xib2 bp b1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xnb2 bp b1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xia3 an ap vdd vdd sg13_lv_pmos w=1u l=0.13u
xna3 an ap vss vss sg13_lv_nmos w=0.5u l=0.13u
xib3 bn bp vdd vdd sg13_lv_pmos w=1u l=0.13u
xnb3 bn bp vss vss sg13_lv_nmos w=0.5u l=0.13u

* xn = not(a.bn + an.b)
xp1 m1 ap vdd vdd sg13_lv_pmos w=1.4u l=0.13u
xp2 m1 bn vdd vdd sg13_lv_pmos w=1.4u l=0.13u
xp3 xn an m1 vdd sg13_lv_pmos w=1.4u l=0.13u
xp4 xn bp m1 vdd sg13_lv_pmos w=1.4u l=0.13u
xn1 xn ap n1 vss sg13_lv_nmos w=0.7u l=0.13u
xn2 n1 bn vss vss sg13_lv_nmos w=0.7u l=0.13u
xn3 xn an n2 vss sg13_lv_nmos w=0.7u l=0.13u
xn4 n2 bp vss vss sg13_lv_nmos w=0.7u l=0.13u
xio x xn vdd vdd sg13_lv_pmos w=1u l=0.13u
xno x xn vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends pdxor
