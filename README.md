# gasket-octet

gasket-octet is hard IP on IHP SG13G2 for the UHF broadcast-TV tuner of a radio chip: an eight-phase LO generator with an I-path harmonic-rejection mixer and a phase monitor for production testers. The master LO runs at the RF frequency (470 to 862 MHz) and directly injection-locks a four-stage differential ring, so no divide-by-8 chain is needed. A phase corrector cleans the ring's eight phases, LO buffers square them, and a passive mixer of three switching cells weighted 1:√2:1 (widths 5:7:5) rejects the third and fifth LO harmonics. The circuit is hand-written SPICE on sg13_lv MOS at 1.2 V with rsil and cap_cmim passives, and it has no trim.

```
 lo_p ─┤inbuf├─ inj_p ─┐                           ┌─ lo0..lo7 ─┤mixer├─ bb_p, bb_n
                       ├─┤ring├─ r0..r7 ─┤corrector├─ c0..c7 ─┤lobuf├─┤         ▲
 lo_n ─┤inbuf├─ inj_n ─┘   ▲  (LO-tracking bias)              │ (I side)    rf ─┘
                  band0, band1                                ├─ q0..q7 ─ dummy loads (Q side)
                                                              └─ lo0..lo7 ─┤monitor├─ mon_out
                                                                 sel0..sel7 ──┘
```

Phase k is k·45°. The ring's stages are current-starved from a switched-capacitor bias clocked by the injected LO, so its free-running frequency follows the LO. The band pins trim that bias by a table of LO frequency alone (doc/datasheet.md).

## Results

The figures below come from `signoff sim` runs of the benches on the schematic, with the netlists committed here, at the typical corner (tt, 1.2 V, 27 C) and no mismatch, with gear at reltol 1e-3, a 10 ps maxstep and every run started from a supply ramp. The full `signoff run` in CI judges every row at tt, ss_cold and ff_hot, and prints its own table. Rows that are not met are listed in signoff/pending.

The step settings follow the architecture's halving rule. Halving reltol, step and maxstep moved the lo bench's phase error at tt and 600 MHz by 0.020 degree, its duty by 0.02 points and its power by under 0.01% (make halving-record, doc/runs/halving.txt). The rule's own comparison at ss_cold and 862 MHz waits for the LO chain to run there.

| Row | Limit | Figure (schematic, tt) | Run |
|---|---|---|---|
| hrr_typical, HRR3 and HRR5 at 600 MHz | at least 30 dB | 38.3 dB (HRR3 38.3, HRR5 39.3), band 2 | `signoff sim signoff/gasket_octet.toml hrr --corner tt` |
| phase error, 600 MHz | no row | 2.27 degrees, band 2 | `signoff sim signoff/gasket_octet.toml lo --corner tt --at flo=600e6` |
| phase error, 470 and 862 MHz | at most 1.0 degree | 1.53 degrees at 470 MHz with the earlier reltol 1e-4 and 5 ps; no lock at 862 MHz | lo at 470 MHz from the previous landing; `signoff sim signoff/gasket_octet.toml lo --corner tt` |
| duty cycle, 600 MHz | 48.5 to 51.5% | 49.40 to 50.00% | lo run at 600 MHz |
| settling, 600 MHz | at most 60 cycles | 15 cycles | lo run at 600 MHz |
| power | at most 10 mW at 862 MHz | no figure at 862 MHz; 6.49 mW at 600 MHz | lo run at 600 MHz |
| input buffer phase margin | at least 60 degrees | 85.5 degrees (90.9 at ss_cold, 84.0 at ff_hot) | `signoff sim signoff/gasket_octet.toml inbuf_loop` at each corner |
| start-up, bands 0 and 3 | at most 100 ns | 41.3 ns from the supply ramp, 6.0 ns from the latched state, with the earlier reltol 1e-4 and 5 ps | startup from the previous landing |
| readout at 862 MHz | at most 0.5 degree | no lock at 862 MHz; 1.48 degrees on the whole circuit at 600 MHz | readout with flo set to 600 MHz through a design configuration |
| model_hrr3 | at most 2 dB | no model yet | |

The LO chain is not yet designed for the corners or for 862 MHz. doc/failures.md keeps the failures met so far, and doc/design_review.rst the review findings and the band-coverage record.

