.subckt mixer rf lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 bb_p bb_n vss cb_scale=1 unit_scale=1

* switch unit, about 3.7 kohm on at every corner
* the 17 units that conduct at any time give 214 ohm (tt), 216 (ss_cold) and
* 232 (ff_hot), so 50 ohm * g_on is at most 0.23 against the 0.3 allowed
.param unit_w = {0.3u*unit_scale}
.param unit_l = 0.28u

* rf coupling
* bottom plate on the pad side, which the 50 ohm source holds down
xcc1 rf_in rf cap_cmim w=58u l=58u  $ 10 pf in two, 26 ohm at 610 mhz
xcc2 rf_in rf cap_cmim w=58u l=58u  $ second half of coupling

* cell a, weight 5
xa_p1 bb_p lo0 rf_in vss sg13_lv_nmos w={unit_w} l={unit_l}  $ unit, weight by count
xa_p2 bb_p lo0 rf_in vss sg13_lv_nmos w={unit_w} l={unit_l}  $ unit, weight by count
xa_p3 bb_p lo0 rf_in vss sg13_lv_nmos w={unit_w} l={unit_l}  $ unit, weight by count
xa_p4 bb_p lo0 rf_in vss sg13_lv_nmos w={unit_w} l={unit_l}  $ unit, weight by count
xa_p5 bb_p lo0 rf_in vss sg13_lv_nmos w={unit_w} l={unit_l}  $ unit, weight by count
xa_n1 bb_n lo4 rf_in vss sg13_lv_nmos w={unit_w} l={unit_l}  $ unit, weight by count
xa_n2 bb_n lo4 rf_in vss sg13_lv_nmos w={unit_w} l={unit_l}  $ unit, weight by count
xa_n3 bb_n lo4 rf_in vss sg13_lv_nmos w={unit_w} l={unit_l}  $ unit, weight by count
xa_n4 bb_n lo4 rf_in vss sg13_lv_nmos w={unit_w} l={unit_l}  $ unit, weight by count
xa_n5 bb_n lo4 rf_in vss sg13_lv_nmos w={unit_w} l={unit_l}  $ unit, weight by count

* cell b, weight 7
* 7/5 stands for the square root of 2, which holds hrr3 to about 55 db
xb_p1 bb_p lo1 rf_in vss sg13_lv_nmos w={unit_w} l={unit_l}  $ unit, weight by count
xb_p2 bb_p lo1 rf_in vss sg13_lv_nmos w={unit_w} l={unit_l}  $ unit, weight by count
xb_p3 bb_p lo1 rf_in vss sg13_lv_nmos w={unit_w} l={unit_l}  $ unit, weight by count
xb_p4 bb_p lo1 rf_in vss sg13_lv_nmos w={unit_w} l={unit_l}  $ unit, weight by count
xb_p5 bb_p lo1 rf_in vss sg13_lv_nmos w={unit_w} l={unit_l}  $ unit, weight by count
xb_p6 bb_p lo1 rf_in vss sg13_lv_nmos w={unit_w} l={unit_l}  $ unit, weight by count
xb_p7 bb_p lo1 rf_in vss sg13_lv_nmos w={unit_w} l={unit_l}  $ unit, weight by count
xb_n1 bb_n lo5 rf_in vss sg13_lv_nmos w={unit_w} l={unit_l}  $ unit, weight by count
xb_n2 bb_n lo5 rf_in vss sg13_lv_nmos w={unit_w} l={unit_l}  $ unit, weight by count
xb_n3 bb_n lo5 rf_in vss sg13_lv_nmos w={unit_w} l={unit_l}  $ unit, weight by count
xb_n4 bb_n lo5 rf_in vss sg13_lv_nmos w={unit_w} l={unit_l}  $ unit, weight by count
xb_n5 bb_n lo5 rf_in vss sg13_lv_nmos w={unit_w} l={unit_l}  $ unit, weight by count
xb_n6 bb_n lo5 rf_in vss sg13_lv_nmos w={unit_w} l={unit_l}  $ unit, weight by count
xb_n7 bb_n lo5 rf_in vss sg13_lv_nmos w={unit_w} l={unit_l}  $ unit, weight by count

* cell c, weight 5
xc_p1 bb_p lo2 rf_in vss sg13_lv_nmos w={unit_w} l={unit_l}  $ unit, weight by count
xc_p2 bb_p lo2 rf_in vss sg13_lv_nmos w={unit_w} l={unit_l}  $ unit, weight by count
xc_p3 bb_p lo2 rf_in vss sg13_lv_nmos w={unit_w} l={unit_l}  $ unit, weight by count
xc_p4 bb_p lo2 rf_in vss sg13_lv_nmos w={unit_w} l={unit_l}  $ unit, weight by count
xc_p5 bb_p lo2 rf_in vss sg13_lv_nmos w={unit_w} l={unit_l}  $ unit, weight by count
xc_n1 bb_n lo6 rf_in vss sg13_lv_nmos w={unit_w} l={unit_l}  $ unit, weight by count
xc_n2 bb_n lo6 rf_in vss sg13_lv_nmos w={unit_w} l={unit_l}  $ unit, weight by count
xc_n3 bb_n lo6 rf_in vss sg13_lv_nmos w={unit_w} l={unit_l}  $ unit, weight by count
xc_n4 bb_n lo6 rf_in vss sg13_lv_nmos w={unit_w} l={unit_l}  $ unit, weight by count
xc_n5 bb_n lo6 rf_in vss sg13_lv_nmos w={unit_w} l={unit_l}  $ unit, weight by count

* dummy gates, drain and source at vss
* a finger carries about 0.1 ff less gate charge than a separate unit, so the
* fingers are drawn wider. every lo_k then carries the gate charge of seven
* switch units within 2 percent at every corner, with 16 fewer devices
xd0 vss lo0 vss vss sg13_lv_nmos w={2*0.32u*unit_scale} l={unit_l} ng=2  $ adds 2 units to cell a
xd4 vss lo4 vss vss sg13_lv_nmos w={2*0.32u*unit_scale} l={unit_l} ng=2  $ adds 2 units to cell a
xd2 vss lo2 vss vss sg13_lv_nmos w={2*0.32u*unit_scale} l={unit_l} ng=2  $ adds 2 units to cell c
xd6 vss lo6 vss vss sg13_lv_nmos w={2*0.32u*unit_scale} l={unit_l} ng=2  $ adds 2 units to cell c
xd3 vss lo3 vss vss sg13_lv_nmos w={7*0.34u*unit_scale} l={unit_l} ng=7  $ 7 units, no switch on lo3
xd7 vss lo7 vss vss sg13_lv_nmos w={7*0.34u*unit_scale} l={unit_l} ng=7  $ 7 units, no switch on lo7

* baseband load, common mode at vss
* r_on * c_b is at least 2.9 ns at every corner against the 2.5 ns needed,
* taking all 17 units into one side and c_b at its low corner
xcb_p1 bb_p vss cap_cmim w=68u l={68u*cb_scale}  $ 14 pf in two, holds 2*f_lo ripple
xcb_p2 bb_p vss cap_cmim w=68u l={68u*cb_scale}  $ second half of c_b
xcb_n1 bb_n vss cap_cmim w=68u l={68u*cb_scale}  $ 14 pf in two, holds 2*f_lo ripple
xcb_n2 bb_n vss cap_cmim w=68u l={68u*cb_scale}  $ second half of c_b
xrb_p bb_p vss vss rsil w=0.5u l=147u  $ 2 kohm, dc path and if load
xrb_n bb_n vss vss rsil w=0.5u l=147u  $ 2 kohm, dc path and if load

.ends mixer
