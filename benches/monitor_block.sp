monitor block, eight pair readouts behind the lo buffers and a loaded lo3

* 862 mhz corrector phases into the lo buffers, 20 ps edges through 1 kohm
* pattern 1 spaces the phases as the ring's pattern at ss_cold and 862 mhz on the whole circuit
.param flo = 862e6
.param pattern = 0
.param period = {1/flo}
.param edge = 20p
.param width = {period/2 - edge}
.param t_select = 2n
.param cycles = 50
.param pair = 0
.param t_stop = {t_select + cycles*period}
.param phase1 = {pattern ? 49.8 : 45}
.param phase2 = {pattern ? 102.0 : 90}
.param phase3 = {pattern ? 138.2 : 135}
.param phase4 = {pattern ? 179.9 : 180}
.param phase5 = {pattern ? 229.7 : 225}
.param phase6 = {pattern ? 281.9 : 270}
.param phase7 = {pattern ? 312.2 : 315}
.csparam half = {vdd/2}
.csparam supply = {vdd}
.csparam cycle = {1/flo}
.csparam t_end = {t_stop}
.csparam n_cycles = {cycles}
.csparam t_select = {t_select}

vsup vdd_source 0 pwl(0 0 0.5n {vdd})
rsup vdd_source vdd 1
* the monitor on its own supply, so that its idle current can be read
vmon vdd_monitor 0 pwl(0 0 0.5n {vdd})

vc0 cs0 0 pulse(0 {vdd} {1n} {edge} {edge} {width} {period})
vc1 cs1 0 pulse(0 {vdd} {1n + phase1/360*period} {edge} {edge} {width} {period})
vc2 cs2 0 pulse(0 {vdd} {1n + phase2/360*period} {edge} {edge} {width} {period})
vc3 cs3 0 pulse(0 {vdd} {1n + phase3/360*period} {edge} {edge} {width} {period})
vc4 cs4 0 pulse(0 {vdd} {1n + phase4/360*period} {edge} {edge} {width} {period})
vc5 cs5 0 pulse(0 {vdd} {1n + phase5/360*period} {edge} {edge} {width} {period})
vc6 cs6 0 pulse(0 {vdd} {1n + phase6/360*period} {edge} {edge} {width} {period})
vc7 cs7 0 pulse(0 {vdd} {1n + phase7/360*period} {edge} {edge} {width} {period})
rc0 cs0 c0 1k
rc1 cs1 c1 1k
rc2 cs2 c2 1k
rc3 cs3 c3 1k
rc4 cs4 c4 1k
rc5 cs5 c5 1k
rc6 cs6 c6 1k
rc7 cs7 c7 1k

* one select rises in each run, and pair 8 leaves the monitor idle
vsel0 sel0 0 pwl(0 0 {t_select} 0 {t_select + 100p} {pair == 0 ? vdd : 0})
vsel1 sel1 0 pwl(0 0 {t_select} 0 {t_select + 100p} {pair == 1 ? vdd : 0})
vsel2 sel2 0 pwl(0 0 {t_select} 0 {t_select + 100p} {pair == 2 ? vdd : 0})
vsel3 sel3 0 pwl(0 0 {t_select} 0 {t_select + 100p} {pair == 3 ? vdd : 0})
vsel4 sel4 0 pwl(0 0 {t_select} 0 {t_select + 100p} {pair == 4 ? vdd : 0})
vsel5 sel5 0 pwl(0 0 {t_select} 0 {t_select + 100p} {pair == 5 ? vdd : 0})
vsel6 sel6 0 pwl(0 0 {t_select} 0 {t_select + 100p} {pair == 6 ? vdd : 0})
vsel7 sel7 0 pwl(0 0 {t_select} 0 {t_select + 100p} {pair == 7 ? vdd : 0})

* lo buffers, mixer, wires and the readout bench's 15 ff on lo3, as on the whole circuit
xlobuf c0 c1 c2 c3 c4 c5 c6 c7 lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 vdd 0 lobuf
xmixer rf lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 bb_p bb_n 0 mixer
xdut lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 mon_out vdd_monitor 0 monitor
rrf rf 0 50
cbbp bb_p 0 1p
rbbp bb_p 0 10k
cbbn bb_n 0 1p
rbbn bb_n 0 10k
cwc0 c0 0 6f
cwc1 c1 0 6f
cwc2 c2 0 6f
cwc3 c3 0 6f
cwc4 c4 0 6f
cwc5 c5 0 6f
cwc6 c6 0 6f
cwc7 c7 0 6f
cw_lo0 lo0 0 15f
cw_lo1 lo1 0 15f
cw_lo2 lo2 0 15f
cw_lo3 lo3 0 15f
cw_lo4 lo4 0 15f
cw_lo5 lo5 0 15f
cw_lo6 lo6 0 15f
cw_lo7 lo7 0 15f
cskew lo3 0 15f
cmon mon_out 0 2p
rmon mon_out 0 1meg

