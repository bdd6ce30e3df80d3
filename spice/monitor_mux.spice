.subckt monitor_mux lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 mux_a mux_b vdd vss

* select inverters
* Sized far above a static load. A weak select_bar line bounces with every lo edge through the
* pass gates' pmos and moves the mux delay by pair.
xmn_select0 select_bar0 sel0 vss vss sg13_lv_nmos w=2u l=0.13u $ holds select_bar against lo kicks
xmp_select0 select_bar0 sel0 vdd vdd sg13_lv_pmos w=4u l=0.13u $ holds select_bar against lo kicks
xmn_select1 select_bar1 sel1 vss vss sg13_lv_nmos w=2u l=0.13u $ holds select_bar against lo kicks
xmp_select1 select_bar1 sel1 vdd vdd sg13_lv_pmos w=4u l=0.13u $ holds select_bar against lo kicks
xmn_select2 select_bar2 sel2 vss vss sg13_lv_nmos w=2u l=0.13u $ holds select_bar against lo kicks
xmp_select2 select_bar2 sel2 vdd vdd sg13_lv_pmos w=4u l=0.13u $ holds select_bar against lo kicks
xmn_select3 select_bar3 sel3 vss vss sg13_lv_nmos w=2u l=0.13u $ holds select_bar against lo kicks
xmp_select3 select_bar3 sel3 vdd vdd sg13_lv_pmos w=4u l=0.13u $ holds select_bar against lo kicks
xmn_select4 select_bar4 sel4 vss vss sg13_lv_nmos w=2u l=0.13u $ holds select_bar against lo kicks
xmp_select4 select_bar4 sel4 vdd vdd sg13_lv_pmos w=4u l=0.13u $ holds select_bar against lo kicks
xmn_select5 select_bar5 sel5 vss vss sg13_lv_nmos w=2u l=0.13u $ holds select_bar against lo kicks
xmp_select5 select_bar5 sel5 vdd vdd sg13_lv_pmos w=4u l=0.13u $ holds select_bar against lo kicks
xmn_select6 select_bar6 sel6 vss vss sg13_lv_nmos w=2u l=0.13u $ holds select_bar against lo kicks
xmp_select6 select_bar6 sel6 vdd vdd sg13_lv_pmos w=4u l=0.13u $ holds select_bar against lo kicks
xmn_select7 select_bar7 sel7 vss vss sg13_lv_nmos w=2u l=0.13u $ holds select_bar against lo kicks
xmp_select7 select_bar7 sel7 vdd vdd sg13_lv_pmos w=4u l=0.13u $ holds select_bar against lo kicks

