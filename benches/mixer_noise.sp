gasket-octet mixer noise estimate
* ngspice has no periodic noise analysis, so the switching mixer is frozen in each
* of the eight 45-degree slots of the lo period, in which four of lo0..lo7 are high,
* and the output noise of those static networks is averaged over the slots. This
* leaves out noise folded from the lo harmonics, so it is an estimate.
.param slot=0

* lo_k is high in slots k to k+3
.func offset(k) {(8 + k - slot) - 8*floor((8 + k - slot)/8)}
.func level(k) {(offset(k) == 0 || offset(k) > 4) ? vdd : 0}

* rf from 50 ohm, lo pins held for the slot
vrf rf_s 0 dc 0 ac 1
rrf rf_s rf 50
vlo0 lo0 0 {level(0)}
vlo1 lo1 0 {level(1)}
vlo2 lo2 0 {level(2)}
vlo3 lo3 0 {level(3)}
vlo4 lo4 0 {level(4)}
vlo5 lo5 0 {level(5)}
vlo6 lo6 0 {level(6)}
vlo7 lo7 0 {level(7)}

* adc loads
cbbp bb_p 0 1p
rbbp bb_p 0 10k
cbbn bb_n 0 1p
rbbn bb_n 0 10k

xdut rf lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 bb_p bb_n 0 mixer

.control
let total = 0
let slots = 0
while slots < 8
  alterparam slot = $&slots
  reset
  noise v(bb_p, bb_n) vrf lin 2 10meg 11meg
  setplot previous
  let density = onoise_spectrum[0]
  echo "slot $&slots: output $&density V/rtHz"
  let total = total + density^2
  let slots = slots + 1
end
let noise_out_nv = 1e9 * sqrt(total / 8)
echo "noise_out_nv = $&noise_out_nv"
.endc
.end
