# gasket-octet datasheet

gasket-octet generates eight LO phases, 45 degrees apart, directly from a master LO at the RF frequency (470 to 862 MHz), and drives an I-path harmonic-rejection mixer with them. A four-stage differential ring is injection-locked by the master LO through two input buffers. Its stages are current-starved from a switched-capacitor bias clocked by the LO itself, so that the ring's free-running frequency follows the LO, and a tracking loop trims the stage current until the injected stage and the opposite free stage have equal delay. A 32-inverter phase corrector, LO buffers with cross latches and a mixer of three switching cells weighted 5:7:5 follow. A test monitor gives a production tester the phase spacings on one analog pin. The figures below are from the schematic at the typical corner unless a row says otherwise. The README names the run that made them.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| lo_p, lo_n | input | master LO, 470 to 862 MHz, 0 dBm differential from 50 ohm, AC-coupled on chip |
| band0, band1 | input | static band pins, CMOS levels |
| rf | input | RF from 50 ohm, AC-coupled on chip |
| bb_p, bb_n | output | I baseband across the on-chip RC load |
| sel0 to sel7 | input | monitor pair select, one-hot, all low is idle |
| mon_out | output | analog test pin, mean XOR voltage of the selected pair |

## Area

The block is not drawn yet. Its cap_cmim plates alone cover 0.031 mm², summed from the schematics with both input buffers counted. Of that, the mixer's baseband capacitors take 0.018 mm² and its RF coupling 0.007 mm². The drawn area will be larger by the devices and routing.

## Band pins

The band scales the switched capacitance of the ring's bias by 1.0, 1.21, 1.42 and 1.64 times. The reference current then follows the LO frequency, and the tracking loop trims what the band leaves at each corner, so the band depends on the LO frequency alone and not on corner or temperature. The benches choose it from this table and print it with every figure.

| LO frequency | band1 | band0 | band |
|---|---|---|---|
| below 505 MHz | 0 | 0 | 0 |
| 505 to 565 MHz | 0 | 1 | 1 |
| 565 to 690 MHz | 1 | 0 | 2 |
| 690 MHz and above | 1 | 1 | 3 |

The loop's integrator voltage ctrl_v shows how much of the trim each corner uses. The trim pair is centred on its reference (0.28 V at tt) and steers its whole tail within about 0.1 V either side, lower ctrl giving more stage current. The values below are from the LO core record (make lo-core-record, schematic, loop closed from ctrl at 0.1 V, doc/runs/lo_core_closed.txt).

| LO frequency | band | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 470 MHz | 0 | 0.298 V | 0.300 V | 0.282 V |
| 600 MHz | 2 | 0.341 V | 0.303 V | 0.335 V |
| 862 MHz | 3 | 0.307 V | 0.000 V, trim at its end | 0.336 V |

At ss_cold and 862 MHz the trim is exhausted and the ring keeps a large phase pattern, which is open (see the README).

## Tester procedure

1. Apply the LO at the test frequency and set the band pins from the table. Allow 60 LO cycles for the LO generator to settle.
2. Raise sel_k for pair k, with the others low. Hold it for at least 40 ns, for the averager to settle within 0.2%, plus the meter's own reading time. Read V_k on mon_out.
3. Repeat step 2 for k = 0 to 7. A sequencer that steps on a tester clock must hold each step that long. Its 100 MHz timing limit alone is far too short for the averager.
4. Compute spacing_k = 360 V_k / (V_0 + ... + V_7) degrees. The readout row requires these spacings within 0.5 degree of the true pulse-centre spacings at 862 MHz. The present monitor misses it, with 2.08 degrees at tt (see the README).

The averager's time constant with the 2 pF pad and the 1 MOhm meter is about 5 ns, and mon_out came within 0.2% of its mean 25 to 29 LO cycles (29.0 to 33.6 ns) after select at 862 MHz in runs of the monitor's block deck at tt, ss_cold and ff_hot (benches/monitor_block.sp, with the real LO buffers and mixer, schematic). The hold time is set in nanoseconds, so it is the same number of nanoseconds at every LO frequency. The meter's divider cancels in the normalisation. A pulse offset common to all eight pairs cancels only in part, because it scales every deviation by 360/(360 + 8c) for an offset c in degrees.
