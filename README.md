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

RESULTS_TABLE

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
