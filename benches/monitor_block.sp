monitor block, eight pair readouts against source-timed lo phases

* 862 mhz lo, 35 ps edges from 50 ohm, lo3 late by 4 degrees and lo6 high for 51 percent
.param flo = 862e6
.param period = {1/flo}
.param edge = 35p
.param high = {period/2 - edge}
.param lag = {period/8}
.param skew3 = {4/360*period}
.param long6 = {0.01*period}
.param t_select = 2n
.param cycles = 50
.param t_stop = {t_select + cycles*period}
.csparam half = {vdd/2}
.csparam supply = {vdd}
.csparam cycle = {1/flo}
.csparam t_end = {t_stop}
.csparam n_cycles = {cycles}

vsup vdd_source 0 pwl(0 0 0.5n {vdd})
rsup vdd_source vdd 1
vidle vdd_idle 0 pwl(0 0 0.5n {vdd})

* each source is delayed by half an edge so that its 50 percent point sits on the phase
vlo0 lo0_s 0 pulse(0 {vdd} {1n + 0*lag - edge/2} {edge} {edge} {high} {period})
vlo1 lo1_s 0 pulse(0 {vdd} {1n + 1*lag - edge/2} {edge} {edge} {high} {period})
vlo2 lo2_s 0 pulse(0 {vdd} {1n + 2*lag - edge/2} {edge} {edge} {high} {period})
vlo3 lo3_s 0 pulse(0 {vdd} {1n + 3*lag + skew3 - edge/2} {edge} {edge} {high} {period})
vlo4 lo4_s 0 pulse(0 {vdd} {1n + 4*lag - edge/2} {edge} {edge} {high} {period})
vlo5 lo5_s 0 pulse(0 {vdd} {1n + 5*lag - edge/2} {edge} {edge} {high} {period})
vlo6 lo6_s 0 pulse(0 {vdd} {1n + 6*lag - long6/2 - edge/2} {edge} {edge} {high + long6} {period})
vlo7 lo7_s 0 pulse(0 {vdd} {1n + 7*lag - edge/2} {edge} {edge} {high} {period})
rlo0 lo0_s lo0 50
rlo1 lo1_s lo1 50
rlo2 lo2_s lo2 50
rlo3 lo3_s lo3 50
rlo4 lo4_s lo4 50
rlo5 lo5_s lo5 50
rlo6 lo6_s lo6 50
rlo7 lo7_s lo7 50

* select edges, 100 ps
vrise on 0 pwl(0 0 {t_select} 0 {t_select + 100p} {vdd})

* eight monitors on the same lo nets, monitor k reading pair k, so every lo_k carries one
* selected gate of each mux and sixteen idle ones
* A selected monitor charges its mux nodes from lo_k through the 50 ohm source, so a deck with
* fewer monitors loads some lo_k more than others and misreads by up to a degree.
xpair0 lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 on 0 0 0 0 0 0 0 mon0 vdd 0 monitor
xpair1 lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 0 on 0 0 0 0 0 0 mon1 vdd 0 monitor
xpair2 lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 0 0 on 0 0 0 0 0 mon2 vdd 0 monitor
xpair3 lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 0 0 0 on 0 0 0 0 mon3 vdd 0 monitor
xpair4 lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 0 0 0 0 on 0 0 0 mon4 vdd 0 monitor
xpair5 lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 0 0 0 0 0 on 0 0 mon5 vdd 0 monitor
xpair6 lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 0 0 0 0 0 0 on 0 mon6 vdd 0 monitor
xpair7 lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 0 0 0 0 0 0 0 on mon7 vdd 0 monitor

* a ninth monitor left idle on its own supply
xidle lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 0 0 0 0 0 0 0 0 mon_idle vdd_idle 0 monitor

* pad and meter on every output
cmon0 mon0 0 2p
rmon0 mon0 0 1meg
cmon1 mon1 0 2p
rmon1 mon1 0 1meg
cmon2 mon2 0 2p
rmon2 mon2 0 1meg
cmon3 mon3 0 2p
rmon3 mon3 0 1meg
cmon4 mon4 0 2p
rmon4 mon4 0 1meg
cmon5 mon5 0 2p
rmon5 mon5 0 1meg
cmon6 mon6 0 2p
rmon6 mon6 0 1meg
cmon7 mon7 0 2p
rmon7 mon7 0 1meg
cmon_idle mon_idle 0 2p
rmon_idle mon_idle 0 1meg

.options method=gear reltol=1e-4 num_threads=1
.save v(on) v(lo0) v(lo1) v(lo2) v(lo3) v(lo4) v(lo5) v(lo6) v(lo7)
+ v(mon0) v(mon1) v(mon2) v(mon3) v(mon4) v(mon5) v(mon6) v(mon7) v(mon_idle) i(vidle) i(vsup)

* v_k over the last 10 lo cycles, checked against the 10 before, and settle_cycles the cycle
* after select from which every whole-cycle mean of mon_k stays within 0.2% of v_k
* truth_k is the mean of rising and falling spacings from lo_k edges one cycle earlier, because
* lo7's last edge has no lo0 edge after it inside the record.
.control
tran 5p $&t_end 0 5p
meas tran t_select when v(on)=$&half rise=1
let start = t_end - 10 * cycle
let early = t_end - 20 * cycle
let total = 0
let drift_worst = 0
let settle_worst = 0
foreach k 0 1 2 3 4 5 6 7
  meas tran mean$k avg v(mon$k) from=$&start to=$&t_end
  meas tran before$k avg v(mon$k) from=$&early to=$&start
  let drift = 100 * abs(before$k - mean$k) / mean$k
  if drift > drift_worst
    let drift_worst = drift
  end
  let total = total + mean$k
  let settled = 0
  let n = 0
  while n < n_cycles
    let from = t_select + n * cycle
    let to = from + cycle
    meas tran part avg v(mon$k) from=$&from to=$&to
    if abs(part - mean$k) > 0.002 * mean$k
      let settled = n + 1
    end
    let n = n + 1
  end
  if settled > settle_worst
    let settle_worst = settled
  end
  let next = ($k + 1) % 8
  let spacing = 0
  let at = start - cycle
  repeat 10
    meas tran first_rise when v(lo$k)=$&half rise=1 td=$&at
    meas tran second_rise when v(lo$&next)=$&half rise=1 td=$&first_rise
    meas tran first_fall when v(lo$k)=$&half fall=1 td=$&at
    meas tran second_fall when v(lo$&next)=$&half fall=1 td=$&first_fall
    let spacing = spacing + (second_rise - first_rise + second_fall - first_fall) / 2
    let at = at + cycle
  end
  let truth$k = 36 * spacing / cycle
end
let worst = 0
foreach k 0 1 2 3 4 5 6 7
  let readout = 360 * mean$k / total
  let error = abs(readout - truth$k)
  if error > worst
    let worst = error
  end
  let truth = truth$k
  echo readout{$k}_deg = $&readout
  echo truth{$k}_deg = $&truth
end
meas tran idle_current avg i(vidle) from=$&start to=$&t_end
meas tran active_current avg i(vsup) from=$&start to=$&t_end
let idle_power_uw = -1e6 * supply * idle_current
let active_power_mw = -1e3 * supply * active_current / 8
echo spacing_error_deg = $&worst
echo settle_drift_pct = $&drift_worst
echo settle_cycles = $&settle_worst
echo idle_power_uw = $&idle_power_uw
echo active_power_mw = $&active_power_mw
.endc

.end
