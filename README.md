# gasket-octet

gasket-octet is hard IP on IHP SG13G2 for the UHF broadcast-TV tuner of a radio chip: an eight-phase LO generator with an I-path harmonic-rejection mixer and a phase monitor for production testers. The master LO runs at the RF frequency (470 to 862 MHz) and directly injection-locks a four-stage differential ring, so no divide-by-8 chain is needed. A phase corrector cleans the ring's eight phases, LO buffers square them, and a passive mixer of three switching cells weighted 1:√2:1 (widths 5:7:5) rejects the third and fifth LO harmonics. A monitor and its sequencer let a tester read the eight phase spacings from one analog pin. The circuit is hand-written SPICE on sg13_lv MOS at 1.2 V with rsil and cap_cmim passives, and it has no trim.

```
 lo_p ─┤inbuf├─ inj_p ─┬────────────┐                   ┌─ lo0..lo7 ─┤mixer├─ bb_p, bb_n
                       │  ┌─┤ring├─ r0..r7 ─┤corrector├─ c0..c7 ─┤lobuf├─┤         ▲
 lo_n ─┤inbuf├─ inj_n ─┴──┤     ▲ pbias, nbias                │ (I side)    rf ─┘
                          └─┤ringbias├ ◄── r0..r7             ├─ q0..q7 ─ dummy loads (Q side)
                             band0, band1                     └─ lo0..lo7 ─┤monitor├─ mon_out
                                                                 sel0..sel7 ──┘ ▲
                                                              clk, start ─┤sequencer├
```

Phase k is k·45°. The ring's stages are current-starved from ringbias. Its switched-capacitor reference, clocked by the injected LO, makes the stage current follow the LO frequency, and its tracking loop compares the injected stage's delay with the opposite free stage's through four XOR gates and a charge pump, and trims the stage current until they are equal. The band pins scale the reference by a table of LO frequency alone. The phase corrector is drawn (below), and every bench that holds it simulates its extracted netlist. The datasheet is doc/datasheet.md.

![corrector layout](doc/corrector_layout.png)

## Results

The table is the `signoff run` of a clean-clone run of .ci/run at commit 3c739a9, on an 8-core machine of this project (every figure of the locked corners equals that of the clean-clone runs at 4055b7b and fdf894a, with the same circuits), which ended with SIGNOFF PASS for the drawn corrector and SIGNOFF OPEN for the whole circuit, with every miss listed in signoff/pending. Every bench that holds the phase corrector simulated its extracted layout (Magic, capacitance only), and every other block its schematic. The corrector alone is judged in signoff/corrector.toml on its extracted layout.

