# gasket-octet

gasket-octet is hard IP on IHP SG13G2 for the UHF broadcast-TV tuner of a radio chip: an eight-phase LO generator with an I-path harmonic-rejection mixer and a phase monitor for production testers. The master LO runs at the RF frequency (470 to 862 MHz) and directly injection-locks a four-stage differential ring, so no divide-by-8 chain is needed. A phase corrector cleans the ring's eight phases, LO buffers square them, and a passive mixer of three switching cells weighted 1:√2:1 (widths 5:7:5) rejects the third and fifth LO harmonics. The circuit is hand-written SPICE on sg13_lv MOS at 1.2 V with rsil and cap_cmim passives, and it has no trim.

```
 lo_p ─┤inbuf├─ inj_p ─┬────────────┐                   ┌─ lo0..lo7 ─┤mixer├─ bb_p, bb_n
                       │  ┌─┤ring├─ r0..r7 ─┤corrector├─ c0..c7 ─┤lobuf├─┤         ▲
 lo_n ─┤inbuf├─ inj_n ─┴──┤     ▲ pbias, nbias                │ (I side)    rf ─┘
                          └─┤ringbias├ ◄── r0..r7             ├─ q0..q7 ─ dummy loads (Q side)
                             band0, band1                     └─ lo0..lo7 ─┤monitor├─ mon_out
                                                                 sel0..sel7 ──┘
```

Phase k is k·45°. The ring's stages are current-starved from ringbias. Its switched-capacitor reference, clocked by the injected LO, makes the stage current follow the LO frequency, and its tracking loop compares the injected stage's delay with the opposite free stage's through four XOR gates and a charge pump, and trims the stage current until they are equal. The band pins scale the reference by a table of LO frequency alone (doc/datasheet.md).

## Results

All figures come from the schematic (no block is drawn yet). The table is the `signoff run` of a clean-clone run of .ci/run at commit a3efb5d (37 minutes on 8 cores, with no other simulation running), which ended SIGNOFF OPEN with every miss listed in signoff/pending. The netlists of the LO chain are those of commit 41968e4, and its figures are unchanged.

| Row and limit | tt | ss_cold | ff_hot |
|---|---|---|---|
| HRR3 and HRR5 at 600 MHz, at least 30 dB | 65.54 and 51.91 dB | no figure: the loop has not settled by the lock test (0.272 degree of drift) | 49.12 and 46.27 dB |
| phase error at 470 MHz, at most 1.0 (tt) and 2.0 degrees | 0.38 | 1.08 | 1.45 |
| phase error at 862 MHz | 0.92 | 14.74 | 0.45 |
| duty cycle at 470 and 862 MHz, 48.5 to 51.5% | 50.32 to 50.91 | 50.36 to 51.55 | 50.13 to 50.49 |
| settling at 470 and 862 MHz, at most 60 cycles | 27 and 27 | 31 and 21 | 19 and 27 |
| power at 862 MHz, at most 10 mW at tt | 6.05 mW | | |
| readout at 862 MHz, at most 0.5 degree | 2.08 | 4.63 | 0.95 |
| input buffer phase margin, at least 60 degrees (the planted fault gives 54.3 at ff_hot) | 85.5 | 90.9 | 84.0 |
| start-up, bands 0 and 3, starts 0 and 1, at most 100 ns | 5.87 to 12.50 ns | 24.78 to 31.25 ns | 3.00 to 5.71 ns |
| tracking loop step (own rows), overshoot at most 20%, recovery at most 40 cycles | 4.87%, 21 | 0.08%, 35 | 3.01%, 21 |
| phase error under mismatch, ss_cold and 862 MHz, mean plus 3 sigma at most 3.0 degrees | | no figure: 29 of 30 samples gave 12.96 to 19.32 degrees (mean 16.21, sigma 1.23), and sample 12 failed the lock test | |

The ring's bands and the loop's ctrl_v at every corner are in doc/datasheet.md, and the LO core record (the corrector's transfer and the ring's pattern with the loop open and closed), the crossed-corner record and the block mismatch record in doc/design_review.rst. The rows held at the typical corner alone (HRR, phase error and power) are met, and the input-buffer fault (a driver pMOS drawn 13 um long) is caught by input_buffer_stability. What is open:

