.subckt monitor lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 mon_out vdd vss
xmux lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 mux_a mux_b vdd vss monitor_mux

* a side, true and complement at equal delay
* The complement goes through a pass gate where the true signal goes through an inverter, so
* both reach the gap gates together and each gap stays near the spacing wide at ss_cold. A
* delay mismatch between them moves width from one gap to the other and leaves the sum.
xmn_sense_a sense_a mux_a vss vss sg13_lv_nmos w=1.5u l=0.13u $ small load on the mux
xmp_sense_a sense_a mux_a vdd vdd sg13_lv_pmos w=3.5u l=0.13u $ threshold near mid-supply
xmn_true_first_a true_first_a sense_a vss vss sg13_lv_nmos w=1.5u l=0.13u $ delay equal to the pass gate
xmp_true_first_a true_first_a sense_a vdd vdd sg13_lv_pmos w=3.5u l=0.13u $ delay equal to the pass gate
xmn_comp_first_a sense_a vdd comp_first_a vss sg13_lv_nmos w=1.5u l=0.13u $ delay equal to the inverter
xmp_comp_first_a sense_a vss comp_first_a vdd sg13_lv_pmos w=3u l=0.13u $ delay equal to the inverter
xmn_true_second_a true_second_a true_first_a vss vss sg13_lv_nmos w=1.5u l=0.13u $ sharpens the edge, same on both paths
xmp_true_second_a true_second_a true_first_a vdd vdd sg13_lv_pmos w=3.5u l=0.13u $ sharpens the edge, same on both paths
xmn_comp_second_a comp_second_a comp_first_a vss vss sg13_lv_nmos w=1.5u l=0.13u $ sharpens the edge, same on both paths
xmp_comp_second_a comp_second_a comp_first_a vdd vdd sg13_lv_pmos w=3.5u l=0.13u $ sharpens the edge, same on both paths
xmn_true_a true_a true_second_a vss vss sg13_lv_nmos w=2u l=0.13u $ drives a 4 um and a 2 um gate
xmp_true_a1 true_a true_second_a vdd vdd sg13_lv_pmos w=2.5u l=0.13u $ half of 5 um
xmp_true_a2 true_a true_second_a vdd vdd sg13_lv_pmos w=2.5u l=0.13u $ half of 5 um
xmn_comp_a comp_a comp_second_a vss vss sg13_lv_nmos w=2u l=0.13u $ drives a 4 um and a 2 um gate
xmp_comp_a1 comp_a comp_second_a vdd vdd sg13_lv_pmos w=2.5u l=0.13u $ half of 5 um
xmp_comp_a2 comp_a comp_second_a vdd vdd sg13_lv_pmos w=2.5u l=0.13u $ half of 5 um