| Row and limit | tt | ss_cold | ff_hot |
|---|---|---|---|
| HRR3 and HRR5 at 600 MHz, at least 30 dB (the lower at tt is hrr_typical) | 55.66 and 49.04 dB | no figure: the hrr tone runs fail their lock test (lo1's period 105 ppm off) | 47.57 and 45.01 dB |
| model's HRR3 against the transistors', at most 2 dB (model) | 0.08 dB (55.58 against 55.66) | no figure, as HRR | 0.07 dB (47.49 against 47.57) |
| phase error at 470 MHz, at most 1.0 (tt) and 2.0 degrees | 0.34 | 1.11 | 1.46 |
| phase error at 862 MHz | 0.75 | 10.75 | 0.47 |
| duty cycle at 470 and 862 MHz, 48.5 to 51.5% | 50.23 to 50.75 | 50.16 to 51.15 | 50.08 to 50.41 |
| settling at 470 and 862 MHz, at most 60 cycles | 28 and 26 | 30 and 33 | 19 and 27 |
| power at 862 MHz, at most 10 mW at tt | 6.28 mW | | |
| readout at 862 MHz, at most 0.5 degree | 2.06 | 4.64 | 0.97 |
| input buffer phase margin, at least 60 degrees | 85.5 | 90.9 | 84.0 |
| start-up, bands 0 and 3, starts 0 and 1, at most 100 ns | 5.74 to 13.47 ns | 27.19 to 27.82 ns | 2.97 to 8.00 ns |
| tracking loop step, overshoot at most 20% and recovery at most 40 cycles | 5.83%, 21 | 1.83%, 51 | 2.66%, 22 |
| phase error under mismatch, ss_cold and 862 MHz, mean plus 3 sigma at most 3.0 degrees | | no figure: 24 of 30 samples gave 8.94 to 14.30 degrees (mean 12.23, sigma 1.12), and 6 failed the lock test | |
| phase error at 862 MHz with tt transistors at 1.08 V, 85 and -40 C, at most 2.0 degrees (phase_error_low_supply) | no figure: both lo runs fail their lock test (lo0 drifts 0.424 and 0.186 degree) | | |
| HRR3 and HRR5 at 862 MHz with ss transistors and wcs passives at 1.08 V and 85 C, at least 30 dB (hrr3_low_supply, hrr5_low_supply) | | 25.22 and 27.03 dB, with the model's HRR3 at 25.24 dB | |
| corrector alone, extracted, at most 1.0 degree (signoff/corrector.toml) | 0.023 | 0.035 | 0.018 |
| sequencer bench, reset test and flow | 0 failures in 3805 checks, 0 unknown bits after reset, 0 route violations, 7.02 ns setup and 0.151 ns hold slack at 100 MHz with a 5% derate | | |

The stretch row (phase error at most 1.0 degree at every corner) is printed and missed at ss_cold (10.75 degrees at 862 MHz, 1.11 at 470 MHz) and at ff_hot and 470 MHz (1.46). The planted faults are caught: a driver pMOS drawn 13 um long in the input buffer (input_buffer_stability), cell B of the mixer drawn with five units (hrr_typical, and the model moves with the transistors), the sequence ending one step early (sequencer_bench), and set C's input via drawn at the first slice's centre in every slice of the corrector (LVS).

The corrector's extracted layout moved the figures against its schematic (signoff sim runs of the same benches in this change, schematic corrector). At tt and 862 MHz the phase error fell from 0.93 to 0.75 degree, at ss_cold and 862 MHz from 14.74 to 10.75 degrees, and the duty cycle there from 51.55% to 51.15%, inside its limit. HRR3 at tt fell from 65.5 to 55.7 dB. The track_step deck's ring at ss_cold now sits inside its trim range, where the loop is slow, and its recovery rose from 35 cycles (the last landing's CI run) to 51.

The ring's bands and the loop's ctrl_v at every corner, the noise estimate, the area and the tester procedure are in doc/datasheet.md. The LO core record, the crossed-corner record and the block mismatch record are in doc/design_review.rst.

## Open items

Each row that misses is listed in signoff/pending with its reason, and doc/failures.md holds the attempts. What is open:

- At 1.08 V the ring's fully-on stage is too slow for the top of band 3, so the tracking loop's trim runs out at its fast end and the ring keeps a large phase pattern. At tt and ff_hot the loop trims what the band leaves across each band. At ss_cold the trim reaches its fast end in band 3 below 862 MHz, and the phase error there is over 2.0 degrees (10.75 degrees at 862 MHz, 3.39 at 780 MHz in a 160-cycle scratch run, and mismatch samples of 8.9 to 14.3 degrees, six of which do not pass the lock test). With typical transistors at 1.08 V and 862 MHz the lo bench's records fail their lock test at 85 and -40 C (4.12 and 2.55 degrees in 120-cycle scratch runs, the second with ctrl in range but the loop's null off), and with ss transistors at 1.08 V and 85 C HRR3 and HRR5 at 862 MHz are 25.22 and 27.03 dB (the CI run at 3c739a9). These are the rows phase_error_low_supply, hrr3_low_supply and hrr5_low_supply. The same shortfall leaves 14.20 degrees at 862 MHz at ss, 1.08 V and 85 C, and stops the ring from locking there at ss_cold with bcs passives (doc/runs/crossed_corners.txt). Ten changes to the ring's heads and feet, the trim and the pump each missed these points or cost a met row (doc/failures.md).
- At ss_cold and 600 MHz the loop settles too slowly for the hrr tone runs' lock test, so HRR3, HRR5 and the model's agreement have no figure at ss_cold. The same slow loop recovers from the track_step current step in 51 cycles at ss_cold against 40.
- The readout misses at every corner, because the first stage that each lo edge drives in the monitor responds later to the loaded lo3's slower edge. A linear RC in each mux path, the plan's fix, still reads the loaded phase late, because it responds to each edge's centroid (Design failures).
- The LO buffers switch on the rising edges of the corrector's outputs, so the LO spacings carry the ring's rise and fall imbalance, which neither the corrector nor the loop sees. This adds to the phase error and has no row of its own.
- A second version of the LO chain was built and simulated: tap inverters on the ring's nodes, which bring the ring into its trim range at ss_cold and 862 MHz, a corrector whose sets pull up as hard as they pull down (drawn, and signed off on its own), and LO buffers that follow both edges. With the present tracking loop it regressed met rows (duty cycle at ff_hot and 470 MHz, and the lock test at ss_cold and at ff_hot and 862 MHz), because the loop is too slow at ss_cold and 862 MHz and rings at ss_cold and 470 MHz, so it is not landed. The loop's offset and gain rules (review F15 and F18) are open with it. Held-ctrl step runs put the loop gain per cycle at 0.14 to 0.66 over corners and bands, against the lag of 2.5 to 3 cycles with which the ring settles into lock, so no single pump strength is both fast enough at ss_cold and 862 MHz and damped at tt (doc/failures.md, doc/design_review.rst).
- The whole signoff run takes more than the 180 CPU-minutes of the budget (below).

## CPU time

The architecture's budget for the whole signoff run is 180 CPU-minutes. The clean-clone run of .ci/run at 3c739a9 (the results above) took 231.6 CPU-minutes by time (13,853.7 s user and 42.3 s system) and 33.7 minutes of wall time on 8 cores, so the budget is not met, and a 2-core machine of the same speed would need about 116 minutes of CI's 120. The same benches, less the three runs of the 1.08 V rows, took 357.6 CPU-minutes in the clean-clone run at 6fc5cc5 on another 8-core machine. One lo run at tt and 862 MHz took 119 CPU-seconds in the run at 3c739a9 against 148 to 228 in the scratch runs of doc/runs/cpu_cuts.txt on the earlier machine, so most of that difference is the machine's speed. The decks print their own CPU seconds as cpu_s (benches/cpu_seconds.py), command benches print their children's, and `python3 benches/cpu_report.py build/signoff/gasket_octet/spec` sums them for each bench.

| Bench | Runs | CPU-minutes at 3c739a9 | CPU-minutes at 6fc5cc5 | Plan, CPU-minutes |
|---|---|---|---|---|
| lo | 8, and 30 mismatch samples | 79.6 | 123.3 (6 runs and the samples) | 14, and 50 |
| readout | 24 pair runs of 70 cycles | 50.2 | 81.6 | 40 |
| hrr | 12 tone runs and 4 mixer-block runs for the model | 43.8 for tt, ff_hot and ss at 1.08 V, 85 C and 862 MHz; ss_cold ran its three tone runs and stopped at its lock test before logging | 54.2 for tt and ff_hot | 35 |
| startup | 12 runs of 60 ns | 12.2 | 19.9 | 15 |
| track_step | 3 | 9.0 | 13.7 | 8, with inbuf_loop |
| inbuf_loop | 3 | under 0.1 | under 0.1 | |
| sequencer and flow | 1 each | 0.1 and 1.2 | 0.2 and 2.1 | 5 |
| corrector, drawn | DRC, LVS, extraction and 6 drive runs | not logged | not logged | 3 |
| faults | input buffer (3 runs), mixer cell weights (3 tone runs at tt), sequencer, corrector layout (LVS) | not logged; 267 s of wall time | not logged; 550 s of wall time | 10 |

One lo run at tt and 862 MHz (97 ns, 516 MOS, extracted corrector) spends 92% of its CPU time evaluating devices, at 9695 time points that all sit at the 10 ps maxstep, so the solver and the saved vectors make no difference and only the time points, the device count and the record length do (doc/runs/cpu_cuts.txt, scratch runs on a shared machine). A 20 ps maxstep saves about a third but moves the phase error at tt by 0.033 degree, more than a tenth of its margin, and replacing the mixer and the pair mux by their measured gate load took 144 CPU-seconds against 148 to 228 for the unchanged deck but breaks the rule that the lo bench drives its real loads, so neither is taken. The start-up record was cut from 120 to 60 ns with the same start-up figures at every corner and half the bench's CPU time at ss_cold (537 against 264 CPU-seconds for four runs, doc/runs/cpu_cuts.txt). The lo and readout records stay at 80 and 70 cycles, and the track_step lead-in at 100 cycles, until the tracking loop settles within 40 cycles (doc/failures.md). The plan's rate of 1.2 CPU-seconds a simulated nanosecond is below the 1.5 to 2.35 measured, and the circuit is larger than planned: ringbias has 145 MOS against the 50 of the plan and the corrector 96 against 64.

## Tools

The project needs the sign-off command `signoff`, which judges every row of the specification over the corners, and the drawn corrector's DRC, LVS and extraction. Only its last line SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, each with its reason. The project also needs ngspice 45 with the IHP SG13G2 PDK under $PDK_ROOT, KLayout with the kit's PCells, Magic and Netgen (through signoff), Verilator, Icarus Verilog, Yosys and OpenROAD-flow-scripts under $FLOW_HOME, and Python 3 with numpy, scipy, pytest and matplotlib.

## Use

| Command | What it does |
|---|---|
| `make` | draws the corrector, runs the whole circuit at the typical corner at 600 MHz and prints its HRR, the model's HRR and the phase error, whatever rows are still open |
| `make test` | runs the pytest cases of the measurement code and the model, draws the corrector, then `signoff run` on every configuration in signoff/ |
| `make layout` | draws the corrector into build/layout/corrector.gds (layout/corrector.py, under `klayout -zz -r`) |
| `make sequencer`, `make flow` | the sequencer's self-checking bench and reset test, and its OpenROAD flow with slack and violations |

Records too long for CI are make targets whose output is committed in doc/runs/, failures included.

| Target | What it records |
|---|---|
| `make lo-core-record` | the corrector alone on an exact and on a patterned drive, and the LO core with the loop held and closed from each end of ctrl, at three corners and 470, 600 and 862 MHz (table in doc/design_review.rst) |
| `make model-sweep` | the mixer model over the LO band, phase, duty, cell weight, C_b and gate edge time on idealised gates (doc/model_sweep.png) |
| `make mixer-noise` | the mixer's output noise frozen in each LO slot, an estimate (datasheet, Noise) |
| `make hrr-quarter-cb` | HRR at tt with a quarter of the baseband capacitance, with the model beside it |
| `make hrr-wide-switch` | HRR at ss_cold with four times the switch unit |
| `make halving-record` | the lo bench at tt and 600 MHz with reltol, step and maxstep halved |
| `make halving-startup` | the start-up bench at ss_cold with its 20 ps step and at 10 ps |
| `make crossed-corners` | each block's shortest bench at six crossed corners (records/crossed.toml) |
| `make block-mismatch` | each phase's spacing sigma of the corrector alone and of the LO buffers alone, 30 samples at ss_cold and 862 MHz |

The monitor's block deck runs by hand with `signoff sim records/monitor_block.toml monitor_block --corner tt`, and the datasheet's plots are made by `python3 doc/plot_curves.py --lo-core doc/runs/lo_core_closed.txt --spec build/signoff/gasket_octet/spec` after a signoff run.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, and the top level gasket_octet.spice with the LO chain and its estimated wire loads |
| benches/ | ngspice decks and command benches |
| measure/ | the measurement package that takes the figures from saved waveforms |
| model/ | the mixer's harmonic-balance model and the monitor sequence |
| layout/ | the corrector's layout script and its PNG renderer |
| rtl/, tb/, flow/ | the sequencer, its benches and its OpenROAD flow |
| signoff/ | the configurations, the copies of the locked limits, and the pending list |
| records/ | configurations of the records that run outside CI |
| doc/ | datasheet, design review, design failures, records and plots |
| tests/ | pytest cases, with inputs written here in tests/cases/, and the planted faults in tests/faults/ |
