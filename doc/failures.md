# Design failures

## Corrector latched while the ring ran
The first corrector (set A 4/8 um at 0.4 um, set C 1/2 um) held c0 to c2 low and c4 to c6 high while the ring oscillated rail to rail. Set A's network has a loop gain of about 1.4 for a static one-turn pattern, and a weak set C could not drag it round. A stronger set B did not help, because it reinforces that pattern. Fix: set C raised to 1.5/3 um and set A shortened to 0.26 um, so that the corrector follows an exact drive at 862 MHz. The start-up bench now requires the corrector outputs to swing.

## Corrector lost at ss_cold and 862 MHz
Driven alone at ss_cold and 862 MHz, the first corrector did not follow even an exact eight-phase drive, because set A (8/4 um at 0.26 um) and set B outweighed a 3/1.5 um set C and the c_k nodes were too slow. Fix: set C in two halves of 6.4/5 um at 0.2 um, set A's nMOS in two halves of 4.4 um at 0.39 um against a 1 um pMOS, set B 2/0.6 um at 0.26 um. Alone on the drive bench it follows at ss_cold up to 1 GHz and passes 0.38 to 0.45 of the ring's pattern at 862 MHz.

## Asymmetric set A narrowed the LO pulses
With set A pulling down far harder than it pulls up, each c_k rises only when set A releases it, so the corrector centres its pulses but narrows them. The LO buffers, whose latches were 0.3 of the first stage, passed that on: 43.8 to 46.5% duty on the drive bench, 44.7 to 47.8% on the whole circuit. Fix: the LO buffers' cross latches at 0.65 of the first stage (1.3/0.65 um), so each pair switches on the rising edges of its two inputs. The drive bench then gave 49.5 to 50.7% (with set C at 0.13 um), and the whole circuit gives 50.1 to 50.9% wherever the ring is in range.

## Heavy set C slowed the ring
Set C at 0.26 um with 13.3 um of gate per node loads each ring node about six times as much as the first corrector did. With it the tracking loop ran out of range at tt and 862 MHz (ctrl at its fast end, 2.7 degrees) and the ring did not lock at ss_cold and 862 MHz. Set C at 0.13 um cut the load but raised each phase's mismatch sigma from 0.15 to 0.52 degree at ss_cold (24 samples on the drive bench). Fix, in part: set C at 0.2 um, 0.18 degree of sigma in that scratch run (the 30-sample block run of make block-mismatch later gave 0.29, see below). The ring still runs out of range at ss_cold and 862 MHz (see below).

## Plain ring too far off over the corners
Band 1 of the plain ring ran at 1.02 GHz at ss_cold and 2.25 GHz at ff_hot, and some band and corner points did not start from a kick. Fix: the LO-tracking switched-capacitor bias of the plan.

## Tracking ring delay-limited at 862 MHz
The first starved ring (stage current twice a 65 fF switched-capacitor reference, 20 fF cap_cmim a node) kept its stage delay near 190 ps however much current the band trim gave it, so it could not reach 45 degrees a stage at 862 MHz. Twice-wider stages no longer starved at all (the delay stayed near 110 ps from 470 to 862 MHz). Fix: the ring's bias split into ringbias, with stage heads and feet mirrored eight times from a diode that the switched-capacitor reference and the tracking loop's trim feed, and stage inverters that are not starved by their own size (7/2.33 um). The ring now locks at 862 MHz at tt and ff_hot with ctrl inside its range. ss_cold is still open (see below).

## Ring stayed in its common-mode state after the supply ramp
With the LO at rest, the ring came up from the supply ramp with r_k equal to r_(k+4) and stayed there for the whole 110 ns. A deck started symmetrically has no differential component to grow, so the start-up bench now adds the 25 ohm legs' thermal noise as seeded gaussian steps. Even then the differential mode grew with a time constant of about 40 ns, because the always-on current that biases the ring at rest was only a few microamperes. Fix: the always-on device five times wider (1.5 um at 6 um), which gives 41 ns from the ramp at tt.

## Monitor read the skewed phase far off
The first monitor (transmission-gate muxes, restoring buffers, an XNOR and one driver into 3.5 kOhm and 1 pF) read 7.06 degrees of error on the block deck at tt. Its readings fitted V proportional to (spacing - 27 degrees), because each XOR pulse came out about 87 ps narrow, and the normalisation magnified lo3's deviation. Its 10.5 ns averager also needed 60 LO cycles to settle within 0.2%. Fix: two gap trains, one from the rising and one from the falling edges, each into its own 3.5 kOhm rsil, so a width lost on one edge is not lost from the sum, and a 0.25 pF averager capacitor beside the pad.

## Select lines moved the reading by pair
With 0.3/0.6 um select inverters the gap monitor read 0.56 degree off at tt. The lo edges bounced select_bar through the pass gates' pMOS and moved the mux delay by 2 to 3 ps, by pair, at ss_cold. Fix: 2/4 um select inverters, after which the shift is under 0.5 ps.

