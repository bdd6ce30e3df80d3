gasket-octet start-up bench
.param band=0 start=0
.csparam band={band}

* supply ramps over 10 ns (start 0) or is full from the latched state (start 1)
vsup vdd_source 0 pwl(0 {vdd*start} 10n {vdd})
rsup vdd_source vdd 1

* lo at rest behind its 25 ohm legs, each with the resistor's thermal noise
* (64 uv rms over 10 ghz) as seeded gaussian steps, because a noiseless ring
* started symmetrically keeps its differential mode at exactly zero
vnop lo_p lo_pr trrandom(2 50p 0 64u 0)
vnon lo_n lo_nr trrandom(2 50p 0 64u 0)
rlop lo_pr 0 25
rlon lo_nr 0 25
vband0 band0 0 {vdd*(band - 2*floor(band/2))}
vband1 band1 0 {vdd*floor(band/2)}

xinbuf_p lo_p inj_p vdd 0 inbuf
xinbuf_n lo_n inj_n vdd 0 inbuf
xringbias inj_p inj_n band0 band1 r0 r1 r2 r3 r4 r5 r6 r7 pbias nbias vdd 0 ringbias
xring inj_p inj_n pbias nbias r0 r1 r2 r3 r4 r5 r6 r7 vdd 0 ring
xcorrector r0 r1 r2 r3 r4 r5 r6 r7 c0 c1 c2 c3 c4 c5 c6 c7 vdd 0 corrector
xlobuf c0 c1 c2 c3 c4 c5 c6 c7 lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 vdd 0 lobuf
clo0 lo0 0 30f
clo1 lo1 0 30f
clo2 lo2 0 30f
clo3 lo3 0 30f
clo4 lo4 0 30f
clo5 lo5 0 30f
clo6 lo6 0 30f
clo7 lo7 0 30f

* common-mode latched ring, and the corrector state that set c then forces
.ic v(r0)={start*vdd} v(r4)={start*vdd} v(r2)={start*vdd} v(r6)={start*vdd}
+ v(r1)=0 v(r5)=0 v(r3)=0 v(r7)=0
+ v(c0)=0 v(c2)=0 v(c4)=0 v(c6)=0
+ v(c1)={start*vdd} v(c3)={start*vdd} v(c5)={start*vdd} v(c7)={start*vdd}

* 20 ps step and maxstep, kept by the halving runs in doc/runs/halving_startup.txt.
* at ss_cold, the slowest corner, the ring swings and the gates are biased by 38 ns
* after time zero, so the record stops at 60 ns. a start that the record does not
* hold fails the measurement, because the ring must swing until the record's end
.param step=20p
.param record=60n
.csparam record={record}
.tran {step} {record} 0 {step}
.save v(xringbias.ctrl) v(r0) v(r1) v(r2) v(r3) v(r4) v(r5) v(r6) v(r7)
+ v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7)
+ v(xinbuf_p.gate) v(xinbuf_n.gate)
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
run
let gate_p = v(xinbuf_p.gate)
let gate_n = v(xinbuf_n.gate)
wrdata startup.txt r0 r1 r2 r3 r4 r5 r6 r7 c0 c1 c2 c3 c4 c5 c6 c7 gate_p gate_n
let from = record - 10e-9
meas tran ctrl_mean avg v(xringbias.ctrl) from=$&from to=$&record
let band_now = band
echo "band = $&band_now"
echo "ctrl_v = $&ctrl_mean"
rusage trantime
shell python3 $ROOT/benches/cpu_seconds.py
.endc
.end
