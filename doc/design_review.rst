Design review
=============

The plan was reviewed before design work by reading it against the
specification, and a second reading added five cases. Each finding is kept
below with its fix and the test or run that covers it. Status is as of the
runs named in the README.

Findings of the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 38 10 26 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - F1
     - A plain ring's free-running frequency spreads too far over the corners for
       four bands, and single-point injection leaves the pattern [e, e, e, -3e].
     - blocks phase error and HRR at the corners
     - Band coverage measured first (below). It did not close, so the ring is
       starved from an LO-tracking switched-capacitor bias, and the band pins
       trim its switched capacitance by a table of frequency alone.
     - lo at 470 and 862 MHz at every corner. The plain-ring plan did not
       close, so the ring got the tracking loop (F11 to F14). Open at ss_cold
       and 862 MHz, where the trim runs out (see the failure notes).
   * - F2
     - A band table keyed by process hands a fast corner at low supply the
       wrong band with no error.
     - breaks sign-off at added corners
     - The band is a function of flo alone (benches/band.inc), printed by every
       bench as the figure band.
     - Every lo, hrr and readout run prints band, and the crossed-corner
       record runs the table at six crossed corners (Crossed corners, below).
   * - F3
     - Shared RF node mixes baseband voltage at 2 f_LO back onto the channel.
     - blocks hrr3
     - R_on C_b of at least 2.5 ns on each side.
     - hrr at tt. The recorded run at C_b/4 (make hrr-quarter-cb, present
       LO chain, extracted corrector) gives HRR3 48.42 dB against 55.66 dB at
       the design value in the clean-clone run at 4055b7b, so the mechanism
       shows, and the model reads 48.39 dB beside it.
   * - F4
     - Conductance dips at LO edges remix 3 LO and 5 LO through the 50 ohm
       source.
     - blocks hrr3 at ss_cold
     - 50 ohm G_on at most 0.3, gate edges 40 ps or faster at ss_cold.
     - hrr at ss_cold. The recorded run with four times the switch unit
       (make hrr-wide-switch, present LO chain, extracted corrector) gives no
       figure: its first tone run fails the lock test (lo1's period 114 ppm
       off), because the loop settles too slowly at ss_cold and 600 MHz, as
       in the hrr rows. Open with them.
   * - F5
     - A model summing weighted conductances reads 55.5 dB where the circuit
       reads far less.
     - breaks model_hrr3
     - Harmonic-balance model of the periodically time-varying network.
     - model/, run inside every hrr bench on that run's gate waveforms and
       switch table. A pytest case with ideal switches and a shorted
       baseband returns 55.5 dB. The model meets model_hrr3 wherever hrr
       gives a figure (0.37 dB at tt, 0.09 at ff_hot, 0.02 at tt with C_b/4,
       signoff sim runs with the corrector's schematic).
   * - F6
     - The XOR averages rising and falling spacings, the truth used rising
       crossings only.
     - blocks readout
     - Truth and phase error use pulse-centre spacings.
     - pytest case giving 44.28 and 45.72 degrees, passing.
   * - F7
     - A ring at rest can latch in its common-mode state with too little
       differential gain to escape.
     - blocks startup
     - Latch inverters at half the main inverter width on the same starved
       rails; start 1 runs from the latched state set by .ic.
     - startup at bands 0 and 3, starts 0 and 1.
   * - F8
     - Short records let a late-settling or slipping ring pass.
     - false passes
     - Run lengths by cycle count, lock test before every figure, settling
       must leave 16 cycles and 10 of margin.
     - pytest cases 0.3% off flo, one slip, settling at cycle 62 of 70, all
       failing as required.
   * - F9
     - The worst of 16 spacings sits near 2 sigma, so sigma must be small and
       set A must be matched.
     - blocks phase_error_mismatch
     - Set A at twice minimum length, the first LO buffer stage at twice
       minimum length, separate instances for matched devices.
     - phase_error_mismatch at ss_cold; open.
   * - F10
     - Run counts and CPU time were undercounted.
     - breaks the CI time aim
     - Readout pair runs and hrr tone runs are concurrent single-thread
       processes.
     - CPU time of each bench is reported with each landing.

Findings of the tracking loop's review
--------------------------------------

The plan gave the ring a tracking loop after the first cut, and that change
was reviewed in the same way.

.. list-table::
   :header-rows: 1
   :widths: 6 38 10 26 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - F11
     - The delay comparison is also nulled when the ring runs free or in a
       fractional lock.
     - no lock after a start from rest
     - A frequency guard in ringbias: r1 sampled at each rising inj_p edge,
       and a low sample sinks ctrl toward the fast end at twice the pump
       current. A leak holds ctrl at the fast end while the LO is at rest.
     - LO core record from each end of ctrl (below), and the lock test in
       every lo, hrr and readout run.
   * - F12
     - A band chosen by frequency leaves the needed stage current 2.1 times
       apart between ss_cold and ff_hot, beyond a narrow trim.
     - blocks the phase rows at ss_cold
     - A wide trim: a base of 0.34 I_ref and a weak-inversion pair that
       steers up to 1.6 I_ref more into the stage diode, with the guard as
       the frequency detector.
     - ctrl_v printed by every run. It sits near mid-range at tt and ff_hot
       over the band. The trim runs out at its fast end at ss_cold in band 3
       below 862 MHz and at 1.08 V and 862 MHz with typical transistors at
       85 C (phase_error_low_supply, open, see the failure notes).
   * - F13
     - A slow loop drifts through the lock test, and the lo bench never
       started ctrl at an end.
     - no figures at the corners, false settling passes
     - Pump tails mirrored from the stage diode, a 0.3 pF integrator, and a
       reference bias that settles in a few cycles. The LO core record
       starts ctrl from each end.
     - track_step at every corner (the project's own rows), settling in every
       lo run, and the LO core record.
   * - F14
     - The plan's runs cost far more CPU time than CI allows.
     - breaks CI's time limit on two cores
     - Gear at reltol 1e-3 and a 10 ps maxstep, cycle-count records, concurrent
       pair and tone runs.
     - The CPU time of each bench in the README. The whole run is still over
       its 180 CPU-minutes (357.6 by time in the clean-clone run at 6fc5cc5,
       open).

Findings of the LO chain edges review
-------------------------------------

After the second cut the plan gave the ring tap inverters, asked every stage
after the ring to treat both edges alike, and revised the mismatch split. That
change was reviewed in the same way. The circuit built to it regressed met rows
and is not in the landed netlists yet (Design failures, "LO chain second
version regressed met rows"), so the status column describes that build.

.. list-table::
   :header-rows: 1
   :widths: 6 38 10 26 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - F15
     - A pump output whose drain sits at ctrl while its reference's drain
       sits at its own gate voltage leaves 2 to 9% of up and down mismatch,
       and a plain cascode has no common range at 1.08 V.
     - blocks the loop offset rule and phase_error at ss_cold
     - Pump outputs at their references' drain voltage, by wide-swing
       cascodes or a replica whose drain follows ctrl.
     - Open. Wide-swing cascodes fell into triode between pulses and a
       replica sink either lagged or sat 58 mV off ctrl (Design failures,
       the pump notes). The block bench of ringbias alone did not agree with
       the closed loop and is not kept. ctrl_v is printed by every run.
       Always-on sources steered between ctrl and a node that follows it left
       the up and down currents about a fifth apart (e of -2.5 degrees at tt
       and ff_hot, Design failures, "Tracking loop gain spread and the ring's
       own lag").
   * - F16
     - An XOR cannot pass every edge linearly, so a slower lo edge is read
       late.
     - blocks readout
     - Each mux path a linear RC slower than the slowest lo edge.
     - Not landed: a block deck that skews lo3 once by a load and once by a
       source delay. With the RC it read 0.87 and 0.17 degree off at tt: a linear RC
       reads each edge's centroid, which lags the 50% crossing of an
       exponential edge (Design failures, "Monitor read the loaded phase's
       edge centroid"). readout stays open.
   * - F17
     - With taps on the ring's nodes an .ic on r0..r7 sets no latched state,
       and taps square up a node that barely swings.
     - hides a start-up failure
     - .ic on the ring's internal nodes by hierarchical name, and the swing
       judged on internal nodes, taps and corrector outputs.
     - Built with the taps and not landed: the start-up deck sets xring.n0
       to xring.n7 and saves them, and the start-up measurement fails a
       start 1 run whose first sample is not in the latched state (pytest
       cases for both). A run at ss_cold, band 3, start 1 gave 29.7 ns. The
       landed ring has no taps, so its .ic on r0..r7 still sets its nodes.
   * - F18
     - C_s steps 1.64 times over the bands, so the loop gain does too, and
       the slow case drifts through the lock test.
     - blocks the lock test at the low band
     - Pump ratio or integrator switched with the band pins, and the slowest
       case sized to a time constant of at most 6 cycles.
     - Open. With the taps the loop settles with a time constant of about 8
       cycles at ss_cold and 862 MHz and rings at ss_cold and 470 MHz, and a
       stronger pump made tt ring (Design failures, "Loop gain raised by the
       pump tails"). Held-ctrl step runs measured a loop gain per cycle of
       0.14 at ss_cold and 862 MHz, 0.42 at tt and 862 MHz and 0.66 at
       ss_cold and 470 MHz, and a lag of 2.5 to 3 cycles in the ring's own
       settling into lock, so a gain over about 0.19 rings. The spread is over
       corners as well as bands, so a band switch alone cannot hold it (Design
       failures, "Tracking loop gain spread and the ring's own lag"). With the
       taps the frequency guard also fired in lock until it sampled r0
       instead of r1 (the second version's branch).
   * - F19
     - The corrector's duty allowance was looser than the duty row, and the
       buffers no longer restore duty.
     - blocks duty_cycle
     - Corrector duty within 50 +/- 1.0 points at every corner and at 470
       and 862 MHz.
     - Built and not landed: balanced sets in the corrector (drive bench:
       48.89 to 50.58% schematic, 49.27 to 50.76% extracted, so the schematic
       misses by 0.11 point at tt and 862 MHz) and LO buffers that follow both
       edges (49.72 to 49.99% on their drive bench). On the lo bench the chain
       gave 51.53% at ff_hot and 470 MHz, over the duty row.

Band coverage
-------------

The plain ring (no tracking bias, heads fully on, four cap_cmim bands of 0,
20, 40 and 60 fF a node) was run with both input buffers at rest and the
corrector as its load, 30 ns from a differential kick. These were hand runs
of the schematic of that variant, which is not kept as a bench. Free-running
frequencies in GHz:

.. list-table::
   :header-rows: 1

   * - Band
     - tt
     - ss_cold
     - ff_hot
   * - 0
     - 2.03 (run without kick)
     - 1.31
     - no oscillation
   * - 1
     - 1.57
     - 1.02
     - 2.25
   * - 2
     - no oscillation
     - no oscillation
     - no oscillation
   * - 3
     - 1.03
     - no oscillation
     - 1.47

Band 1 spreads 2.2 times between ss_cold and ff_hot, and several points did
not oscillate from the kick at all. Four bands over 470 to 862 MHz then leave
a detuning of tens of percent somewhere, against the 2% that the residual
budget needs.

The corrector's transfer of the ring's pattern was measured alone, in hand
runs of its schematic, through
1 kOhm sources with 20 ps edges, with spacings e, e, e, -3e and e = 3 degrees
(a 9 degree worst error in). Its transfer is strongly non-linear. When set C
dominates, the pattern passes unchanged, and correction begins only once set
A clearly dominates. With the chosen sizes (set C 1.5/3 um, set A 4/8 um at
0.26 um, set B 1/2 um) the worst error out was 0.66 degree at tt and 862 MHz
(transfer 0.07), 2.55 degrees at ff_hot and 862 MHz (0.28), and 4.28 degrees
at tt and 470 MHz (0.48). At ss_cold and 862 MHz the corrector did not follow
even an exact drive. The predicted residual therefore exceeds 0.5 degree at
typical and 1.2 degrees at the corners with the plain ring, and the ring was
given the LO-tracking bias.

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - Case
     - Failing case
     - Handling
   * - 1
     - The corrector can stay latched while the start-up row passes.
     - Held for the plan and seen in simulation: the first corrector cut
       latched with c0 to c2 low and c4 to c6 high while the ring ran. The
       start-up figure now also requires c0 to c7 to swing over 80% of vdd,
       and start 1 sets the corrector's latched state by .ic.
   * - 2
     - The readout row passes a monitor that barely responds to phase.
     - Every readout pair run adds the same bench capacitor on lo3, which skews
       it by about 4 degrees, and the 0.5 degree limit is kept against the
       measured truth.
   * - 3
     - Normalisation hides an averager that has not settled.
     - The readout measurement fails unless the means of mon_out over the last
       two 10-cycle windows of every pair run agree within 0.2%; pytest cases
       with an averager that settles to 0.15% and to 0.3% pass and fail as
       required.
   * - 4
     - The sequencer's clock limit is far too fast for the averager.
     - The tester procedure in the datasheet gives each step at least 40 ns
       after select plus the meter's reading time, from the monitor's block
       runs, and the sequencer holds each pair for one tester clock period,
       so the tester's clock period is set to that hold time.
   * - 5
     - The band-coverage budget can close at a value that fails the mismatch
       row.
     - The budget's closing rule at ss_cold and 862 MHz is a residual of 0.5
       degree or less. The plain ring was far from either rule.

LO core record
--------------

``make lo-core-record`` runs the LO core on the schematic at tt, ss_cold and
ff_hot and at 470, 600 and 862 MHz, outside CI. Its output is committed in
doc/runs/lo_core_corrector.txt, doc/runs/lo_core_open.txt and
doc/runs/lo_core_closed.txt. The corrector alone (benches/corrector_drive.sp)
is driven through 1 kOhm sources with 20 ps edges, by an exact eight-phase
pattern and by [e, e, e, -3e] with e = 3 degrees, and loaded by the LO
buffers. It follows the exact pattern at every point, within 0.001 degree.
The LO core (benches/lo_core.sp: input buffers, ringbias, ring, corrector and
LO buffers, with 30 fF on every LO buffer output) runs 80 LO cycles with ctrl
held at 0.3 V by a bench source (open loop), and with the loop closed from ctrl
set to 0.1 V and to 0.5 V by .ic (the fast and slow ends of the trim). e is the
ring's pattern, and the phase error is the worst pulse-centre spacing error
of lo0 to lo7 over the last 16 cycles, in degrees.

.. list-table::
   :header-rows: 1

   * - Corner
     - LO, MHz
     - Corrector transfer
     - Open loop, e and phase error
     - Closed from 0.1 V, e, phase error and ctrl_v
     - Closed from 0.5 V, e and phase error
   * - tt
     - 470
     - 0.35
     - 0.55, 1.24
     - 0.02, 0.37, 0.298 V
     - 0.02, 0.37
   * - tt
     - 600
     - 0.36
     - -5.99, 16.14
     - -0.11, 0.25, 0.341 V
     - -0.11, 0.25 (drift 0.15)
   * - tt
     - 862
     - 0.39
     - -0.44, 0.57
     - 0.10, 0.92, 0.307 V
     - 0.10, 0.92
   * - ss_cold
     - 470
     - 0.34
     - 0.23, 1.10
     - 0.25, 1.08, 0.300 V
     - 0.25, 1.08 (drift 0.12)
   * - ss_cold
     - 600
     - 0.35
     - -0.50, 1.04
     - -0.18, 0.30, 0.303 V (drift 1.03)
     - -0.19, 0.31 (drift 1.30)
   * - ss_cold
     - 862
     - 0.38
     - no 1:1 lock
     - 6.54, 14.79, 0.000 V
     - 6.54, 14.79
   * - ff_hot
     - 470
     - 0.98
     - 3.59, 3.88
     - -0.25, 1.43, 0.282 V
     - no lock in 80 cycles
   * - ff_hot
     - 600
     - 0.51
     - -5.90, 8.50
     - -0.37, 1.24, 0.335 V
     - -0.37, 1.25 (drift 0.28)
   * - ff_hot
     - 862
     - 0.45
     - -3.92, 6.19
     - -0.17, 0.43, 0.336 V
     - -0.17, 0.43 (drift 0.16)

A drift is lo0's drift in degrees over the last 32 cycles, given where it
exceeds the lock test's 0.1 degree. The open loop leaves patterns of up to 6
degrees, and the loop brings e within 0.37 degree wherever the trim has range,
so the tracking loop stays. The record also shows what is still open. At
ss_cold and 862 MHz the trim runs out at its fast end. At ss_cold and 600 MHz
the loop has not settled after 80 cycles. From the slow end at ff_hot and 470
MHz the ring is not yet locked 1:1 after 80 cycles, so the frequency guard is
too weak there. The residual e moves with corner (0.25 degree at ss_cold,
-0.25 to -0.37 at ff_hot), and the corrector passes almost all of the pattern
at ff_hot and 470 MHz, which leaves 1.43 degrees there.

The LO outputs do not follow the pulse centres that the corrector cleans. The
LO buffers' latches make each output pair switch on the rising edges of c_k
and c_(k+4), and c_k rises when set A releases it, one ring phase's rising
edge delayed. The LO spacings therefore follow the ring's rising-edge
spacings, which alternate from stage to stage wherever a stage's rise and fall
delays differ, and neither the corrector's averaging nor the tracking loop,
which compares pulse centres, removes that. A scratch variant of the corrector
drive bench at 862 MHz, whose drive kept exact pulse centres but alternated its
rising edges by 4 degrees, left the corrector's pulse centres within 0.25
degree of 45 at tt, ss_cold and ff_hot and lo0 to lo7 2.9 to 3.2 degrees off.
Weaker latches that let the buffers follow both edges pass the corrector's
narrow pulses on as 44 to 47% duty. The phase error of the LO core is thus set
by the ring's rise and fall balance more than by e, and the next change to the
LO chain is a corrector whose pulses are near 50% (Design failures, section
"LO buffers follow the corrector's rising edges").

Crossed corners
---------------

``make crossed-corners`` runs each block's shortest bench once at six crossed
corners, outside CI, with the drawn corrector extracted and every other block
on its schematic, and its output is committed in doc/runs/crossed_corners.txt.
The corners, in records/crossed.toml, cross the supply against the temperature
at ss and ff with the passives kept at their process's extreme (ss at 1.32 V and
-40 C, ss at 1.08 V and 85 C, ff at 1.08 V and 85 C, ff at 1.32 V and -40 C),
and run ss_cold and ff_hot with the passives swapped. The benches are
inbuf_loop, the start-up at band 0 and start 0, lo at 470 and 862 MHz,
track_step, one hrr tone set and the readout of pair 3 alone. The record was
made again on the landed circuits after the measurement messages were made
relative to the project.

Wherever a figure was given, the input buffer's phase margin (83.97 degrees
at worst), the start-up time (27.46 ns at worst), HRR3 and HRR5 (42.93 dB at
worst, ff_hot with wcs passives) and the duty cycle and settling meet their
rows, and the LO's phase error does everywhere but one point (1.92 degrees at
worst). At ss, 1.08 V and 85 C the ring now locks at 862 MHz but with its trim
at the fast end (ctrl 0.0001 V), which leaves 14.20 degrees of phase error,
and at ss_cold with bcs passives it does not lock there (lo0's period 27%
off). Both are the shortfall of ss_cold at 862 MHz again. The tracking loop's
step recovers in 47 and 43 cycles at these two corners, against 40. At 600 MHz,
ss_cold with bcs passives fails the hrr bench's lock test with 0.342 degree of
drift against 0.1, the slow loop at ss_cold. These misses are listed in
signoff/pending with the ss_cold misses and stay open with them. The record
crosses supply and temperature with ss and ff transistors alone, so typical
transistors at 1.08 V are judged instead by rows of the signoff configuration
(phase_error_low_supply at 85 and -40 C, and hrr3_low_supply and
hrr5_low_supply at 862 MHz with ss transistors at 1.08 V and 85 C).

Block mismatch
--------------

The corrector and the LO buffers were each simulated alone on an exact
eight-phase drive at ss_cold and 862 MHz with 30 fixed-seed mismatch samples
(``make block-mismatch``, output in doc/runs/block_mismatch.txt, schematic).
The corrector's spacing sigma, read at c0 to c7, is 0.24 to 0.34 degree a
phase with a mean of 0.29, against its budget of 0.15 degree. The LO buffers'
spacing sigma is 0.72 to 1.09 degree a phase with a mean of 0.86, against 0.2
degree, so the buffers are the largest mismatch term in the chain and account
for much of the mismatch row's spread (a sigma of 1.23 degrees in its worst
spacing error over the last CI run's 30 samples). Single-device
checks place most of the corrector's sigma in set C and most of the buffers'
in the first-stage nMOS and the second stage. The resizings tried, and why
none is kept, are in Design failures, section "Corrector and LO buffers over
their mismatch budgets". The revised split gives the corrector 0.25 degree and the buffers
0.35, which ``make block-mismatch`` now judges against; the record above was
made with the earlier budgets.
