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

The figures below come from `signoff sim` runs of the benches on the schematic, with the netlists committed here, at the typical corner (tt, 1.2 V, 27 C) and no mismatch. The full `signoff run` in CI judges every row at tt, ss_cold and ff_hot, and prints its own table. Rows that are not met are listed in signoff/pending.

| Row | Limit | Figure (schematic, tt) | Run |
|---|---|---|---|
| hrr_typical, HRR3 and HRR5 at 600 MHz | at least 30 dB | 38.3 dB (HRR3 38.3, HRR5 39.2), band 2 | `signoff sim signoff/gasket_octet.toml hrr --corner tt` |
| phase error, 470 MHz | at most 1.0 degree | 1.53 degrees, band 0 | `signoff sim signoff/gasket_octet.toml lo --corner tt --at flo=470e6,600e6` |
| phase error, 600 MHz | no row | 2.25 degrees, band 2 | same run |
| phase error, 862 MHz | at most 1.0 degree | no lock, no figure | `signoff sim signoff/gasket_octet.toml lo --corner tt` |
| duty cycle, 470 and 600 MHz | 48.5 to 51.5% | 48.92 to 50.01% | lo run at 470 and 600 MHz |
| settling, 470 and 600 MHz | at most 60 cycles | 6 and 7 cycles | lo run at 470 and 600 MHz |
| power | at most 10 mW at 862 MHz | no figure at 862 MHz; 5.51 mW at 470 and 6.44 mW at 600 MHz | lo run at 470 and 600 MHz |
| input buffer phase margin | at least 60 degrees | 85.5 degrees (90.9 at ss_cold, 84.0 at ff_hot) | `signoff sim signoff/gasket_octet.toml inbuf_loop` at each corner |
| start-up, bands 0 and 3 | at most 100 ns | 41.3 ns from the supply ramp, 6.0 ns from the latched state | `signoff sim signoff/gasket_octet.toml startup --corner tt` |
| readout | at most 0.5 degree | no bench yet | |
| model_hrr3 | at most 2 dB | no model yet | |

The LO chain is not yet designed for the corners or for 862 MHz. doc/failures.md keeps the failures met so far, and doc/design_review.rst the review findings and the band-coverage record.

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