## Runt gaps at ss_cold
Taking the complement one inverter after the true signal narrowed one gap by about 60 ps, so in a 41 degree gap the gap gate never reached the rail (pulse-width gain 1.2 to 1.3). Fix: the complement through a pass gate of the inverter's delay, and two equal sharpening inverters on each path.

## Common pulse offset spread with corner
The driver rose much more slowly than it fell at ss_cold (45 ps against 18 ps), so the common pulse offset ran from about -3 degrees at ss_cold to +3 at ff_hot. A common offset c scales every deviation by 360/(360 + 8c), so the normalisation cancels it only in part. Fix, in part: weak pMOS in both the gap gate and the driver, which track each other. The block deck leaves 0.32 to 0.33 degree at the corners.

## Monitor read the loaded phase late
On the whole circuit at 600 MHz and tt the readout bench gave 1.48 degrees against 0.5. The pairs that share lo3 read it about 6.5 ps late once the bench capacitor slows its edge (pair 2 read 47.15 degrees against 45.67, pair 3 39.30 against 40.68), because the mux node's 10 to 90% edge, about 110 ps at ss_cold, makes its delay depend on the lo edge rate. The block deck then did not show it, since it skewed lo3 by source timing. It now drives the real LO buffers and mixer with lo3 loaded as on the whole circuit, and reads 1.93 degrees at tt, 4.60 at ss_cold and 1.14 at ff_hot. See the next note.

