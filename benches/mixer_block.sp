mixer block, hrr3 and hrr5 with an ideally timed lo

.param flo = 600e6
.param period = {1/flo}
.param edge = 45p
.param high = {period/2 - edge}
.param ftone = 610e6
.csparam supply = {vdd}

* rf, -30 dbm available from 50 ohm
vrf rf_s 0 sin(0 0.02 {ftone})
rrf rf_s rf 50

* lo drive, 45 degree steps, 36 ps from 10 to 90 percent, 50 percent duty
vlo0 lo0_s 0 pulse(0 {vdd} {0*period/8} {edge} {edge} {high} {period})
vlo1 lo1_s 0 pulse(0 {vdd} {1*period/8} {edge} {edge} {high} {period})
vlo2 lo2_s 0 pulse(0 {vdd} {2*period/8} {edge} {edge} {high} {period})
vlo3 lo3_s 0 pulse(0 {vdd} {3*period/8} {edge} {edge} {high} {period})
vlo4 lo4_s 0 pulse(0 {vdd} {4*period/8} {edge} {edge} {high} {period})
vlo5 lo5_s 0 pulse(0 {vdd} {5*period/8} {edge} {edge} {high} {period})
vlo6 lo6_s 0 pulse(0 {vdd} {6*period/8} {edge} {edge} {high} {period})
vlo7 lo7_s 0 pulse(0 {vdd} {7*period/8} {edge} {edge} {high} {period})
rlo0 lo0_s lo0 50
rlo1 lo1_s lo1 50
rlo2 lo2_s lo2 50
rlo3 lo3_s lo3 50
rlo4 lo4_s lo4 50
rlo5 lo5_s lo5 50
rlo6 lo6_s lo6 50
rlo7 lo7_s lo7 50

* adc input on each baseband pin
cbbp bb_p 0 1p
rbbp bb_p 0 10k
cbbn bb_n 0 1p
rbbn bb_n 0 10k

xdut rf lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 bb_p bb_n 0 mixer

.options method=gear reltol=1e-4 num_threads=1
.save v(bb_p) v(bb_n) i(vlo0) i(vlo1) i(vlo2) i(vlo3) i(vlo4) i(vlo5) i(vlo6) i(vlo7)

* one run per tone, 10 mhz amplitude by a dft over the last 100 ns
.control
foreach harmonic 1 3 5
  let tone = $harmonic * 600e6 + 10e6
  alterparam ftone = $&tone
  reset
  tran 5p 160n 0 5p
  let bb = v(bb_p) - v(bb_n)
  let in_phase = bb * cos(2 * pi * 10e6 * time)
  let quadrature = bb * sin(2 * pi * 10e6 * time)
  meas tran integral_i integ in_phase from=60n to=160n
  meas tran integral_q integ quadrature from=60n to=160n
  let amplitude = 2 * sqrt(integral_i^2 + integral_q^2) / 100n
  set amplitude_$harmonic = "$&amplitude"
end

* gate charge of one rising edge on each lo_k, cycle 60
let cycle_start = 60 / 600e6
foreach k 0 1 2 3 4 5 6 7
  let start = cycle_start + $k / 8 / 600e6
  let stop = start + 150p
  let current = -i(vlo$k)
  meas tran charge$k integ current from=$&start to=$&stop
  let cgate_ff = 1e15 * charge$k / supply
  echo lo{$k}_cgate_ff = $&cgate_ff
end

let a1 = $amplitude_1
let a3 = $amplitude_3
let a5 = $amplitude_5
let hrr3_db = 20 * log10(a1 / a3)
let hrr5_db = 20 * log10(a1 / a5)
let a1_mv = 1e3 * a1
echo hrr3_db = $&hrr3_db
echo hrr5_db = $&hrr5_db
echo a1_mv = $&a1_mv
.endc

.end
