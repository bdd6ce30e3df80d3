.subckt gasket_octet lo_p lo_n band0 band1 rf bb_p bb_n sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 mon_out vdd vss
xchain lo_p lo_n band0 band1 lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 vdd vss lo_chain
xmixer rf lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 bb_p bb_n vss mixer
xmonitor lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 mon_out vdd vss monitor
.ends gasket_octet

* the lo chain with its wire loads, the lo bench's device under test
.subckt lo_chain lo_p lo_n band0 band1 lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 vdd vss
xinbuf_p lo_p inj_p vdd vss inbuf
xinbuf_n lo_n inj_n vdd vss inbuf
xringbias inj_p inj_n band0 band1 r0 r1 r2 r3 r4 r5 r6 r7 pbias nbias vdd vss ringbias
xring inj_p inj_n pbias nbias r0 r1 r2 r3 r4 r5 r6 r7 vdd vss ring
xcorrector r0 r1 r2 r3 r4 r5 r6 r7 c0 c1 c2 c3 c4 c5 c6 c7 vdd vss corrector
xlobuf c0 c1 c2 c3 c4 c5 c6 c7 lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 vdd vss lobuf

* estimated wire loads, about 0.1 ff/um over the planned route lengths. the corrector is
* drawn, so its phase tracks c0..c7 come from its extracted netlist instead
* injection, 100 um each to the ring's stage 0 and bias
cw_inj_p inj_p vss 10f
cw_inj_n inj_n vss 10f
* stage bias, 200 um from ringbias along the ring's four stages
cw_pbias pbias vss 20f
cw_nbias nbias vss 20f
* ring phases, 40 um from ring to corrector
cw_r0 r0 vss 4f
cw_r1 r1 vss 4f
cw_r2 r2 vss 4f
cw_r3 r3 vss 4f
cw_r4 r4 vss 4f
cw_r5 r5 vss 4f
cw_r6 r6 vss 4f
cw_r7 r7 vss 4f
* lo phases, 150 um to the mixer and the monitor
cw_lo0 lo0 vss 15f
cw_lo1 lo1 vss 15f
cw_lo2 lo2 vss 15f
cw_lo3 lo3 vss 15f
cw_lo4 lo4 vss 15f
cw_lo5 lo5 vss 15f
cw_lo6 lo6 vss 15f
cw_lo7 lo7 vss 15f
.ends lo_chain
