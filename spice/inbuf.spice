.subckt inbuf in out vdd vss

* ac coupling, corner near 90 mhz with the buffer's miller input resistance
xcc in gate cap_cmim w=36u l=36u

* feedback resistor, 400 squares of rsil, self-biases the first inverter at its trip point
xrf gate mid vss rsil w=0.5u l=200u

* gain stage, sized so the 0.3 v peak input swings it rail to rail at 862 mhz
xp1 mid gate vdd vdd sg13_lv_pmos w=8u l=0.13u
xn1 mid gate vss vss sg13_lv_nmos w=4u l=0.13u

* driver for the ring's injection inverters and the switched-cap bias
xp2 out mid vdd vdd sg13_lv_pmos w=8u l=0.13u
xn2 out mid vss vss sg13_lv_nmos w=4u l=0.13u
.ends inbuf