- At ss_cold and 862 MHz the loop's trim runs out at its fast end, because the ring's fully-on stage is too slow there with the corrector as its load. That point misses phase error (14.74 degrees), duty cycle (51.55%) and the mismatch row. The same shortfall stops the ring from locking at 862 MHz at two crossed corners (ss at 1.08 V and 85 C, and ss_cold with bcs passives). doc/failures.md records five attempts.
- At ss_cold and 600 MHz the loop has a slow mode and settles near cycle 110, so the hrr tone runs fail their lock test there and HRR3 and HRR5 have no figure at ss_cold.
- The LO buffers switch on the rising edges of the corrector's outputs, which follow the ring's rising edges, so the LO spacings carry the ring's rise and fall imbalance that the corrector and the loop do not see (doc/design_review.rst, LO core record).
- At ss_cold and 862 MHz the corrector alone has 0.29 degree of spacing sigma a phase against its 0.15 degree budget, and the LO buffers alone 0.86 against 0.2.
- The readout misses at every corner, because the first stage that each lo edge drives in the monitor responds later to the loaded lo3's slower edge.
- The whole signoff run takes more than the 180 CPU-minutes of the budget (table below).
- The Python model of the mixer, the sequencer and its flow, the drawn corrector and their three faults are not built yet.

The lo bench's phase error at tt and 600 MHz moved by 0.020 degree with reltol, step and maxstep halved (make halving-record, last run on the LO chain before the tracking loop), and the start-up bench's figure by 0.024 ns between its 20 ps step and 10 ps at ss_cold (make halving-startup). The halving comparison of the lo bench at ss_cold and 862 MHz waits for the ring to reach that point.

### CPU time

The architecture's budget for the whole signoff run is 180 CPU-minutes. The clean-clone run above took 275 CPU-minutes as measured by time, 37 minutes of wall time on 8 cores, so the budget is not met. Decks log ngspice's transient analysis time, which is elapsed time and grows with the load, and command benches print their children's CPU seconds; `python3 benches/cpu_report.py build/signoff/gasket_octet/spec` sums both for each bench.

| Bench | Runs | Minutes in that run | Kind of time | Plan, CPU-minutes |
|---|---|---|---|---|
| lo | 6, and 30 mismatch samples | 43.8 and 109.4 | elapsed analysis time | 16, and 55 |
| readout | 24 pair runs of 70 cycles | 59.3 | CPU | 38 |
| hrr | 9 tone runs | 43.9 for tt and ff_hot (ss_cold stopped at its lock test) | CPU | 32 |
| startup | 12 | 44.6 | elapsed analysis time | 20 |
| track_step | 3 | 10.4 | elapsed analysis time | 8, with inbuf_loop |
| inbuf_loop | 3, and 3 for the fault | under 0.1 | CPU | |

The readout runs were cut from 85 to 70 LO cycles, where the last two 10-cycle windows of mon_out still agree within 0.2% with margin: 0.027% at tt on the whole circuit, and 0.042% at ss_cold and 0.009% at ff_hot on the monitor's block deck. The whole circuit has 570 MOS devices, against about 390 in the plan's budget, and the 30 mismatch samples are the largest item. On the lo bench at tt and 862 MHz, a 20 ps maxstep took 0.55 of the CPU time of 10 ps and moved the phase error by 0.0002 degree, but the duty cycle by 0.075 point and the settling by 4 cycles, more than a tenth of their margins, so the bench keeps 10 ps (scratch runs, not recorded).

## Tools

The project needs the sign-off command `signoff`, which judges every row of the specification over the corners. Only its last line SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, each with its reason. The project also needs ngspice 45 with the IHP SG13G2 PDK under $PDK_ROOT, and Python 3 with numpy, scipy, pytest and matplotlib.

## Use

| Command | What it does |
|---|---|
| `make` | runs the whole circuit at the typical corner at 600 MHz, and prints its HRR and its phase error |
| `make test` | runs the pytest cases of the measurement code, then `signoff run` on every configuration in signoff/ |

Records too long for CI are make targets whose output is committed in doc/runs/, failures included.

| Target | What it records |
|---|---|
| `make lo-core-record` | the corrector alone on an exact and on a patterned drive, and the LO core with the loop held and closed from each end of ctrl, at three corners and 470, 600 and 862 MHz (table in doc/design_review.rst) |
| `make halving-record` | the lo bench at tt and 600 MHz with reltol, step and maxstep halved |
| `make halving-startup` | the start-up bench at ss_cold with its 20 ps step and at 10 ps |
| `make hrr-quarter-cb` | HRR at tt with a quarter of the baseband capacitance |
| `make hrr-wide-switch` | HRR at ss_cold with four times the switch unit |
| `make crossed-corners` | each block's shortest bench at six crossed corners (records/crossed.toml) |
| `make block-mismatch` | each phase's spacing sigma of the corrector alone and of the LO buffers alone, 30 samples at ss_cold and 862 MHz |

The monitor's block deck runs by hand with `signoff sim records/monitor_block.toml monitor_block --corner tt`.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, and the top level gasket_octet.spice with estimated wire loads |
| benches/ | ngspice decks and command benches |
| measure/ | the measurement package that takes the figures from saved waveforms |
| signoff/ | the configuration, the copy of the locked limits, and the pending list |
| records/ | configurations of the records that run outside CI |
| doc/ | datasheet, design review, design failures |
| tests/ | pytest cases, with inputs written here in tests/cases/, and the planted faults in tests/faults/ |
