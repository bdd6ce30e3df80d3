.subckt monitor lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 mon_out vdd vss

* select inverters
xmn_sel0 select_bar0 sel0 vss vss sg13_lv_nmos w=0.3u l=0.13u $ static, drives two gates
xmp_sel0 select_bar0 sel0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ static, drives two gates
xmn_sel1 select_bar1 sel1 vss vss sg13_lv_nmos w=0.3u l=0.13u $ static, drives two gates
xmp_sel1 select_bar1 sel1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ static, drives two gates
xmn_sel2 select_bar2 sel2 vss vss sg13_lv_nmos w=0.3u l=0.13u $ static, drives two gates
xmp_sel2 select_bar2 sel2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ static, drives two gates
xmn_sel3 select_bar3 sel3 vss vss sg13_lv_nmos w=0.3u l=0.13u $ static, drives two gates
xmp_sel3 select_bar3 sel3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ static, drives two gates
xmn_sel4 select_bar4 sel4 vss vss sg13_lv_nmos w=0.3u l=0.13u $ static, drives two gates
xmp_sel4 select_bar4 sel4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ static, drives two gates
xmn_sel5 select_bar5 sel5 vss vss sg13_lv_nmos w=0.3u l=0.13u $ static, drives two gates
xmp_sel5 select_bar5 sel5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ static, drives two gates
xmn_sel6 select_bar6 sel6 vss vss sg13_lv_nmos w=0.3u l=0.13u $ static, drives two gates
xmp_sel6 select_bar6 sel6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ static, drives two gates
xmn_sel7 select_bar7 sel7 vss vss sg13_lv_nmos w=0.3u l=0.13u $ static, drives two gates
xmp_sel7 select_bar7 sel7 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ static, drives two gates

* mux a, lo_k for pair k
xmn_a0 lo0 sel0 mux_a vss sg13_lv_nmos w=0.6u l=0.13u $ edge at mux_a under 25 ps
xmp_a0 lo0 select_bar0 mux_a vdd sg13_lv_pmos w=1.2u l=0.13u $ matches nmos conductance
xmn_a1 lo1 sel1 mux_a vss sg13_lv_nmos w=0.6u l=0.13u $ edge at mux_a under 25 ps
xmp_a1 lo1 select_bar1 mux_a vdd sg13_lv_pmos w=1.2u l=0.13u $ matches nmos conductance
xmn_a2 lo2 sel2 mux_a vss sg13_lv_nmos w=0.6u l=0.13u $ edge at mux_a under 25 ps
xmp_a2 lo2 select_bar2 mux_a vdd sg13_lv_pmos w=1.2u l=0.13u $ matches nmos conductance
xmn_a3 lo3 sel3 mux_a vss sg13_lv_nmos w=0.6u l=0.13u $ edge at mux_a under 25 ps
xmp_a3 lo3 select_bar3 mux_a vdd sg13_lv_pmos w=1.2u l=0.13u $ matches nmos conductance
xmn_a4 lo4 sel4 mux_a vss sg13_lv_nmos w=0.6u l=0.13u $ edge at mux_a under 25 ps
xmp_a4 lo4 select_bar4 mux_a vdd sg13_lv_pmos w=1.2u l=0.13u $ matches nmos conductance
xmn_a5 lo5 sel5 mux_a vss sg13_lv_nmos w=0.6u l=0.13u $ edge at mux_a under 25 ps
xmp_a5 lo5 select_bar5 mux_a vdd sg13_lv_pmos w=1.2u l=0.13u $ matches nmos conductance
xmn_a6 lo6 sel6 mux_a vss sg13_lv_nmos w=0.6u l=0.13u $ edge at mux_a under 25 ps
xmp_a6 lo6 select_bar6 mux_a vdd sg13_lv_pmos w=1.2u l=0.13u $ matches nmos conductance
xmn_a7 lo7 sel7 mux_a vss sg13_lv_nmos w=0.6u l=0.13u $ edge at mux_a under 25 ps
xmp_a7 lo7 select_bar7 mux_a vdd sg13_lv_pmos w=1.2u l=0.13u $ matches nmos conductance

