# Design failures

## Corrector latched while the ring ran
The first corrector (set A 4/8 um at 0.4 um, set C 1/2 um) held c0 to c2 low and c4 to c6 high while the ring oscillated rail to rail. Set A's network has a loop gain of about 1.4 for a static one-turn pattern, and a weak set C could not drag it round. A stronger set B did not help, because it reinforces that pattern. Fix: set C raised to 1.5/3 um and set A shortened to 0.26 um, so that the corrector follows an exact drive at 862 MHz. The start-up bench now requires the corrector outputs to swing.

## Corrector lost at ss_cold and 862 MHz
Driven alone at ss_cold and 862 MHz, the chosen corrector does not follow even an exact eight-phase drive. Its nodes are too slow there. Open.

## Plain ring too far off over the corners
Band 1 of the plain ring ran at 1.02 GHz at ss_cold and 2.25 GHz at ff_hot, and some band and corner points did not start from a kick. Fix: the LO-tracking switched-capacitor bias of the plan.

## Tracking ring delay-limited at 862 MHz
The first starved ring (stage current twice a 65 fF switched-capacitor reference, 20 fF cap_cmim a node) kept its stage delay near 190 ps however much current the band trim gave it, so it could not reach 45 degrees a stage at 862 MHz. Twice-wider stages no longer starved at all (the delay stayed near 110 ps from 470 to 862 MHz). Fix at the typical corner from 470 to 690 MHz: the first ring with band trims of 1.3 and 1.6 times. Open at 862 MHz.

## Ring stayed in its common-mode state after the supply ramp
With the LO at rest, the ring came up from the supply ramp with r_k equal to r_(k+4) and stayed there for the whole 110 ns. A deck started symmetrically has no differential component to grow, so the start-up bench now adds the 25 ohm legs' thermal noise as seeded gaussian steps. Even then the differential mode grew with a time constant of about 40 ns, because the always-on current that biases the ring at rest was only a few microamperes. Fix: the always-on device five times wider (1.5 um at 6 um), which gives 41 ns from the ramp at tt.