.options method=gear reltol=1e-3 num_threads=1
.save v(mon_out) v(lo0) v(lo1) v(lo2) v(lo3) v(lo4) v(lo5) v(lo6) v(lo7) i(vmon)

* v_k is the mean of mon_out over the last 10 lo cycles, checked against the 10 before, and
* hold_ns the time from select after which every whole-cycle mean stays within 0.2% of v_k
* truth_k is the mean of rising and falling spacings of lo_k and lo_(k+1), from lo_k edges one
* cycle early so that every edge has its partner inside the record
.control
setplot const
let drift_worst = 0
let settle_worst = 0
foreach pair 0 1 2 3 4 5 6 7
  alterparam pair = $pair
  reset
  tran 10p $&t_end 0 10p
  rusage trantime
  wrdata pair{$pair}.txt v(mon_out) v(lo0) v(lo1) v(lo2) v(lo3) v(lo4) v(lo5) v(lo6) v(lo7)
  let start = t_end - 10 * cycle
  let early = t_end - 20 * cycle
  meas tran late avg v(mon_out) from=$&start to=$&t_end
  meas tran before avg v(mon_out) from=$&early to=$&start
  let drift = 100 * abs(before - late) / late
  let settled = 0
  let n = 0
  while n < n_cycles
    let from = t_select + n * cycle
    let to = from + cycle
    if to <= t_end
      meas tran part avg v(mon_out) from=$&from to=$&to
      if abs(part - late) > 0.002 * late
        let settled = n + 1
      end
    end
    let n = n + 1
  end
  let next = ($pair + 1) % 8
  let spacing = 0
  let at = start - cycle
  repeat 10
    meas tran first_rise when v(lo$pair)=$&half rise=1 td=$&at
    meas tran second_rise when v(lo$&next)=$&half rise=1 td=$&first_rise
    meas tran first_fall when v(lo$pair)=$&half fall=1 td=$&at
    meas tran second_fall when v(lo$&next)=$&half fall=1 td=$&first_fall
    let spacing = spacing + (second_rise - first_rise + second_fall - first_fall) / 2
    let at = at + cycle
  end
  let truth = 36 * spacing / cycle
  let late_mv = 1e3 * late
  let hold_ns = 1e9 * settled * cycle
  echo pair{$pair}_mon_mv = $&late_mv
  echo pair{$pair}_truth_deg = $&truth
  echo pair{$pair}_hold_ns = $&hold_ns
  set late_value = "$&late"
  set truth_value = "$&truth"
  set drift_value = "$&drift"
  set settled_value = "$&settled"
  setplot const
  let mean$pair = $late_value
  let truth$pair = $truth_value
  let drift_worst = max(drift_worst, $drift_value)
  let settle_worst = max(settle_worst, $settled_value)
end

alterparam pair = 8
reset
tran 10p $&t_end 0 10p
let start = t_end - 10 * cycle
meas tran idle_current avg i(vmon) from=$&start to=$&t_end
meas tran idle_level max v(mon_out) from=$&start to=$&t_end
let idle_power_uw = -1e6 * supply * idle_current
let idle_mon_mv = 1e3 * idle_level
echo idle_power_uw = $&idle_power_uw
echo idle_mon_mv = $&idle_mon_mv

setplot const
let total = mean0 + mean1 + mean2 + mean3 + mean4 + mean5 + mean6 + mean7
let worst = 0
foreach k 0 1 2 3 4 5 6 7
  let readout = 360 * mean$k / total
  let error = abs(readout - truth$k)
  let worst = max(worst, error)
  let truth = truth$k
  echo readout{$k}_deg = $&readout
  echo truth{$k}_deg = $&truth
end
let hold_ns = 1e9 * settle_worst * cycle
echo spacing_error_deg = $&worst
echo settle_drift_pct = $&drift_worst
echo hold_ns = $&hold_ns
.endc

.end