* mux b, lo_(k+1) for pair k
xmn_b0 lo1 sel0 mux_b vss sg13_lv_nmos w=0.6u l=0.13u $ same as mux a
xmp_b0 lo1 select_bar0 mux_b vdd sg13_lv_pmos w=1.2u l=0.13u $ same as mux a
xmn_b1 lo2 sel1 mux_b vss sg13_lv_nmos w=0.6u l=0.13u $ same as mux a
xmp_b1 lo2 select_bar1 mux_b vdd sg13_lv_pmos w=1.2u l=0.13u $ same as mux a
xmn_b2 lo3 sel2 mux_b vss sg13_lv_nmos w=0.6u l=0.13u $ same as mux a
xmp_b2 lo3 select_bar2 mux_b vdd sg13_lv_pmos w=1.2u l=0.13u $ same as mux a
xmn_b3 lo4 sel3 mux_b vss sg13_lv_nmos w=0.6u l=0.13u $ same as mux a
xmp_b3 lo4 select_bar3 mux_b vdd sg13_lv_pmos w=1.2u l=0.13u $ same as mux a
xmn_b4 lo5 sel4 mux_b vss sg13_lv_nmos w=0.6u l=0.13u $ same as mux a
xmp_b4 lo5 select_bar4 mux_b vdd sg13_lv_pmos w=1.2u l=0.13u $ same as mux a
xmn_b5 lo6 sel5 mux_b vss sg13_lv_nmos w=0.6u l=0.13u $ same as mux a
xmp_b5 lo6 select_bar5 mux_b vdd sg13_lv_pmos w=1.2u l=0.13u $ same as mux a
xmn_b6 lo7 sel6 mux_b vss sg13_lv_nmos w=0.6u l=0.13u $ same as mux a
xmp_b6 lo7 select_bar6 mux_b vdd sg13_lv_pmos w=1.2u l=0.13u $ same as mux a
xmn_b7 lo0 sel7 mux_b vss sg13_lv_nmos w=0.6u l=0.13u $ same as mux a
xmp_b7 lo0 select_bar7 mux_b vdd sg13_lv_pmos w=1.2u l=0.13u $ same as mux a

* idle pull-downs
* Both are always on. At about 4 uA they are two orders below a selected gate's current, and
* they need no idle decode.
xmn_hold_a mux_a vdd vss vss sg13_lv_nmos w=0.15u l=4u $ long channel, a few ua
xmn_hold_b mux_b vdd vss vss sg13_lv_nmos w=0.15u l=4u $ long channel, a few ua

* restoring buffers
xmn_buf_a1 a_bar mux_a vss vss sg13_lv_nmos w=0.4u l=0.13u $ light load on mux_a
xmp_buf_a1 a_bar mux_a vdd vdd sg13_lv_pmos w=0.8u l=0.13u $ threshold near mid-supply
xmn_buf_a2 a a_bar vss vss sg13_lv_nmos w=0.8u l=0.13u $ drives four xor gates
xmp_buf_a2 a a_bar vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ drives four xor gates
xmn_buf_b1 b_bar mux_b vss vss sg13_lv_nmos w=0.4u l=0.13u $ same as a side
xmp_buf_b1 b_bar mux_b vdd vdd sg13_lv_pmos w=0.8u l=0.13u $ same as a side
xmn_buf_b2 b b_bar vss vss sg13_lv_nmos w=0.8u l=0.13u $ same as a side
xmp_buf_b2 b b_bar vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ same as a side

* xnor, not(a.b_bar + a_bar.b)
xmn_xnor1 xnor a xnor_n1 vss sg13_lv_nmos w=0.8u l=0.13u as=0.08p ps=0.2u $ two in series, edge under 20 ps
xmn_xnor2 xnor_n1 b_bar vss vss sg13_lv_nmos w=0.8u l=0.13u ad=0.08p pd=0.2u as=0.272p ps=2.28u $ two in series, edge under 20 ps
xmn_xnor3 xnor a_bar xnor_n2 vss sg13_lv_nmos w=0.8u l=0.13u as=0.08p ps=0.2u $ two in series, edge under 20 ps
xmn_xnor4 xnor_n2 b vss vss sg13_lv_nmos w=0.8u l=0.13u ad=0.08p pd=0.2u as=0.272p ps=2.28u $ two in series, edge under 20 ps
xmp_xnor1 xnor_p a vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ pull-up equal to pull-down
xmp_xnor2 xnor_p b_bar vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ pull-up equal to pull-down
xmp_xnor3 xnor a_bar xnor_p vdd sg13_lv_pmos w=1.6u l=0.13u $ pull-up equal to pull-down
xmp_xnor4 xnor b xnor_p vdd sg13_lv_pmos w=1.6u l=0.13u $ pull-up equal to pull-down

* xor driver
xmn_drive xor xnor vss vss sg13_lv_nmos w=1.5u l=0.13u $ well under the averager resistor
xmp_drive xor xnor vdd vdd sg13_lv_pmos w=3u l=0.13u $ on-resistance equal to nmos

* averager
xr_average xor mon_out vss rsil w=0.5u l=250u $ 3.5k, with the pad about 11 ns
xc_average mon_out vss cap_cmim w=25.8u l=25.8u $ 1 pf, time constant without the pad

.ends monitor