## Tracking loop's bias settled over 40 cycles
The common-gate bias nref carries 0.15 of I_ref into about 1 pF of gate (the start-current sink at 40/2 um, the guard's sink and its diode), so it rose over about 40 LO cycles. Until it did, the dump node sat as low as -0.2 V and the reference current crept, and lo0 drifted 0.39 degree over the lock test's last 32 cycles at tt and 862 MHz. Fix: those three devices at 0.5 um with their ratios kept, about six times less gate area. The tracking loop then settles in 25 to 31 cycles.

## Loop offset from the pump's trimmed mirror
The up mirror that drives ctrl had been made 3.5% wider than the down path, to null an XOR offset measured on an earlier ring. With the present ring and corrector it left stage 0 1.36 degrees shorter than stage 2 at tt and 862 MHz (e = 0.35 degree), and 1.50 degrees of phase error. Fix: equal up and down mirrors. The LO core bench then gives e of 0.02 to 0.10 degree and 0.37 and 0.92 degree of phase error at tt (470 and 862 MHz), against 0.25 degree at ss_cold and -0.25 at ff_hot at 470 MHz, so the offset still moves with corner.

## Ring out of range at ss_cold and 862 MHz
At ss_cold and 862 MHz the loop drives ctrl to its fast end and the ring locks with a large pattern (14.7 degrees of phase error on the whole circuit). The ring's fully-on stage is too slow there at 1.08 V and -40 C with the corrector's set C as its load. Four attempts, each a lo run at ss_cold and 862 MHz on the schematic:

1. Band 3's switched capacitance 1.43 times larger, so that the trim's top current rises with it: 13.8 degrees, ctrl still at its fast end.
2. Heads and feet twice as wide at the same current, with the bias diodes and pump tails scaled to match: the ring came into range only in part (ctrl 0.09 to 0.11 V) and had not settled after 80 cycles (5.6 degrees). The same at 0.13 um length: 8.1 degrees, ctrl near its end.
3. Latch inverters at 3/1 um instead of 4/1.33 um: ctrl 0.23 V, in range, but the loop took about 110 cycles to settle, and at tt the stages then alternate in delay (1.72 degrees at 862 MHz), which the loop does not see because it compares stages 0 and 2 alone.
4. Ring-path inverters 1.5 times wider in every stage: ctrl 0.29 V and settled by cycle 60, but the same alternation gave 1.91 and 2.18 degrees at tt (862 and 470 MHz).

5. Set C and the detector moved off the ring's nodes behind eight output inverters (4/1.6 um), with the switched capacitors cut to 0.6 of their area so that ctrl stays near mid-range: the ring came into range at ss_cold and 862 MHz (ctrl 0.30 V, e = 0.64 degree, 1.76 degrees once settled in a 150-cycle scratch run of the LO core bench), but the loop needed about 80 cycles there, and at tt the phase error rose to 1.39 degrees at 470 MHz and 1.13 at 862 MHz, because the buffered phases' rising edges alternate from stage to stage (see the LO buffer note below). Not kept.

Open: a ring whose fully-on stage is about three times faster than 45 degrees at ss_cold and 862 MHz, together with an LO chain that follows pulse centres rather than rising edges.

## Loop slow at ss_cold
At ss_cold the slewing share of the stage delay is small, so the loop gain per cycle falls and the loop takes longer than the lock test allows at 600 MHz: lo0 still drifts 1.0 to 1.3 degrees over the last 32 of 80 cycles in the LO core record, and the hrr tone runs at ss_cold fail their lock test, so HRR3 and HRR5 have no figure there. At 470 MHz the same corner settles in 31 cycles. A trial hrr run at ss_cold with 120 cycles ahead of the DFT window instead of 80 still failed its lock test on the 5 LO tone run (0.105 degree of drift against 0.1), so the record was left at 80 cycles. A second trial with the integrator cut from 0.3 to 0.2 pF (a scratch run of the LO core bench at ss_cold and 600 MHz) left 1.52 and 0.26 degree of drift from the two ends of ctrl, against 1.03 and 1.30 before, so the loop gain is not what holds it. In a 200-cycle scratch run at ss_cold and 600 MHz ctrl settles within 30 cycles to about 5 mV, then creeps by 5 mV more and back over the next 80 cycles, and lo0 swings by 0.4 degree with it, settling near cycle 110. The trim reference vmid is flat from cycle 30 on, and a vmid divider four times stiffer left the same creep, so the slow mode lies in the loop with the locked ring. Open. Open, together with the ring's range at ss_cold and 862 MHz, since a ring whose fully-on stage is faster also raises the slewing share.

## Slow end at ff_hot and 470 MHz
Started from ctrl at 0.5 V, the slow end of the trim, the ring at ff_hot and 470 MHz was still not locked 1:1 after 80 cycles in the LO core record, although ctrl had reached its final value. The frequency guard sinks ctrl only while r1 is low at the rising inj_p edge, which a ring that slips slowly past the LO seldom shows. Open. The lo bench starts from the LO at rest with ctrl at its fast end, and its runs lock 1:1 at every corner and frequency.

## LO buffers follow the corrector's rising edges
The LO buffers' cross latches (0.65 of the first stage) make each pair switch on the rising edges of c_k and c_(k+4), and the corrector's c_k rises when set A releases it, a delayed copy of one ring phase's rising edge. The LO chain therefore passes the ring's rising-edge spacings and not the pulse centres that the corrector cleans and the tracking loop nulls. On a scratch variant of the corrector drive bench at 862 MHz whose drive kept exact pulse centres but alternated its rising edges by 4 degrees, the corrector's pulse centres stayed within 0.09 to 0.25 degree of 45 at tt, ss_cold and ff_hot, while lo0 to lo7 were off by 2.9 to 3.2 degrees. A ring stage whose rise and fall delays differ alternates its rising edges in just this way, and in scratch runs of the LO core bench at tt the lo spacings followed the ring's rising-edge spacings one phase on, within 0.05 degree with the buffered ring of attempt 5 above and within 0.4 degree with the present ring. Latches at 0.3 of the first stage cut the error to 1.0 to 1.1 degrees but left 46.3 to 47.2% duty at 862 MHz and 44 to 46% at 470 MHz, because the corrector's pulses are narrow, a second stage that interpolates between c_k and the complement of c_(k+4) gave 54 to 56% duty, and an output stage that interpolates between a rising-edge latch pair and a falling-edge latch pair left 1.6 to 2.1 degrees with 47.4 to 48.8% duty, because the two edges it averages lie about 50 ps apart. Open: a corrector whose pulses are near 50% so that the LO buffers can follow both edges, or a ring whose rise and fall delays match at every corner.

## Pump output mirrors set the loop offset
With the ring's phases replaced by ideal pulses (a scratch bench of ringbias alone with ctrl held), the charge pump's null lay at e = +0.55 and +0.78 degree at ss_cold (470 and 862 MHz), -0.08 and +0.30 at tt and -0.63 and -0.05 at ff_hot, close to the loop offsets of the LO core record. Sweeping the held ctrl from 0.2 to 0.4 V moved the null at ss_cold by about 1.7 degrees of e. The down path's output mirror (xnd2, 2/2 um) carries 9% less than its diode at ctrl = 0.2 V and 2 to 6% more at 0.4 V, because its drain sits at ctrl while the diode's sits at its own gate voltage, and the up mirror gives 2% more than its input. Longer mirrors (8/4 and 4/4 um) did not help. Open: output devices whose drain voltage matches their diode's, for example a diode biased at the density of the trim reference so that nd follows vmid.

## Corrector and LO buffers over their mismatch budgets
At ss_cold and 862 MHz, each alone on an exact eight-phase drive with 30 fixed-seed samples (make block-mismatch, schematic), the corrector's spacing sigma is 0.24 to 0.34 degree a phase (mean 0.29) against its 0.15 degree budget, and the LO buffers' 0.72 to 1.09 (mean 0.86) against 0.2. One device at a time shifted by one sigma of threshold or 2 nm of length puts most of the corrector's sigma in set C's nMOS threshold and pMOS length, and most of the buffers' in the first-stage nMOS threshold and the second stage's nMOS threshold and pMOS length. Scratch resizings by Pelgrom's rule, each with 30 samples: set C split into four instances a side, 0.24 mean with no other change; set C and set A at twice the width and length with set C in four instances, 0.16, but four times the gate load on each ring node, and the LO core then no longer locked at ss_cold and 862 MHz; the buffers' stages at about 2.7 times the input area in four instances a device, 0.35 with 368 devices instead of 112. Meeting 0.2 in the buffers by sizing would take about eight times the present input load on each c_k. Open: the budget's split between the blocks, and the buffer's structure, need a new look; no resizing is kept.

## Logic pair muxes read the loaded phase late too
In a trial each pass-gate mux was replaced by a NAND/NOR tree in which lo_k drives one input NAND of 0.5/0.6 um and the select is decoded in the tree (166 MOS against 94), which cut the load on a selected lo_k from 34 fF to 3.6 fF. On the whole circuit at tt and 862 MHz (single-pair readout runs of 70 cycles, schematic) it read 1.98 degrees against 2.08 for the pass-gate muxes, and on the block deck at ss_cold 5.25 against 4.60, so it was not kept. The lateness arises in the first stage that the lo edge drives and not in the mux node. lo3's edges (94 and 83 ps from 10 to 90% at tt, against 71 and 64 ps) reach the input NAND's output 5.5 ps late, and an inverter driven by linear ramps of the same two rates is 3.1 to 4.4 ps late even at 2/4.8 um into a minimum load. Splitting each pass-gate mux into two 4-input halves and a 2:1 stage left the lo3 to lo2 delay difference at the true outputs unchanged (8.7 and 9.1 ps against 8.6 and 9.1 ps, pair 2 on the block deck at tt), because the series gate keeps the node's time constant. Open: a monitor whose reading does not depend on the lo edge rate, for example one that integrates lo_k minus lo_(k+1) linearly over a window in which both sit at a rail, since a linear network keeps the area between two edges whatever their rates.

## Shorter lo records failed the lock test with the drawn corrector
To save CPU time the lo bench's record was cut from 80 to 72 LO cycles. With the corrector's schematic every point still passed (1.085 degrees and 31 cycles of settling at ss_cold and 470 MHz), but with its extracted netlist the tracking loop rings at ss_cold and 470 MHz until about cycle 48 (lo0 moves 0.28 degree between cycles 40 and 48), and the lock test over the last 32 cycles failed with 0.142 degree of drift (signoff sim scratch runs). Fix: the record is back at 80 cycles. A loop that settles within 40 cycles at every corner, as the plan asks, would allow the cut.

## Tracking loop slow to recover at ss_cold
With the corrector's extracted netlist in the track_step deck, the ring at ss_cold and 862 MHz sits inside its trim range (ctrl 0.12 V) instead of at its fast end, and the loop then recovers from the +10% current step in 51 cycles against the 40 of the row (signoff sim run of track_step, then the clean-clone CI run at fdf894a; tt 21 and ff_hot 22 cycles). With the schematic the trim was pinned at its end there and the step recovered in 35 cycles, which hid the low loop gain of ss_cold. Open: the loop gain that holds over the bands and corners, with the slowest case at most 6 cycles of time constant.

## LO chain second version regressed met rows
The second version of the LO chain put eight tap inverters on the ring's nodes, a corrector whose sets pull up as hard as they pull down, and LO buffers whose latches follow both edges (the notes below). Together with the second cut's ringbias they gave, in lo runs at the three corners (signoff sim, extracted corrector): 0.71 and 0.27 degree at tt (470 and 862 MHz), 1.73 degrees at ff_hot and 470 MHz with a duty cycle of 51.53% against 51.5, and no figure at ss_cold at 470 and 862 MHz or at ff_hot and 862 MHz, where the lock test failed (0.327 degree of drift, 255 ppm, 0.110 degree). duty_cycle and settling are met rows on the present chain, so the second version was not landed. It is kept apart from the main line until the tracking loop holds at every corner.

## Taps brought the ring into range, and the loop is too slow there
In the second version, eight tap inverters (3/1.5 um at 0.2 um) take r0..r7 off the ring's internal nodes, so each node carries only its next stage, its latch and one tap. In lo runs with the second cut's corrector and LO buffers (signoff sim, extracted corrector) the ring came into its trim range at ss_cold and 862 MHz (ctrl 0.37 V, against 0.001 V before), and tt at 862 MHz gave 0.81 degree. At ss_cold the tracking loop then settles with a time constant of about 8 cycles, so the lock test fails at both 470 MHz (0.24 degree of drift) and 862 MHz (lo0's period 246 ppm off over the last 32 cycles). The taps also raised ctrl at tt and ff_hot to 0.44 and 0.47 V, near the slow end of the trim. Open, with the loop notes below.

## Loop gain raised by the pump tails
With the new corrector and LO buffers and the taps in place, three pump strengths were run at the lo bench's corners (signoff sim, extracted corrector). The second cut's tails (0.5/0.52 um) settle smoothly at ss_cold and 862 MHz with a time constant of about 8 cycles and fail the lock test (255 ppm), ring at ss_cold and 470 MHz with a period of about 25 cycles (0.327 degree of drift), and leave a slow tail at ff_hot and 862 MHz (0.110 degree). Tails of 0.65 um made tt at 862 MHz ring (0.246 degree of drift) and ss_cold worse (0.549 and 0.227 degree). Tails of 0.8 um with the switched capacitors at 0.85 of their area made tt at 862 MHz ring further (0.604 degree) and at ss_cold and 862 MHz the ring slipped about every 26 cycles (968 ppm). The loop is thus underdamped at ss_cold and 470 MHz and too slow at ss_cold and 862 MHz, so no pump strength serves both. Not kept. Open: a second pole near the loop's bandwidth, probably the ring's own settling into injection lock, needs a zero in the loop filter or a gain that holds over the bands and corners.

## Wide-swing cascode pump mirrors
The pump mirrors carry XOR pulses with no current between them, so each time the current stops the wide-swing reference's cascode falls into triode (0.14 V into triode at ff_hot). The net current at e = 0 was -0.43 uA at ss_cold and -0.73 uA at ff_hot on a block bench of ringbias alone. A standing current would need a V_GS at the lowest current of at least 2 V_DSAT + 50 mV + n U_T ln(I_max/I_min), which the nMOS cannot give at ff_hot. Replaced by a replica, below.

## pMOS pump tails dumping to vss
Each tail's drain had to charge from vss to ctrl at every turn-on, which used most of the 0.27 ns window at 470 MHz, and the replica node charged at only 5 mV/ns. Replaced by the second cut's nMOS tails steered between vdd and pMOS diodes.

## Replica pump sink
Stage 2's mirror sourced into a node that a pMOS-pair amplifier held at ctrl by setting the gate of a replica sink, with an identical sink taking the same current from ctrl. With a standing current and 150 fF on the replica node, the replica lagged ctrl by 4 to 6 cycles after power-up, and the LO core at ss_cold and 470 MHz swung ctrl between 0.17 and 0.49 V without locking. Without them it locked, but the replica node sat 58 mV below ctrl and ctrl rang for 24 cycles, settling at cycles 64 to 67 (LO core bench, ss_cold, 470 MHz, from each end of ctrl). The block bench of ringbias alone with ideal phase drives did not agree with the closed loop either: on the second cut it gave a null at e = 1.45 to 2.43 degrees where the closed loop leaves 0.03 degree, because the injection phase that the bench assumes sets how the reference's ripple falls on the pump tails. Not kept, and the block bench is not kept. Open.

## Balanced corrector sizing
With every set pulling up as hard as it pulls down (pMOS 3.5 times the nMOS at 0.26 um, 3.7 at 0.3 um, 4.1 at 0.39 um, from equal rise and fall delays of one inverter at tt), set C at 5/15 um and set A at 0.33 and 0.47 of set C's drive passed 0.70 and 0.62 of the ring's pattern at tt and 862 MHz and took 3.4 and 4.7 mW. Set A at 0.74 and 0.99 of set C's drive with set C at 3/9 um passed 0.33 and 0.14 but took 4.5 and 6.5 mW. Halving every width gave 2.7 mW at a transfer of 0.22. Set A at 0.3 um instead of 0.39 um passed more of the pattern (0.59 against 0.49), because each c_k settles before its neighbours arrive. A weaker set C (1.44 and 1.2 um of nMOS) cut the transfer at 470 MHz to 0.55 and 0.47 but lost the exact drive at ss_cold and 1 GHz. Set C at 1.6/5.9 um followed to 1 GHz on its schematic, but the extracted layout, with 49 fF of wiring on each c_k, lost ss_cold at 862 MHz. The last sizes, set C at 2/7.4 um in four instances and set A at 0.6 of its drive, passed the drawn corrector's own sign-off (zero DRC errors, LVS matched, 0.058 degree at worst on its extracted layout, 2860.5 um2). Open: the transfer of 0.63 to 0.81 at 470 MHz, c_k edges of 270 to 345 ps (10 to 90%) against the 60 ps input-edge rule, 2.88 mW once drawn against 2.5 mW, and the block's mismatch sigma (two samples of an earlier variant gave worst spacing errors of 1.01 and 0.80 degree).

## LO buffer edges and mismatch with both-edge latches
With latches at 0.14 to 0.29 of the first stage the buffers follow both edges (0.21 degree at most on a drive whose rising edges alternate by 2 degrees), and duty is within 49.72 to 49.99% at every corner on the drive bench. Seven sizings were swept at ss_cold and 862 MHz with the real load. The output edges came out at 45 to 57 ps against 40 ps, because the first stage's own edge (70 to 100 ps) sets them and the first stage is held to 1.5 times the second cut's input load. The spacing sigma over 30 samples is 0.56 degree mean (0.62 worst) at a 1 kOhm drive and 0.75 degree with 80 ps input edges, against 0.35. Runs that perturbed one device group at a time put 67% of the variance in the first-stage nMOS threshold (0.043 degree a millivolt). Moving first-stage area to the nMOS sped the edges to 52 ps but spread the internal node's rise and fall (107 and 81 ps) and moved duty to 52.0% at ss_cold, so it was not kept. The driver's four instances of two fingers were merged into two of four fingers to save simulation time, with the same edges and duty on the drive bench (53.4 and 52.5 ps at ss_cold). Open: a first stage with about ten times its nMOS area or a lighter load.

## Monitor read the loaded phase's edge centroid
The plan's fix, a linear RC in each mux path (rsil of 6 kOhm into a 5 by 5 um cap_cmim), left the block deck at tt and 862 MHz reading 0.87 degree off with lo3 loaded by the bench's 15 fF, against 0.17 degree with lo3 delayed at its source instead. In hand runs of pair 2 the loaded lo3 moved the pulse-centre delay from lo3 to the sense inverter by 3.2 ps with this RC, by 2.4 ps with the pass gates bypassed, by 4.2 ps with a faster RC (3 kOhm, 4 by 4 um) and by 3.0 ps with a 15 fF cap_cmim across the resistor. A slow linear network responds to each edge's centroid, and the lo edges are close to exponential, whose centroid lags its 50% crossing by about 0.31 of its time constant, so 15 fF more on lo3 still reads about 3 ps late whatever the RC. The RC is also too slow for 862 MHz (its node swings 0.37 to 0.84 V at tt). Open.

## Frequency guard fired in lock behind the taps
The guard samples one detector input at each rising inj_p edge. With the taps, that input (r1) reaches it through a tap and the detector's two input inverters, and on the LO core with the second version's chain at ss_cold and 862 MHz r1 rose 38 degrees before inj_p, so the delayed copy arrived within about 10 degrees of the sampling edge. After the loop had settled (phase error 0.17 degree at cycle 56) the guard fired over two cycles, pulled ctrl down by 50 mV and the phase error rose to 7 degrees. This is the slip of about every 26 cycles noted above. Each detector XOR now takes its inputs in the other order, so the guard samples r0, which in lock is high from 82 degrees before inj_p rises to 84 degrees after. The same run then settled with no misfire, to 0.23 degree of phase error and e = 0.29 degree. The change is on the second version's branch with the taps. On the present chain without taps it moved tt at 862 MHz to 0.38 degree but left lo0 wandering by 0.18 degree over the lock test's window, so it is not on the main line (lo bench, extracted corrector).

## Tracking loop gain spread and the ring's own lag
Held-ctrl runs of the LO core with the second version's chain and the guard change (schematic, signoff sim, scratch decks) stepped ctrl by 20 mV and read the pattern e and the pump's mean current each cycle. The phase gain D (e per volt of ctrl), the pump gain K (mean current per degree of e) and the loop gain per cycle G = D K T / C_int were:

| Corner, flo | D, deg/V | K, uA/deg | G |
|---|---|---|---|
| ss_cold, 862 MHz | 101 | 0.36 | 0.14 |
| tt, 862 MHz | 132 | 0.82 | 0.42 |
| ss_cold, 470 MHz | 322 | 0.29 | 0.66 |

With ctrl held, e follows the step with a time constant of 2.5 to 3 LO cycles at all three, which is the ring settling into injection lock. The loop is therefore second order, and G above about 0.19 rings (tt at 862 MHz and ss_cold at 470 MHz ring with periods of 16 to 18 cycles), while G = 0.14 at ss_cold and 862 MHz needs about 55 cycles from the fast end of ctrl. The pump's mirrors add to the lag: with their currents copied into ctrl by ideal controlled sources, the overshoot at ss_cold and 470 MHz fell from 3.8 to 2.6 degrees. Four changes were run at ss_cold and tt at 862 MHz (and ff_hot at 862 MHz for the last two), on the second version's chain except where noted:
- pump tails at the stage diode's length (0.25/0.26 um): tt settled by cycle 38 without ringing but at e = -0.53 degree, and at ss_cold and 862 MHz e was still -2.1 degrees at cycle 70;
- ctrl resting mid-range (the integrator split one third to vdd, and the leak to vmid): the supply ramp left ctrl at 0.42 to 0.46 V, at ss_cold and 862 MHz acquisition pulled ctrl down to 0.31 V and the loop settled no sooner, and tt settled by cycle 40;
- pump tails on nref, 0.55 of it and another 0.5 switched in by band1: tt at 862 MHz rang through the record, ff_hot settled at e = -2.3 degrees, and ss_cold at 862 MHz was slower;
- always-on sources on nref (1.2 of it in bands 2 and 3), steered between ctrl and a node that a pMOS-input follower holds at ctrl's voltage, so that no mirror carries pulses. With the present corrector and LO buffers and the taps, tt and ff_hot at 862 MHz settled by cycle 30 but at e = -2.54 and -2.63 degrees, so the up and down currents differ by about a fifth, and at ss_cold the pump moved ctrl five times slower per degree than at tt (e still -6.7 degrees at cycle 70), because nref falls further than the stage current there.

None is kept. With the taps the band capacitors no longer centre ctrl either: at 862 MHz ctrl sits 0.045 V above vmid (the trim's middle) at ss_cold and 0.17 and 0.22 V above it at tt and ff_hot, near the slow end. Open: a pump whose up and down paths have the same stages and no pulsed mirrors, a gain that holds over corners as well as bands (G of 0.14 to 0.66 now), and band capacitors that centre ctrl with the taps.

## Monitor attempts on the second version's branch
The three notes below ran on the branch monitor-v3, with the second version's both-edge LO buffers and its RC monitor paths (6 kOhm rsil into a 3 by 3 um cap_cmim, 4/8 um sense inverters). The landed monitor has the same pair mux.

## Path filter changes left the loaded lo3 late
Four changes behind the muxes were tried on the block deck's quick runs (pairs 2 and 3 alone, pair 2 read against their sum, signoff sim, schematic), with lo3 once loaded by 15 fF and once delayed at its source. The present filter reads 1.36 and 0.47 degree there at ss_cold, 0.30 and -0.19 at tt and 0.00 at ff_hot with the load, so the edge rate alone costs 0.89 degree at ss_cold and 0.49 at tt. With the filter nodes saved, the loaded lo3 reaches the true outputs 2.2 to 2.8 ps late at ss_cold and 1.3 to 2.3 ps late at tt against the source-delayed one.

1. The 6 kOhm rsil as four instances in series, so that the mux node carries 5 fF of the resistor's own capacitance instead of 20 fF: 1.06 degree with the load at ss_cold, but 2.3 and 2.6 ps of lateness at the true outputs as before. The reading moved through the common pulse offset and not through the edge rate.
2. 16 kOhm of rppd (0.5 by 31 um) into a 2 by 2 um cap_cmim, with 1.5/3 um sense inverters, so that the gates carry less than half the current and the mux node swings fully with 171 ps edges instead of 300 ps: 1.23 and 0.24 degree at ss_cold, and 3.1 and 2.3 ps at the true outputs.
3. 24 kOhm of rppd into a 1.6 by 1.6 um cap_cmim with 1/2 um sense inverters: the pair means nearly doubled (238 mV against 124 mV) and pair 2 read -1.51 degree, probably because the true and complement stages were balanced for the 4/8 um driver.
4. A 4 by 4 um cap_cmim on each mux node, so that it stays near its rail while lo moves, and 3 kOhm of rsil into a 2 by 2 um cap_cmim: 2.0 and 1.8 ps at the true outputs.

None was kept. See the next note.

## Pass gates set the monitor's edge-rate error
With pair 2's transmission gates replaced by linear 2 kOhm resistors in a scratch mux at ss_cold, the loaded lo3's centroid at the mux node moved by -0.1 ps against the source-delayed lo3, and the true outputs by -0.1 and 1.3 ps. Through the gates the same centroid moves by 1.2 to 1.7 ps and the true outputs by 2.2 to 2.8 ps. At 1.08 V and -40 C both devices of a gate are weak while both its terminals sit near mid-supply, so a slower lo edge charges the mux node's gate diffusion (about 16 fF) later, and no linear filter after the gates can take that back. Gates at twice the width left 2.8 and 2.5 ps and slowed the selected lo edges from 68 to 109 ps, because the gate's resistance and the node's diffusion scale together. A linear resistor on each lo_k ahead of the gates would make the charge linear, but its 10 nm width sigma is 2% of the resistance at 0.5 um, about 3 ps through a 250 ps filter on each phase. Open: a mux node charged linearly from lo_k with per-phase parts matched to about 0.1%, or LO buffers whose edges the readout bench's 15 fF slows far less.

## Monitor's own mismatch at ss_cold
Nine fixed-seed samples of the block deck at ss_cold with exact phases (skew 2, 30 LO cycles a pair, signoff sim with samples) read the pair spacings with a sigma of 2.0 degrees (1.2 to 2.7 degrees by pair) and a worst pair error of 3.6 degrees on average, against the 0.5 degree readout row. Three samples with mismatch left on in monitor_mux alone (mm_ok=0 on every MOS of the monitor, the LO buffers and the mixer) gave the same 2.0 degrees, so the pair muxes carry it. Their pass gates are the only devices on a pair's own path, and at 1.08 V and -40 C they conduct barely above threshold while the mux node crosses mid-supply, so a few millivolts of threshold offset move one pair's mux delay by several picoseconds. The 30 cycles leave every pair's mean short by the same fraction of its settled value, which the normalisation cancels. Open, with the note above.

## Trim runs out at 1.08 V with typical transistors
At 1.08 V and 862 MHz the ring's fully-on stage is too slow with typical transistors as well as slow ones. In scratch lo runs of 120 LO cycles (whole circuit, extracted corrector and every other block on its schematic, spacings over the last 16 cycles) tt at 1.08 V and 85 C gave 4.12 degrees with ctrl at 0.124 V, past the fast end of the trim, and the injected stage 39.6 degrees against 46.8 for the free stages. At 1.08 V and -40 C ctrl sat in range (0.234 V), but the loop's null left stage 0 at 43.1 degrees against 45.6 and the phase error at 2.55 degrees, because the pump's up and down currents differ near the fast end (Pump output mirrors set the loop offset, above). With ss transistors and wcs passives at 1.08 V and 85 C the hrr tone runs at 862 MHz gave HRR3 25.22 dB and HRR5 27.03 dB (signoff sim run of the hrr bench). The lo bench's 80-cycle records at both points fail their lock test (lo0 drifts 0.424 and 0.186 degree), so the rows phase_error_low_supply, hrr3_low_supply and hrr5_low_supply were added to the signoff configuration and are pending. Ten changes were run at these points and at the locked corners, each as a scratch lo run:

1. Pump sink (xnd1, xnd2) at 4/0.5 um instead of 2/2 um, so that it stays saturated at low ctrl: 3.77 and 3.39 degrees, with stage 0 moved 1 degree long at tt and 862 MHz.
2. Heads and feet twice as wide at the same current, bias diodes and pump tails scaled with them: 1.64 and 1.72 degrees, tt 0.44 and 0.23 (862 and 470 MHz), ff_hot 0.91 and 1.60, ss_cold at 470 MHz 1.28. But ss_cold at 862 MHz then sits at the edge of the trim (ctrl 0.18 V), where the loop gain is low, and lo0 drifts 0.81 degree over the lock test of an 80-cycle record (0.12 degree even at 120 cycles), so that corner's met duty and settling rows would lose their figures. ff_hot at 862 MHz failed the same lock test (0.114 degree), because the wider heads and feet load the bias nodes and slow the loop. ss at 1.08 V and 85 C gave 6.03 degrees.
3. The trim's tail mirror twice as wide: 1.48 degrees at 85 C, still drifting 0.16 degree at 120 cycles, and 1.40 at -40 C.
4. Changes 2 and 3 together: 1.01 degree at 1.08 V and 85 C, 2.92 at ss, 1.08 V and 85 C, and 2.11 at ss_cold and 862 MHz with ctrl at 0.298 V. ctrl at tt and ff_hot moved to 0.40 to 0.51 V, where the null lengthens stage 0 instead, and tt at 470 MHz gave 1.12 degrees (limit 1.0) and ff_hot at 470 MHz 2.14.
5. Heads and feet three times as wide: tt at 862 MHz gave 1.91 degrees, because the lo spacings alternate (43.8 to 46.9 degrees) while the ring's stay within 0.3 degree of 45, the rising-edge effect of the LO buffers noted above.
6. Changes 1 and 2 together, 80-cycle records: 1.06 degrees at tt and 862 MHz, and the lock test failed at ss_cold and 862 MHz (0.18 degree) and at 1.08 V and 85 C (0.11 degree).
7. Change 4 with the trim pair four times as wide and the pump at half its current, so that the trim steers more sharply at the same loop gain: the loop rang (lo0 drifted 3.9 degrees at ss_cold and 0.30 at tt over the lock test).
8. Change 2 with the trim's tail at 1.4 times and its base at 0.6 times, and the pump at three quarters of its current, 80-cycle records: 1.20 and 1.32 degrees, but the lock test failed at every point at 862 MHz (0.13 degree at tt and ff_hot, 1.25 at ss_cold).
9. Change 2 with the trim's tail at 1.6 times and its base at 0.6 times, 80-cycle records: 1.21 degrees at 85 C, but the lock test failed at ss_cold (3.4 degrees of drift), tt (0.36) and 85 C (0.30).
10. Change 7 with the integrator also doubled, 80-cycle records: the lock test failed at ss_cold (3.4 degrees) and tt (2.8).

None is kept, because each either leaves a row of this change unmet or costs a row that the present circuit meets. They share one limit: a ring that reaches 862 MHz at 1.08 V brings ss_cold into the trim's steep part only where the loop's null and its gain move with ctrl, which is the loop's open item above (Tracking loop gain spread and the ring's own lag). Open.