* b side, true and complement at equal delay
xmn_sense_b sense_b mux_b vss vss sg13_lv_nmos w=1.5u l=0.13u $ small load on the mux
xmp_sense_b sense_b mux_b vdd vdd sg13_lv_pmos w=3.5u l=0.13u $ threshold near mid-supply
xmn_true_first_b true_first_b sense_b vss vss sg13_lv_nmos w=1.5u l=0.13u $ delay equal to the pass gate
xmp_true_first_b true_first_b sense_b vdd vdd sg13_lv_pmos w=3.5u l=0.13u $ delay equal to the pass gate
xmn_comp_first_b sense_b vdd comp_first_b vss sg13_lv_nmos w=1.5u l=0.13u $ delay equal to the inverter
xmp_comp_first_b sense_b vss comp_first_b vdd sg13_lv_pmos w=3u l=0.13u $ delay equal to the inverter
xmn_true_second_b true_second_b true_first_b vss vss sg13_lv_nmos w=1.5u l=0.13u $ sharpens the edge, same on both paths
xmp_true_second_b true_second_b true_first_b vdd vdd sg13_lv_pmos w=3.5u l=0.13u $ sharpens the edge, same on both paths
xmn_comp_second_b comp_second_b comp_first_b vss vss sg13_lv_nmos w=1.5u l=0.13u $ sharpens the edge, same on both paths
xmp_comp_second_b comp_second_b comp_first_b vdd vdd sg13_lv_pmos w=3.5u l=0.13u $ sharpens the edge, same on both paths
xmn_true_b true_b true_second_b vss vss sg13_lv_nmos w=2u l=0.13u $ drives a 4 um and a 2 um gate
xmp_true_b1 true_b true_second_b vdd vdd sg13_lv_pmos w=2.5u l=0.13u $ half of 5 um
xmp_true_b2 true_b true_second_b vdd vdd sg13_lv_pmos w=2.5u l=0.13u $ half of 5 um
xmn_comp_b comp_b comp_second_b vss vss sg13_lv_nmos w=2u l=0.13u $ drives a 4 um and a 2 um gate
xmp_comp_b1 comp_b comp_second_b vdd vdd sg13_lv_pmos w=2.5u l=0.13u $ half of 5 um
xmp_comp_b2 comp_b comp_second_b vdd vdd sg13_lv_pmos w=2.5u l=0.13u $ half of 5 um

* gap gates
* rise_gap_bar is low from the rising edge of a to that of b, fall_gap_bar from the falling edge of
* a to that of b, so the two gaps together last twice the pulse-centre spacing.
xmn_rise_start rise_gap_bar true_a rise_stack vss sg13_lv_nmos w=4u l=0.13u $ full swing in a 41 degree gap at ss_cold
xmn_rise_end rise_stack comp_b vss vss sg13_lv_nmos w=4u l=0.13u $ full swing in a 41 degree gap at ss_cold
xmp_rise_start rise_gap_bar true_a vdd vdd sg13_lv_pmos w=2u l=0.13u $ slow rise offsets the driver's
xmp_rise_end rise_gap_bar comp_b vdd vdd sg13_lv_pmos w=2u l=0.13u $ slow rise offsets the driver's
xmn_fall_start fall_gap_bar comp_a fall_stack vss sg13_lv_nmos w=4u l=0.13u $ full swing in a 41 degree gap at ss_cold
xmn_fall_end fall_stack true_b vss vss sg13_lv_nmos w=4u l=0.13u $ full swing in a 41 degree gap at ss_cold
xmp_fall_start fall_gap_bar comp_a vdd vdd sg13_lv_pmos w=2u l=0.13u $ slow rise offsets the driver's
xmp_fall_end fall_gap_bar true_b vdd vdd sg13_lv_pmos w=2u l=0.13u $ slow rise offsets the driver's

* drivers
xmn_drive_rise rise_gap rise_gap_bar vss vss sg13_lv_nmos w=1.2u l=0.13u $ well under the averager resistor
xmp_drive_rise rise_gap rise_gap_bar vdd vdd sg13_lv_pmos w=2u l=0.13u $ slow rise offsets the gap gate's
xmn_drive_fall fall_gap fall_gap_bar vss vss sg13_lv_nmos w=1.2u l=0.13u $ well under the averager resistor
xmp_drive_fall fall_gap fall_gap_bar vdd vdd sg13_lv_pmos w=2u l=0.13u $ slow rise offsets the gap gate's

* averager
* Each gap drives its own resistor, so mon_out holds half the mean of the two gap trains. With
* the 2 pf pad the time constant is about 5 ns, and mon_out is within 0.2% of its mean 28 lo
* cycles after select at 862 mhz.
xr_rise rise_gap mon_out vss rsil w=0.5u l=250u $ 3.5 kohm, time constant with the pad
xr_fall fall_gap mon_out vss rsil w=0.5u l=250u $ 3.5 kohm, equal to the rise branch
xc_average mon_out vss cap_cmim w=13u l=13u $ about 0.25 pf beside the 2 pf pad

.ends monitor
