# gasket-octet datasheet

gasket-octet generates eight LO phases, 45 degrees apart, directly from a master LO at the RF frequency (470 to 862 MHz), and drives an I-path harmonic-rejection mixer with them. It is hard IP on IHP SG13G2 for the UHF broadcast-TV tuner of a radio chip, built from sg13_lv MOS with rsil and cap_cmim passives, and it has no trim.

Two self-biased input buffers square the master LO and inject it into stage 0 of a four-stage differential ring. The ring's stages are current-starved from a switched-capacitor reference clocked by the LO itself, so its free-running frequency follows the LO, and a tracking loop trims the stage current until the injected stage and the opposite free stage have equal delay. A 32-inverter phase corrector cleans the ring's eight phases, LO buffers with cross latches square them, and a passive mixer of three nMOS switch cells weighted 5:7:5 (1:√2:1) rejects the third and fifth LO harmonics. A test monitor lets a production tester read the eight phase spacings from one analog pin, stepped by a small sequencer.

```
 lo_p ─┤inbuf├─ inj_p ─┬────────────┐                   ┌─ lo0..lo7 ─┤mixer├─ bb_p, bb_n
                       │  ┌─┤ring├─ r0..r7 ─┤corrector├─ c0..c7 ─┤lobuf├─┤         ▲
 lo_n ─┤inbuf├─ inj_n ─┴──┤     ▲ pbias, nbias                │ (I side)    rf ─┘
                          └─┤ringbias├ ◄── r0..r7             ├─ q0..q7 ─ dummy loads (Q side)
                             band0, band1                     └─ lo0..lo7 ─┤monitor├─ mon_out
                                                                 sel0..sel7 ──┘
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| lo_p, lo_n | input | master LO, 470 to 862 MHz, 0 dBm differential sine from 50 ohm, AC-coupled on chip |
| band0, band1 | input | static band pins, CMOS levels, set from the band table |
| rf | input | RF from 50 ohm, AC-coupled on chip |
| bb_p, bb_n | output | I baseband across the on-chip RC load (2 kOhm and 14 pF on each side) |
| sel0 to sel7 | input | monitor pair select, one-hot, all low is idle |
| mon_out | output | analog test pin, mean XOR voltage of the selected pair |

The sequencer is a separate logic block that drives sel0 to sel7 from a tester clock.

| Sequencer pin | Direction | Function |
|---|---|---|
| clk | input | tester clock, 100 MHz at most |
| rst_n | input | asynchronous reset, active low |
| start | input | starts one sequence of 16 steps, ignored while busy |
| sel[7:0] | output | one-hot pair select, all low when idle |
| pair[2:0] | output | index of the selected pair |
| descending | output | high during the second half of the sequence |
| busy | output | high while a sequence runs |

## Operating conditions

| Parameter | Range |
|---|---|
| supply | 1.08 to 1.32 V |
| temperature | -40 to 85 C |
| LO frequency | 470 to 862 MHz |
| LO drive | 0 dBm available from 50 ohm, differential |
| baseband load | 1 pF and 10 kOhm on each of bb_p and bb_n |
| mon_out load | a tester's meter of 1 MOhm or more, 2 pF of pad |

The corners held by the sign-off are tt (1.2 V, 27 C), ss_cold (slow MOS, 1.08 V, -40 C, passives at their worst case) and ff_hot (fast MOS, 1.32 V, 85 C, passives at their best case).

## Results

The figures come from the clean-clone run of .ci/run at commit 3c739a9 (the README's results), whose figures at the three corners equal those of the runs at fdf894a and 4055b7b, in which every bench that holds the phase corrector simulated its extracted layout and every other block its schematic. The model's figures are marked (model). Rows that miss are listed in the README with their reasons.

| Parameter | Condition | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|---|
| HRR3 | LO 600 MHz, tone at 3 LO + 10 MHz | 55.66 dB | no figure (lock test) | 47.57 dB | at least 30 dB |
| HRR5 | LO 600 MHz, tone at 5 LO + 10 MHz | 49.04 dB | no figure (lock test) | 45.01 dB | at least 30 dB |
| HRR3 (model) | same runs' gate waveforms | 55.58 dB | no figure | 47.49 dB | within 2 dB of the transistors |
| conversion gain | source EMF to differential baseband, 10 MHz | 0.709 (a1 14.19 mV for 20 mV) | | 0.703 | |
| worst adjacent-phase error | 470 MHz, pulse-centre spacings (mean of the rising-crossing and falling-crossing spacings) of lo0..lo7 and q0..q7, lo bench | 0.34° | 1.11° | 1.46° | 1.0° at tt, 2.0° |
| worst adjacent-phase error | 862 MHz, defined as at 470 MHz | 0.75° | 10.75° | 0.47° | 1.0° at tt, 2.0° |
| duty cycle of lo0..lo7 and q0..q7 | 470 and 862 MHz | 50.23 to 50.75% | 50.16 to 51.15% | 50.08 to 50.41% | 48.5 to 51.5% |
| settling | 470 and 862 MHz, from injection | 28 and 26 cycles | 30 and 33 cycles | 19 and 27 cycles | at most 60 cycles |
| start-up | bands 0 and 3, from a supply ramp and from the latched state | 5.74 to 13.47 ns | 27.19 to 27.82 ns | 2.97 to 8.00 ns | at most 100 ns |
| input buffer loop phase margin | | 85.5° | 90.9° | 84.0° | at least 60° |
| tracking loop step, +10% current | 862 MHz, overshoot and recovery | 5.83%, 21 cycles | 1.83%, 51 cycles | 2.66%, 22 cycles | 20%, 40 cycles |
| monitor readout error | 862 MHz, 15 fF on lo3 | 2.06° | 4.64° | 0.97° | at most 0.5° |
| phase error under mismatch | ss_cold, 862 MHz, 30 samples | | 24 samples 8.94 to 14.30° (mean 12.23°, sigma 1.12°), 6 unlocked | | mean + 3 sigma at most 3.0° |
| corrector alone, extracted | exact drive, 470 and 862 MHz | 0.009° and 0.023° | 0.016° and 0.035° | 0.012° and 0.018° | at most 1.0° |

Two crossings that the three corners leave out have rows of their own in the signoff configuration, because the specification binds the phase error at every corner and the main figure down to 1.08 V. They come from the clean-clone CI run at 3c739a9, on the same circuits as the table above (extracted corrector).

| Parameter | Condition | Figure | Limit |
|---|---|---|---|
| worst adjacent-phase error | tt transistors, 1.08 V, 85 C, 862 MHz | no figure, the lock test fails (lo0 drifts 0.424°); 4.12° in a 120-cycle scratch run | 2.0° |
| worst adjacent-phase error | tt transistors, 1.08 V, -40 C, 862 MHz | no figure, the lock test fails (0.186°); 2.55° in a 120-cycle scratch run | 2.0° |
| HRR3 and HRR5 | ss transistors, wcs passives, 1.08 V, 85 C, LO 862 MHz, tones at 1, 3 and 5 LO plus 10.02 MHz | 25.22 and 27.03 dB (model 25.24 dB) | at least 30 dB |

![phase error against LO frequency](plots/phase_error_vs_flo.png) ![HRR at the corners](plots/hrr_corners.png)

![mismatch histogram](plots/mismatch_histogram.png)

The phase-error curve is the LO core record (make lo-core-record, doc/runs/lo_core_closed.txt, schematic, loop closed from the fast end of ctrl), the HRR bars and the histogram are from the CI run above. All three are made by doc/plot_curves.py.

## Power

The supply power with the monitor idle and the RF input at rest comes from the lo bench of the same CI run.

| LO frequency | tt | ss_cold | ff_hot |
|---|---|---|---|
| 470 MHz | 4.22 mW | 2.99 mW | 5.97 mW |
| 862 MHz | 6.28 mW | 4.55 mW | 8.58 mW |

The limit is 10 mW at tt and 862 MHz. The drawn corrector alone draws 2.71 mW there on its drive bench (signoff/corrector.toml), over its planned share of 2.5 mW. The monitor draws under 0.4 µW when idle (monitor block deck, schematic).

## Band pins

The band scales the switched capacitance of the ring's bias by 1.0, 1.21, 1.42 and 1.64 times, so that the reference current follows the LO frequency, and it is chosen from the LO frequency alone. At tt and ff_hot the loop trims what the band leaves across each band. At ss_cold the trim reaches its fast end in band 3 below 862 MHz, and the phase error there is over 2.0 degrees: 3.39 degrees at 780 MHz with ctrl at 0.174 V. At 689 MHz, the top of band 2, ctrl is in range (0.274 V) but the loop's null leaves 2.33 degrees. Both figures come from scratch runs of the lo bench's deck lengthened to 160 LO cycles (extracted corrector), because its 80-cycle records fail their lock test at both points. At 1.08 V and 862 MHz the trim also reaches its fast end with typical transistors at 85 C (Results).

| LO frequency | band1 | band0 | band |
|---|---|---|---|
| below 505 MHz | 0 | 0 | 0 |
| 505 to 565 MHz | 0 | 1 | 1 |
| 565 to 690 MHz | 1 | 0 | 2 |
| 690 MHz and above | 1 | 1 | 3 |

The loop's integrator voltage ctrl_v shows how much of the trim each corner uses. The trim pair is centred near 0.3 V and steers its whole tail within about 0.1 V either side, lower ctrl giving more stage current. The values are the means over the measured cycles in the CI run above (lo at 470 and 862 MHz, hrr at 600 MHz).

| LO frequency | band | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 470 MHz | 0 | 0.307 V | 0.309 V | 0.293 V |
| 600 MHz | 2 | 0.352 V | no figure (the hrr run stops at its lock test), 0.303 V in the LO core record | 0.348 V |
| 862 MHz | 3 | 0.328 V | 0.001 V, trim at its end | 0.354 V |

## Area

The phase corrector is drawn (layout/corrector.py, doc/corrector_layout.png) and measures 2544 µm² (107.9 by 23.6 µm) in the extracted layout of `signoff run signoff/corrector.toml`. Each phase c0 to c7 runs on its own full-length Metal4 track between two vss shields, and each carries 43.0 to 43.1 fF of extracted wiring. The other blocks are not drawn. Their areas below are estimates from the schematics by benches/area_estimate.py, which counts each MOS and rsil by a footprint rule, doubles the devices' sum for wiring and spacing, and sums the cap_cmim plates apart, because those lie between Metal5 and TopMetal1 and can sit over devices.

| Block | Devices with wiring, estimated | cap_cmim plates, estimated |
|---|---|---|
| inbuf, two | 526 µm² | 2768 µm² |
| ringbias | 1261 µm² | 915 µm² |
| ring | 789 µm² | |
| corrector | 2544 µm² drawn (655 µm² by the estimate) | |
| lobuf | 697 µm² | |
| mixer | 417 µm² | 26164 µm² |
| monitor, its pair mux included | 1099 µm² | 202 µm² |
| total | 7333 µm² | 30049 µm² |

The mixer's baseband and RF coupling capacitors set the footprint, so the IP needs about 0.030 mm² if the devices sit under the capacitor plates and about 0.037 mm² if they do not. The routed sequencer occupies a core of 9435 µm² (103 cells, from its OpenROAD flow in the same CI run).

## Tester procedure

The monitor's pair mux passes lo_k and lo_(k+1) to an XOR while sel_k is high, and an RC averager puts the mean of the XOR output on mon_out. With the 2 pF pad and a 1 MOhm meter its time constant is about 5 ns. In runs of the monitor's block deck at tt, ss_cold and ff_hot (benches/monitor_block.sp, with the real LO buffers and mixer, schematic) mon_out came within 0.2% of its mean 25 to 29 LO cycles (29.0 to 33.6 ns) after select at 862 MHz. The hold time is set by that RC in nanoseconds, so it is the same at every LO frequency.

1. Apply the LO at the test frequency and set the band pins from the band table. Allow 80 LO cycles for the LO generator to settle.
2. Hold rst_n high and raise start for one rising edge of the tester clock. The sequencer then selects pairs 0 to 7 and then 7 to 0, one pair for each rising clock edge, with busy high for the 16 steps and descending high for the last eight. start is ignored while busy, and rst_n low returns every output to idle at once from any step (sel all low, pair 0, busy and descending low).
3. Each pair is selected for exactly one clock period, so the clock period is the hold time. It must be at least 40 ns plus the meter's own reading time, and the meter reads V_k at the end of each period. A 100 MHz clock, the sequencer's timing limit, is far too fast for the averager.
4. Compute spacing_k = 360 V_k / (V_0 + ... + V_7) degrees for each half of the sequence. Both halves read the same pairs, and the model of the monitor sequence (python3 -m model monitor) gives readings of the two orders within 0.013 degree of each other with a 40 ns hold. The meter's divider cancels in the normalisation. A pulse offset common to all eight pairs cancels only in part, because it scales every deviation by 360/(360 + 8c) for an offset c in degrees.

The readout row requires these spacings within 0.5 degree of the true pulse-centre spacings at 862 MHz at every corner. The present monitor misses it (see Results), because the first stage that each lo edge drives responds later to a slower edge, and the bench's load on lo3 slows that phase's edge.

The monitor's own reading spread was sampled on the second version's monitor (branch monitor-v3, block deck with exact phases, schematic), which has the landed pair mux: nine fixed-seed mismatch samples at ss_cold read the pair spacings with a sigma of 2.0 degrees (1.2 to 2.7 degrees by pair), and three samples with mismatch in the pair mux alone gave the same 2.0 degrees. The landed monitor was not sampled. A tester reading at ss_cold would therefore see about 2 degrees of spread from the monitor itself, and the readout row cannot be met until the pair mux changes (Design failures, "Monitor's own mismatch at ss_cold").

The sequencer is synthesised and routed with the kit's OpenROAD flow (flow/, `make flow`). At a 100 MHz clock with a 5% derate it has 7.02 ns of setup slack at the slow corner and 0.151 ns of hold slack at the fast corner, with no route violation (103 cells, flow bench of the CI run named under Results).

## Noise

ngspice has no periodic noise analysis and its devices are silent in transient, so the mixer's noise is an estimate. `make mixer-noise` freezes the mixer in each of the eight 45-degree slots of the LO period, runs .noise on each static network with the bench's loads, and averages the output noise power over the slots (doc/runs/mixer_noise.txt, schematic). The differential output noise at a 10 MHz baseband is 3.43 nV/√Hz at tt, 2.93 at ss_cold and 3.95 at ff_hot. The conversion gain from the RF source's open-circuit voltage to the differential baseband is 0.71 at tt (a1 of 14.19 mV for a 20 mV peak source in the hrr run of the CI run named under Results). Referred to the source, the mixer adds about 4.8 nV/√Hz against 0.91 nV/√Hz for the 50 ohm source itself, which is a double-sideband noise figure of about 12 dB. The estimate leaves out the switches' noise folded from the LO harmonics and the source's noise at 3 and 5 times the LO, so the real figure is higher.
