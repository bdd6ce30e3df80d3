gasket-octet corrector drive bench
.param flo=862e6
.param e=0
.param start=0
.param period={1/flo}
.param tramp=2n
.param tstop={tramp + 61*period}
.param edge=20p
.param width={period/2 - edge}
.csparam flo={flo}
.csparam e={e}
.csparam vdd={vdd}
.csparam tstop={tstop}

* supplies through 1 ohm, the corrector on its own
vsup vdd_source 0 pwl(0 {vdd*start} {tramp} {vdd})
rsup vdd_source vdd 1
vbuf vdd_buf_source 0 pwl(0 {vdd*start} {tramp} {vdd})
rbuf vdd_buf_source vdd_buf 1

* ring pattern, r7 to r0 and r3 to r4 short by 3e, the other spacings long by e
.param first={vdd*start}
.param second={vdd*(1 - start)}
.param delay0={tramp + start*period/2 + (0 - 3*e)/360*period}
.param delay1={tramp + start*period/2 + (45 - 2*e)/360*period}
.param delay2={tramp + start*period/2 + (90 - e)/360*period}
.param delay3={tramp + start*period/2 + 135/360*period}

* eight phases through 1 kohm, r_(k+4) the complement of r_k
vr0 rs0 0 pulse({first} {second} {delay0} {edge} {edge} {width} {period})
vr1 rs1 0 pulse({first} {second} {delay1} {edge} {edge} {width} {period})
vr2 rs2 0 pulse({first} {second} {delay2} {edge} {edge} {width} {period})
vr3 rs3 0 pulse({first} {second} {delay3} {edge} {edge} {width} {period})
vr4 rs4 0 pulse({second} {first} {delay0} {edge} {edge} {width} {period})
vr5 rs5 0 pulse({second} {first} {delay1} {edge} {edge} {width} {period})
vr6 rs6 0 pulse({second} {first} {delay2} {edge} {edge} {width} {period})
vr7 rs7 0 pulse({second} {first} {delay3} {edge} {edge} {width} {period})
rr0 rs0 r0 1k
rr1 rs1 r1 1k
rr2 rs2 r2 1k
rr3 rs3 r3 1k
rr4 rs4 r4 1k
rr5 rs5 r5 1k
rr6 rs6 r6 1k
rr7 rs7 r7 1k

xdut r0 r1 r2 r3 r4 r5 r6 r7 c0 c1 c2 c3 c4 c5 c6 c7 vdd 0 corrector

* lo buffers, with the mixer and monitor load on each lo_k. their schematic is included
* here, so that a configuration of the corrector alone needs no lobuf cell, and a
* configuration that lists lobuf as a cell simulates its own copy instead
.include ../spice/lobuf.spice
xload c0 c1 c2 c3 c4 c5 c6 c7 lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 vdd_buf 0 lobuf
clo0 lo0 0 30f
clo1 lo1 0 30f
clo2 lo2 0 30f
clo3 lo3 0 30f
clo4 lo4 0 30f
clo5 lo5 0 30f
clo6 lo6 0 30f
clo7 lo7 0 30f

* start 1 sets the one-turn latch at full supply, and the drive, half a period
* on, pulls every c_k the other way
.ic v(c0)=0 v(c1)=0 v(c2)=0 v(c3)=0
+ v(c4)={vdd*start} v(c5)={vdd*start} v(c6)={vdd*start} v(c7)={vdd*start}

.tran 10p {tstop} 0 10p
.save v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) i(vsup)
.control
run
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
  meas tran high max v(c$k) from=$&window to=$&tstop > /dev/null
  meas tran low min v(c$k) from=$&window to=$&tstop > /dev/null
  if high < 0.9*vdd | low > 0.1*vdd
    let lost = 1
  end
  let rise_sum = 0
  let fall_sum = 0
  foreach n 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
    let crossing = 0
    meas tran crossing when v(c$k)=$&threshold rise=$n td=$&window > /dev/null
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
    meas tran crossing when v(c$k)=$&threshold fall=$n td=$&window > /dev/null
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

* pulse-centre spacings
let spacing = vector(8)
foreach k 0 1 2 3 4 5 6 7
  let this = $k
  let next = this + 1 - 8*floor((this + 1)/8)
  let rise_step = 360*flo*(rising[next] - rising[this])
  let fall_step = 360*flo*(falling[next] - falling[this])
  let rise_step = rise_step - 360*floor(rise_step/360)
  let fall_step = fall_step - 360*floor(fall_step/360)
  let spacing[this] = (rise_step + fall_step)/2
end
let phase_error_deg = vecmax(abs(spacing - 45))

* a failed meas keeps its sentinel, so a corrector that misses an edge, slips or
* stops swinging reports a full turn rather than a small error
if lost > 0
  echo "corrector does not follow the drive"
  let phase_error_deg = 360
end
print phase_error_deg
if abs(e) > 0
  let transfer = phase_error_deg/(3*abs(e))
  print transfer
end

let supply = 0
meas tran supply avg i(vsup) from=$&window to=$&tstop > /dev/null
let power_mw = -1e3*vdd*supply
print power_mw

* each phase's spacing, c_k to c_(k+1), for the block mismatch record
foreach k 0 1 2 3 4 5 6 7
  let spacing_deg$k = spacing[$k]
  print spacing_deg$k
end
.endc
.end
