gasket-octet lo bench
.include $ROOT/spice/gasket_octet.spice
.param flo=862e6
.include $ROOT/benches/band.inc

* the supply ramps from 0, so the run needs no operating point; the lo starts once
* the supply is up and runs 80 cycles, enough for settling, 16 measured cycles,
* 10 of margin and the 32-cycle lock test. at ss_cold and 470 mhz the loop rings
* until about cycle 48, so a 72-cycle record fails its lock test there
.param tsupply=2n
.param step=10p
.param tlo=4n
.param cycles=80
.param tstop={tlo + cycles/flo}

* supply through 1 ohm, balanced lo from 25 ohm a leg, rf at rest
vsup vdd_source 0 pwl(0 0 {tsupply} {vdd})
rsup vdd_source vdd 1
vlop lo_sp 0 sin(0 0.316 {flo} {tlo})
vlon lo_sn 0 sin(0 -0.316 {flo} {tlo})
rlop lo_sp lo_p 25
rlon lo_sn lo_n 25
vrf rf_s 0 0
rrf rf_s rf 50

* band pins from the table, monitor idle
vband0 band0 0 pwl(0 0 100p {vdd*(band - 2*floor(band/2))})
vband1 band1 0 pwl(0 0 100p {vdd*floor(band/2)})
vbandinfo bandinfo 0 {band}
vsel0 sel0 0 0
vsel1 sel1 0 0
vsel2 sel2 0 0
vsel3 sel3 0 0
vsel4 sel4 0 0
vsel5 sel5 0 0
vsel6 sel6 0 0
vsel7 sel7 0 0

* adc loads on the mixer
cbbp bb_p 0 1p
rbbp bb_p 0 10k
cbbn bb_n 0 1p
rbbn bb_n 0 10k

* the lo chain with its real loads. An idle monitor loads lo_k only through its
* pair mux, so its xor and averager are left out of this bench.
xdut lo_p lo_n band0 band1 lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 vdd 0 lo_chain
xmixer rf lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 bb_p bb_n 0 mixer
xmonitor lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 mux_a mux_b vdd 0 monitor_mux

.csparam tstop={tstop}
.csparam measured={16/flo}
.tran {step} {tstop} 0 {step}
.save v(lo_sp) v(lo_sn) i(vsup) v(bandinfo) v(xdut.xringbias.ctrl)
+ v(lo0) v(lo1) v(lo2) v(lo3) v(lo4) v(lo5) v(lo6) v(lo7)
+ v(xdut.xlobuf.q0) v(xdut.xlobuf.q1) v(xdut.xlobuf.q2) v(xdut.xlobuf.q3)
+ v(xdut.xlobuf.q4) v(xdut.xlobuf.q5) v(xdut.xlobuf.q6) v(xdut.xlobuf.q7)
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
run
let q0 = v(xdut.xlobuf.q0)
let q1 = v(xdut.xlobuf.q1)
let q2 = v(xdut.xlobuf.q2)
let q3 = v(xdut.xlobuf.q3)
let q4 = v(xdut.xlobuf.q4)
let q5 = v(xdut.xlobuf.q5)
let q6 = v(xdut.xlobuf.q6)
let q7 = v(xdut.xlobuf.q7)
let lo_src = v(lo_sp) - v(lo_sn)
let isup = -i(vsup)
wrdata lo.txt lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 q0 q1 q2 q3 q4 q5 q6 q7 lo_src isup
let from = tstop - measured
meas tran ctrl_mean avg v(xdut.xringbias.ctrl) from=$&from to=$&tstop
let bandnow = v(bandinfo)[0]
echo "band = $&bandnow"
echo "ctrl_v = $&ctrl_mean"
rusage trantime
shell python3 $ROOT/benches/cpu_seconds.py
.endc
.end