* pair muxes
* The gates sit in two diffusion strips in which every lo_k region is shared by its two gates and
* every mux region by two gates, except one strip end per mux, so both muxes and all eight lo_k
* carry the same diffusion.
xmn_a0 lo0 sel0 mux_a vss sg13_lv_nmos w=0.8u l=0.13u ad=0.152p pd=1.18u as=0.272p ps=2.28u $ light lo load
xmp_a0 lo0 select_bar0 mux_a vdd sg13_lv_pmos w=2u l=0.13u ad=0.38p pd=2.38u as=0.68p ps=4.68u $ conducts with the nmos at mid-supply
xmn_b0 lo1 sel0 mux_b vss sg13_lv_nmos w=0.8u l=0.13u ad=0.152p pd=1.18u as=0.152p ps=1.18u $ light lo load
xmp_b0 lo1 select_bar0 mux_b vdd sg13_lv_pmos w=2u l=0.13u ad=0.38p pd=2.38u as=0.38p ps=2.38u $ conducts with the nmos at mid-supply
xmn_a1 lo1 sel1 mux_a vss sg13_lv_nmos w=0.8u l=0.13u ad=0.152p pd=1.18u as=0.152p ps=1.18u $ light lo load
xmp_a1 lo1 select_bar1 mux_a vdd sg13_lv_pmos w=2u l=0.13u ad=0.38p pd=2.38u as=0.38p ps=2.38u $ conducts with the nmos at mid-supply
xmn_b1 lo2 sel1 mux_b vss sg13_lv_nmos w=0.8u l=0.13u ad=0.152p pd=1.18u as=0.152p ps=1.18u $ light lo load
xmp_b1 lo2 select_bar1 mux_b vdd sg13_lv_pmos w=2u l=0.13u ad=0.38p pd=2.38u as=0.38p ps=2.38u $ conducts with the nmos at mid-supply
xmn_a2 lo2 sel2 mux_a vss sg13_lv_nmos w=0.8u l=0.13u ad=0.152p pd=1.18u as=0.152p ps=1.18u $ light lo load
xmp_a2 lo2 select_bar2 mux_a vdd sg13_lv_pmos w=2u l=0.13u ad=0.38p pd=2.38u as=0.38p ps=2.38u $ conducts with the nmos at mid-supply
xmn_b2 lo3 sel2 mux_b vss sg13_lv_nmos w=0.8u l=0.13u ad=0.152p pd=1.18u as=0.152p ps=1.18u $ light lo load
xmp_b2 lo3 select_bar2 mux_b vdd sg13_lv_pmos w=2u l=0.13u ad=0.38p pd=2.38u as=0.38p ps=2.38u $ conducts with the nmos at mid-supply
xmn_a3 lo3 sel3 mux_a vss sg13_lv_nmos w=0.8u l=0.13u ad=0.152p pd=1.18u as=0.152p ps=1.18u $ light lo load
xmp_a3 lo3 select_bar3 mux_a vdd sg13_lv_pmos w=2u l=0.13u ad=0.38p pd=2.38u as=0.38p ps=2.38u $ conducts with the nmos at mid-supply
xmn_b3 lo4 sel3 mux_b vss sg13_lv_nmos w=0.8u l=0.13u ad=0.152p pd=1.18u as=0.272p ps=2.28u $ light lo load
xmp_b3 lo4 select_bar3 mux_b vdd sg13_lv_pmos w=2u l=0.13u ad=0.38p pd=2.38u as=0.68p ps=4.68u $ conducts with the nmos at mid-supply
xmn_a4 lo4 sel4 mux_a vss sg13_lv_nmos w=0.8u l=0.13u ad=0.152p pd=1.18u as=0.152p ps=1.18u $ light lo load
xmp_a4 lo4 select_bar4 mux_a vdd sg13_lv_pmos w=2u l=0.13u ad=0.38p pd=2.38u as=0.38p ps=2.38u $ conducts with the nmos at mid-supply
xmn_b4 lo5 sel4 mux_b vss sg13_lv_nmos w=0.8u l=0.13u ad=0.152p pd=1.18u as=0.152p ps=1.18u $ light lo load
xmp_b4 lo5 select_bar4 mux_b vdd sg13_lv_pmos w=2u l=0.13u ad=0.38p pd=2.38u as=0.38p ps=2.38u $ conducts with the nmos at mid-supply
xmn_a5 lo5 sel5 mux_a vss sg13_lv_nmos w=0.8u l=0.13u ad=0.152p pd=1.18u as=0.272p ps=2.28u $ light lo load
xmp_a5 lo5 select_bar5 mux_a vdd sg13_lv_pmos w=2u l=0.13u ad=0.38p pd=2.38u as=0.68p ps=4.68u $ conducts with the nmos at mid-supply
xmn_b5 lo6 sel5 mux_b vss sg13_lv_nmos w=0.8u l=0.13u ad=0.152p pd=1.18u as=0.152p ps=1.18u $ light lo load
xmp_b5 lo6 select_bar5 mux_b vdd sg13_lv_pmos w=2u l=0.13u ad=0.38p pd=2.38u as=0.38p ps=2.38u $ conducts with the nmos at mid-supply
xmn_a6 lo6 sel6 mux_a vss sg13_lv_nmos w=0.8u l=0.13u ad=0.152p pd=1.18u as=0.152p ps=1.18u $ light lo load
xmp_a6 lo6 select_bar6 mux_a vdd sg13_lv_pmos w=2u l=0.13u ad=0.38p pd=2.38u as=0.38p ps=2.38u $ conducts with the nmos at mid-supply
xmn_b6 lo7 sel6 mux_b vss sg13_lv_nmos w=0.8u l=0.13u ad=0.152p pd=1.18u as=0.152p ps=1.18u $ light lo load
xmp_b6 lo7 select_bar6 mux_b vdd sg13_lv_pmos w=2u l=0.13u ad=0.38p pd=2.38u as=0.38p ps=2.38u $ conducts with the nmos at mid-supply
xmn_a7 lo7 sel7 mux_a vss sg13_lv_nmos w=0.8u l=0.13u ad=0.152p pd=1.18u as=0.152p ps=1.18u $ light lo load
xmp_a7 lo7 select_bar7 mux_a vdd sg13_lv_pmos w=2u l=0.13u ad=0.38p pd=2.38u as=0.38p ps=2.38u $ conducts with the nmos at mid-supply
xmn_b7 lo0 sel7 mux_b vss sg13_lv_nmos w=0.8u l=0.13u ad=0.152p pd=1.18u as=0.272p ps=2.28u $ light lo load
xmp_b7 lo0 select_bar7 mux_b vdd sg13_lv_pmos w=2u l=0.13u ad=0.38p pd=2.38u as=0.68p ps=4.68u $ conducts with the nmos at mid-supply

* idle pull-downs
* Always on. At a few microamps they are far below a selected gate's current, so they need no
* idle decode and hold both mux outputs low when every select is low.
xmn_hold_a mux_a vdd vss vss sg13_lv_nmos w=0.15u l=4u $ long channel, a few ua
xmn_hold_b mux_b vdd vss vss sg13_lv_nmos w=0.15u l=4u $ long channel, a few ua
.ends monitor_mux
