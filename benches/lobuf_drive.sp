gasket-octet lo buffer drive bench
.param flo=862e6
.param rdrive=1k
.param period={1/flo}
.param tramp=2n
.param tstop={tramp + 61*period}
.param edge=20p
.param width={period/2 - edge}
.csparam flo={flo}
.csparam vdd={vdd}
.csparam tstop={tstop}

* supply through 1 ohm, the lo buffers on their own
vsup vdd_source 0 pwl(0 0 {tramp} {vdd})
rsup vdd_source vdd 1

* exact eight phases through rdrive, c_(k+4) the complement of c_k. the
* corrector's own c_k edges are slower (about 125 ps rising and 66 ps falling,
* 20 to 80%, at ss_cold and 862 mhz), and rdrive can be raised to match them
.param delay0={tramp}
.param delay1={tramp + period/8}
.param delay2={tramp + 2*period/8}
.param delay3={tramp + 3*period/8}
vc0 cs0 0 pulse(0 {vdd} {delay0} {edge} {edge} {width} {period})
vc1 cs1 0 pulse(0 {vdd} {delay1} {edge} {edge} {width} {period})
vc2 cs2 0 pulse(0 {vdd} {delay2} {edge} {edge} {width} {period})
vc3 cs3 0 pulse(0 {vdd} {delay3} {edge} {edge} {width} {period})
vc4 cs4 0 pulse({vdd} 0 {delay0} {edge} {edge} {width} {period})
vc5 cs5 0 pulse({vdd} 0 {delay1} {edge} {edge} {width} {period})
vc6 cs6 0 pulse({vdd} 0 {delay2} {edge} {edge} {width} {period})
vc7 cs7 0 pulse({vdd} 0 {delay3} {edge} {edge} {width} {period})
rc0 cs0 c0 {rdrive}
rc1 cs1 c1 {rdrive}
rc2 cs2 c2 {rdrive}
rc3 cs3 c3 {rdrive}
rc4 cs4 c4 {rdrive}
rc5 cs5 c5 {rdrive}
rc6 cs6 c6 {rdrive}
rc7 cs7 c7 {rdrive}

xdut c0 c1 c2 c3 c4 c5 c6 c7 lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 vdd 0 lobuf

* wire on every c_k, and a switch gate, two monitor gates and their wire on
* every lo and q output, as in the lo core bench
cwc0 c0 0 6f
cwc1 c1 0 6f
cwc2 c2 0 6f
cwc3 c3 0 6f
cwc4 c4 0 6f
cwc5 c5 0 6f
cwc6 c6 0 6f
cwc7 c7 0 6f
clo0 lo0 0 30f
clo1 lo1 0 30f
clo2 lo2 0 30f
clo3 lo3 0 30f
clo4 lo4 0 30f
clo5 lo5 0 30f
clo6 lo6 0 30f
clo7 lo7 0 30f
cq0 xdut.q0 0 30f
cq1 xdut.q1 0 30f
cq2 xdut.q2 0 30f
cq3 xdut.q3 0 30f
cq4 xdut.q4 0 30f
cq5 xdut.q5 0 30f
cq6 xdut.q6 0 30f
cq7 xdut.q7 0 30f

.tran 10p {tstop} 0 10p
.save v(lo0) v(lo1) v(lo2) v(lo3) v(lo4) v(lo5) v(lo6) v(lo7) i(vsup)
.control
run
rusage trantime
let threshold = vdd/2
let cycle = 1/flo
let window = tstop - 17*cycle
let rising = vector(8)
let falling = vector(8)
let lost = 0

* swing and crossings, last 16 cycles
foreach k 0 1 2 3 4 5 6 7
  let high = 0
  let low = vdd
  meas tran high max v(lo$k) from=$&window to=$&tstop > /dev/null
  meas tran low min v(lo$k) from=$&window to=$&tstop > /dev/null
  if high < 0.9*vdd | low > 0.1*vdd
    let lost = 1
  end
  let rise_sum = 0
  let fall_sum = 0
  foreach n 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
    let crossing = 0
    meas tran crossing when v(lo$k)=$&threshold rise=$n td=$&window > /dev/null
    if crossing < window
      let lost = 1
    end
    if $n = 1
      let rise_first = crossing
    end
    if $n = 16
      let rise_last = crossing
    end
    let rise_sum = rise_sum + crossing
    let crossing = 0
    meas tran crossing when v(lo$k)=$&threshold fall=$n td=$&window > /dev/null
    if crossing < window
      let lost = 1
    end
    let fall_sum = fall_sum + crossing
  end
  if abs((rise_last - rise_first)/15 - cycle) > 1e-4*cycle
    let lost = 1
  end
  let rising[$k] = rise_sum/16
  let falling[$k] = fall_sum/16
end

* pulse-centre spacings and duty cycle
let spacing = vector(8)
let duty = vector(8)
foreach k 0 1 2 3 4 5 6 7
  let this = $k
  let next = this + 1 - 8*floor((this + 1)/8)
  let rise_step = 360*flo*(rising[next] - rising[this])
  let fall_step = 360*flo*(falling[next] - falling[this])
  let rise_step = rise_step - 360*floor(rise_step/360)
  let fall_step = fall_step - 360*floor(fall_step/360)
  let spacing[this] = (rise_step + fall_step)/2
  let high_part = flo*(falling[this] - rising[this])
  let duty[this] = 100*(high_part - floor(high_part))
end
let phase_error_deg = vecmax(abs(spacing - 45))
let duty_min_pct = vecmin(duty)
let duty_max_pct = vecmax(duty)

* as in the corrector bench, a lost edge or swing reports a full turn
if lost > 0
  echo "lo buffers do not follow the drive"
  let phase_error_deg = 360
end
print phase_error_deg
print duty_min_pct
print duty_max_pct

let supply = 0
meas tran supply avg i(vsup) from=$&window to=$&tstop > /dev/null
let power_mw = -1e3*vdd*supply
print power_mw

foreach k 0 1 2 3 4 5 6 7
  let spacing_deg$k = spacing[$k]
  print spacing_deg$k
end
.endc
.end
