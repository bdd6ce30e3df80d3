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
     - lo at 470 and 862 MHz at every corner. Open: the ring is delay-limited
       at 862 MHz (see the failure notes).
   * - F2
     - A band table keyed by process hands a fast corner at low supply the
       wrong band with no error.
     - breaks sign-off at added corners
     - The band is a function of flo alone (benches/band.inc), printed by every
       bench as the figure band.
     - Every lo, hrr and readout run prints band. Crossed corners are not run
       yet.
   * - F3
     - Shared RF node mixes baseband voltage at 2 f_LO back onto the channel.
     - blocks hrr3
     - R_on C_b of at least 2.5 ns on each side.
     - hrr at tt: 38.3 dB. The recorded run at C_b/4 (make hrr-quarter-cb)
       gave HRR3 40.7 dB at tt, so the mechanism did not show at R_on of
       214 ohm, where the LO chain's phase pattern sets HRR. The rule stands.
   * - F4
     - Conductance dips at LO edges remix 3 LO and 5 LO through the 50 ohm
       source.
     - blocks hrr3 at ss_cold
     - 50 ohm G_on at most 0.3, gate edges 40 ps or faster at ss_cold.
     - hrr at ss_cold. The recorded run with four times the switch unit
       (make hrr-wide-switch) gave no figure, because the LO chain does not
       run at ss_cold and 600 MHz. Open with the corners.
   * - F5
     - A model summing weighted conductances reads 55.5 dB where the circuit
       reads far less.
     - breaks model_hrr3
     - Harmonic-balance model of the periodically time-varying network.
     - Not built yet, listed as pending.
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
       runs. The sequencer is not built yet.
   * - 5
     - The band-coverage budget can close at a value that fails the mismatch
       row.
     - The budget's closing rule at ss_cold and 862 MHz is a residual of 0.5
       degree or less. The plain ring was far from either rule.
