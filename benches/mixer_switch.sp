mixer block, switch on-resistance and baseband capacitance

* cells a, b and c on into bb_p, the widest side
vlo0 lo0 0 {vdd}
vlo1 lo1 0 {vdd}
vlo2 lo2 0 {vdd}
vlo3 lo3 0 0
vlo4 lo4 0 0
vlo5 lo5 0 0
vlo6 lo6 0 0
vlo7 lo7 0 0

vrf rf 0 dc 0 ac 1
vbbp bb_p 0 dc 0 ac 0
vbbn bb_n 0 dc 0 ac 1

xdut rf lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 bb_p bb_n 0 mixer

.options method=gear reltol=1e-4 num_threads=1

* the coupling capacitor and c_b are reactive, so the real parts give r_on
* and the imaginary part at bb_n gives c_b
.control
ac lin 1 100meg 100meg
let ron_ohm = real(-1 / i(vrf))
let cb_pf = 1e12 * imag(-i(vbbn)) / (2 * pi * 100e6)
let gon_x50 = 50 / ron_ohm
let ron_cb_ns = 1e9 * ron_ohm * cb_pf * 1e-12
echo ron_ohm = $&ron_ohm
echo gon_x50 = $&gon_x50
echo cb_pf = $&cb_pf
echo ron_cb_ns = $&ron_cb_ns
.endc

.end
