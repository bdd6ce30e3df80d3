gasket-octet tracking loop step bench
.param flo=862e6
.include $ROOT/benches/band.inc
.param tstep={2n + 100/flo}
.param tstop={tstep + 60/flo}
.csparam flo_c={flo}
.csparam tstep_c={tstep}
.csparam band_c={band}

* supply through 1 ohm, ramped so that no operating point is needed
vsup vdd_source 0 pwl(0 0 2n {vdd})
rsup vdd_source vdd 1

* balanced lo, 0 dbm from 25 ohm a leg
vlop lo_sp 0 sin(0 0.316 {flo} 2n)
vlon lo_sn 0 sin(0 -0.316 {flo} 2n)
rlop lo_sp lo_p 25
rlon lo_sn lo_n 25
vband0 band0 0 pwl(0 0 100p {vdd*(band - 2*floor(band/2))})
vband1 band1 0 pwl(0 0 100p {vdd*floor(band/2)})

xinbuf_p lo_p inj_p vdd 0 inbuf
xinbuf_n lo_n inj_n vdd 0 inbuf
xringbias inj_p inj_n band0 band1 r0 r1 r2 r3 r4 r5 r6 r7 pbias nbias vdd 0 ringbias
xring inj_p inj_n pbias nbias r0 r1 r2 r3 r4 r5 r6 r7 vdd 0 ring
xcorrector r0 r1 r2 r3 r4 r5 r6 r7 c0 c1 c2 c3 c4 c5 c6 c7 vdd 0 corrector
xlobuf c0 c1 c2 c3 c4 c5 c6 c7 lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 vdd 0 lobuf
cwb_p pbias 0 20f
cwb_n nbias 0 20f
clo0 lo0 0 30f
clo1 lo1 0 30f
clo2 lo2 0 30f
clo3 lo3 0 30f
clo4 lo4 0 30f
clo5 lo5 0 30f
clo6 lo6 0 30f
clo7 lo7 0 30f

* current step where the trim sums into the stage bias: a tenth of the
* bias diode's width mirrors a tenth of the stage current at any corner
* into nbias once the supply switch closes
xstepsw sd step vdd vdd sg13_lv_pmos w=4u l=0.13u
xstep nbias pbias sd vdd sg13_lv_pmos w=0.4u l=0.26u
vstep step 0 pwl(0 {vdd} {tstep} {vdd} {tstep + 100p} 0)

.tran 5p {tstop} 0 10p
.save v(xringbias.ctrl)
.control
run

* ctrl averaged over each lo cycle, 10 before the step and 60 after it
let means = vector(70) * 0
let k = 0
while k < 70
  let ta = tstep_c + (k - 10) / flo_c
  let tb = ta + 1 / flo_c
  meas tran m avg v(xringbias.ctrl) from=$&ta to=$&tb > /dev/null
  let means[$&k] = m
  let k = k + 1
end
let before = mean(means[0,9])
let after = mean(means[60,69])
let move = after - before

* overshoot beyond the final value, and recovery as the last cycle after
* the step whose mean lies outside 2% of the move from the final value
let overshoot_pct = vecmax((means[10,69] - after) / move) * 100
if overshoot_pct < 0
  let overshoot_pct = 0
end
let recovery_cycles = 0
let k = 10
while k < 70
  if abs(means[$&k] - after) > 0.02 * abs(move)
    let recovery_cycles = k - 9
  end
  let k = k + 1
end
echo "band = $&band_c"
echo "ctrl_v = $&after"
let move_mv = move * 1000
echo "ctrl_move_mv = $&move_mv"
echo "overshoot_pct = $&overshoot_pct"
echo "recovery_cycles = $&recovery_cycles"
rusage trantime
shell python3 $ROOT/benches/cpu_seconds.py
.endc
.end
