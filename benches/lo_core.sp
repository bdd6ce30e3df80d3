gasket-octet lo core bench
.param flo=862e6 ctrl_start=-1 hold=0
.include $ROOT/benches/band.inc
.param tstop={2n + 80/flo}
.csparam flo_c={flo}
.csparam tstop_c={tstop}
.csparam band_c={band}
.csparam vdd_c={vdd}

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

* wire loads as in the top level, and a switch gate, two monitor gates and
* their wire on every lo and q output
cwi_p inj_p 0 10f
cwi_n inj_n 0 10f
cwb_p pbias 0 20f
cwb_n nbias 0 20f
cwr0 r0 0 4f
cwr1 r1 0 4f
cwr2 r2 0 4f
cwr3 r3 0 4f
cwr4 r4 0 4f
cwr5 r5 0 4f
cwr6 r6 0 4f
cwr7 r7 0 4f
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
cq0 xlobuf.q0 0 30f
cq1 xlobuf.q1 0 30f
cq2 xlobuf.q2 0 30f
cq3 xlobuf.q3 0 30f
cq4 xlobuf.q4 0 30f
cq5 xlobuf.q5 0 30f
cq6 xlobuf.q6 0 30f
cq7 xlobuf.q7 0 30f

* ctrl from an end of its range, or held mid-range with the loop open
.param start_end = {ctrl_start}
.param held = {hold}
.if (start_end >= 0)
.ic v(xringbias.ctrl)={0.1 + 0.4*start_end}
.endif
.if (held == 1)
vhold xringbias.ctrl 0 0.3
.endif

* crossing threshold
vth th 0 {vdd/2}

.tran 5p {tstop} 0 10p
.save v(th) v(xringbias.ctrl) v(r0) v(r1) v(r2) v(r3) v(r4) v(r5) v(r6) v(r7)
+ v(lo0) v(lo1) v(lo2) v(lo3) v(lo4) v(lo5) v(lo6) v(lo7)
.control
run

* lock test: r0's and lo0's mean period over the last 32 cycles, and lo0's
* drift against the lo source over them
let tw = tstop_c - 34 / flo_c
meas tran r0_pp pp v(r0) from=$&tw to=$&tstop_c > /dev/null
meas tran lo0_pp pp v(lo0) from=$&tw to=$&tstop_c > /dev/null
let ring_ok = r0_pp gt 0.8 * vdd_c
let lo_ok = lo0_pp gt 0.8 * vdd_c
if ring_ok
  meas tran ta when v(r0)=v(th) rise=1 td=$&tw > /dev/null
  meas tran tb when v(r0)=v(th) rise=33 td=$&tw > /dev/null
  let ring_period_ppm = ((tb - ta) * flo_c / 32 - 1) * 1e6
  echo "ring_period_ppm = $&ring_period_ppm"
end
if lo_ok
  meas tran ta when v(lo0)=v(th) rise=1 td=$&tw > /dev/null
  let tc = ta + 0.5 / flo_c
  meas tran tb when v(lo0)=v(th) rise=1 td=$&tc > /dev/null
  let lo_ok = abs((tb - ta) * flo_c - 1) lt 0.01
end
if lo_ok
  meas tran tb when v(lo0)=v(th) rise=33 td=$&tw > /dev/null
  let lo_period_ppm = ((tb - ta) * flo_c / 32 - 1) * 1e6
  let lo_drift_deg = ((tb - ta) * flo_c - 32) * 360
  echo "lo_period_ppm = $&lo_period_ppm"
  echo "lo_drift_deg = $&lo_drift_deg"
end

* pulse-centre spacings over the last 16 cycles: the mean of rising and
* falling spacings, each from 16 interpolated crossings; ring pairs first,
* then lo0 to lo7 when lo0 runs at the lo frequency
set from = ( r7 r3 r1 r5 lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 )
set to = ( r0 r4 r2 r6 lo1 lo2 lo3 lo4 lo5 lo6 lo7 lo0 )
set edges = ( rise fall )
let spacing = vector(12) * 0
let tw = tstop_c - 18 / flo_c
let last = 4
if lo_ok
  let last = 12
end
if ring_ok
  let k = 1
  while k <= last
    let sp = 0
    foreach edge $edges
      meas tran tfirst when v($from[$&k])=v(th) $edge=1 td=$&tw > /dev/null
      let sa = 0
      let sb = 0
      let ta = tw
      let tb = tfirst
      let n = 0
      while n < 16
        meas tran tx when v($from[$&k])=v(th) $edge=1 td=$&ta > /dev/null
        meas tran ty when v($to[$&k])=v(th) $edge=1 td=$&tb > /dev/null
        let sa = sa + tx
        let sb = sb + ty
        let ta = tx + 0.5 / flo_c
        let tb = ty + 0.5 / flo_c
        let n = n + 1
      end
      let sp = sp + (sb - sa) / 16 * 360 * flo_c / 2
    end
    let j = k - 1
    let spacing[$&j] = sp
    let k = k + 1
  end

  * ring pattern e: stage 0's spacings are 45 - 3e, the free stages' 45 + e
  let e_deg = (spacing[2] + spacing[3] - spacing[0] - spacing[1]) / 8
  echo "e_deg = $&e_deg"
end
if lo_ok
  let phase_error_deg = vecmax(abs(spacing[4,11] - 45))
  echo "phase_error_deg = $&phase_error_deg"
end
meas tran ctrl_v avg v(xringbias.ctrl) from=$&tw to=$&tstop_c > /dev/null
echo "band = $&band_c"
echo "ctrl_v = $&ctrl_v"
.endc
.end