### Every corner

A clean-clone run of .ci/run at commit 25f2170 (8 cores shared with other simulations, 38 minutes, 170 CPU-minutes in all) ended SIGNOFF OPEN, with every miss listed in signoff/pending. Its figures, all from the schematic:

| Row | tt | ss_cold | ff_hot |
|---|---|---|---|
| HRR3 and HRR5 at 600 MHz, at least 30 dB | 38.26 and 39.28 dB | no lock, no figure | 28.62 and 30.32 dB |
| phase error at 470 MHz, at most 1.0 (tt) and 2.0 degrees | 1.53 | no lock | 19.44 |
| phase error at 862 MHz | locked at a third of flo, no figure | no lock | 2.14 |
| duty at 470 and 862 MHz, 48.5 to 51.5% | 48.93 to 49.30 (470 MHz) | no figure | 49.58 to 50.62 |
| settling, at most 60 cycles | 14 (470 MHz) | no figure | 17 and 15 |
| power at 862 MHz, at most 10 mW at tt | no figure (5.54 mW at 470 MHz) | no figure | 10.73 mW |
| readout at 862 MHz, at most 0.5 degree | no lock | no lock | 1.00 degree |
| input buffer phase margin, at least 60 degrees | 85.5 | 90.9 | 84.0 |
| start-up, at most 100 ns | 5.97 ns (band 3, start 1); three runs passed the 8-minute limit | the corrector never swings | 29.3 to 29.5 ns from the ramp, 3.15 ns from the latched state |
| phase error under mismatch, ss_cold, 862 MHz | | no sample locks | |

The start-up runs at tt ran past their 8-minute limit because the readout's 24 processes and other simulations shared the cores with them, so they gave no figure. That limit is too tight for a loaded machine.

### CPU time

The architecture's budget for the whole signoff run is 180 CPU-minutes, so that CI finishes on a 2-core machine. Decks log ngspice's transient analysis time, which is elapsed time, and command benches print their CPU seconds. `python3 benches/cpu_report.py build/signoff/gasket_octet/spec` sums both for each bench after a run.

| Bench | Runs | Minutes | Plan, CPU-minutes | Source |
|---|---|---|---|---|
| lo | 6, and 30 mismatch samples | 2.8 of analysis time for a 600 MHz run at tt (4.8 with reltol, step and maxstep halved) | 16, and 55 | make halving-record |
| hrr | 9 tone runs | 8.1 of CPU for the three tone runs at tt | 32 | hrr run at tt |
| readout | 24 pair runs | about 2.3 of CPU for a pair run at 600 MHz | 38 | readout run at 600 MHz |
| inbuf_loop | 3 | under 0.1 | | inbuf_loop run at tt |

In the clean-clone run above the whole run took 170 CPU-minutes as measured by time, within the 180 of the budget, on 8 cores shared with other simulations. Per bench, the run logs give 22.9 CPU-minutes for hrr (two corners, ss_cold stopped at its measurement) and 18.7 for readout (one corner, the other two stopped at the lock test), from the commands' own CPU counts. For the decks they give ngspice's transient analysis time, which is elapsed time and grows with the machine's load: 161.7 minutes for lo (36 runs, 131 to 650 s a run) and 33.1 for startup (9 of 12 runs). Runs that failed before printing a time are not in those sums.

## Tools

The project needs the sign-off command `signoff`, which judges every row of the specification over the corners. Only its last line SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, each with its reason. The project also needs ngspice 45 with the IHP SG13G2 PDK under $PDK_ROOT, and Python 3 with numpy, scipy, pytest and matplotlib.

## Use

| Command | What it does |
|---|---|
| `make` | runs the whole circuit at the typical corner at 600 MHz, and prints its HRR and its phase error |
| `make test` | runs the pytest cases of the measurement code, then `signoff run` on every configuration in signoff/ |

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, and the top level gasket_octet.spice with estimated wire loads |
| benches/ | ngspice decks and command benches |
| measure/ | the measurement package that takes the figures from saved waveforms |
| signoff/ | the configuration, the copy of the locked limits, and the pending list |
| doc/ | datasheet, design review, design failures |
| tests/ | pytest cases, with inputs written here in tests/cases/ |
