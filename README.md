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

### CPU time

The architecture's budget for the whole signoff run is 180 CPU-minutes, so that CI finishes on a 2-core machine. Decks log ngspice's transient analysis time and command benches print their CPU seconds, and `python3 benches/cpu_report.py build/signoff/gasket_octet/spec` sums them for each bench after a run.

| Bench | Runs | CPU, minutes | Plan | Source |
|---|---|---|---|---|
| lo | 6, and 30 mismatch samples | 2.8 for a 600 MHz run at tt (4.8 with reltol, step and maxstep halved) | 16, and 55 | make halving-record |
| hrr | 9 tone runs | 8.1 for the three tone runs at tt | 32 | hrr run at tt |
| readout | 24 pair runs | about 2.3 for a pair run at 600 MHz | 38 | readout run at 600 MHz |
| inbuf_loop | 3 | under 0.1 | | inbuf_loop run at tt |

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
