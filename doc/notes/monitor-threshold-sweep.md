# Monitor thresholds: a DC sweep loses the hysteresis branch

Every bench that judges something in the tracking window reads the tune monitor's thresholds in its own run (benches/window.py). The first version swept vtune with a DC sweep up from 0.25 vdd to 0.8 vdd and back, expecting each point to start from the one before and so to stay on the comparator's branch. It did not. At tt the up sweep asserted vt_hi at 1.170 V and the down sweep asserted vt_lo at 0.737 V, the release levels rather than the assert levels, so the hysteresis came out with the wrong sign. In a finer sweep (0.1 mV steps over 1.15 to 1.22 V) vt_hi flipped exactly where vtune entered the hysteresis band and then toggled from one point to the next.

## Cause

Inside the band both states of the comparator are valid operating points. ngspice's Newton step fails at some points of the sweep, and the fallback (gmin or source stepping) solves the circuit afresh and lands in either state. From then on the sweep's predictor extrapolates from two points in different states, which throws the next point into the other state again. Neither a larger iteration limit, tighter tolerances, KLU nor switching gmin stepping off changed this.

## Fix

The window deck ramps vtune up and back at 2.5 mV/us, the rate of the monitor bench's threshold run, with Gear integration at 20 ns steps. The capacitances hold each comparator in its state until it really switches. The deck holds only the bias block, the monitor and their loads, so the 620 us ramp costs about 15 s of ngspice. `window.thresholds` refuses a reading whose release lies outside the window, which is what a lost branch shows.

A first version used 100 ns steps. In two of ten mismatch samples at ff_cold (samples 4 and 8 of a pfd_pump run) vt_hi then toggled three times at its rising edge, within 1 us, so the release read 0.15 mV above the assert level and the bench stopped. With 20 ns steps sample 4 shows one edge each way (assert 1.2786 V, release 1.2396 V), as the monitor bench's own note on chatter found for trapezoidal steps.

| Threshold at tt (schematic) | window deck | monitor preset bench |
|---|---|---|
| vt_lo asserts, falling vtune | 0.6999 V | 0.6995 V |
| vt_hi asserts, rising vtune | 1.2063 V | 1.2066 V |
| vt_lo releases, rising vtune | 0.7382 V | 0.7382 V |
| vt_hi releases, falling vtune | 1.1696 V | 1.1696 V |

The window deck's figures (100 ns steps) come from the pfd_pump run build/work/pfd/pp_tt2 and the monitor's from build/work/pfd/mp_tt0.
