# Monitor: low threshold raised for the weakest detector seed

The least bandwidth of the loop sits at the monitor's low threshold, where the oscillator gain falls off. The model bench judges it with the nominal detector gain, but the pfd_pump bench's mismatch seeds give less gain and their own low threshold sits lower, so the weakest seed crossed over below the specification's 1.2 MHz (Rumelo design review, Review of the repairs, case 40). We now want 5 % over the limit (1.26 MHz) at the worst seed of every corner.

## How the seeds were judged

We used the model's own loop gain with the figures of the clean-clone run of make test at commit 3fe0031 (schematic). For each seed of the pfd_pump bench, the model bench's parameters at that corner (filter as measured, load on vtune, divider and sampling delay, band curves) were taken with the seed's own detector gain near lock (`gain_20_ua`) and its own window (`window_low_v`, `window_high_v`). `model.loop_figures` then gives bandwidth and phase margin at the lock point, at both thresholds and at the extremes inside, for every band that holds 4.80 GHz in that window, exactly as the bench prints them. The step log of the model bench gave the band curves to 0.1 MHz only, which moves a point gain by up to 0.4 %, so it now logs them to 0.1 kHz. The tt and ss_hot figures below use full-resolution curves from the runs of the fix, whose tanks are unchanged, and they reproduce the bench's nominal figures exactly. The ff_cold figures use the 0.1 MHz curves, so they may be off by up to 0.4 %.

| Corner | Detector gain, nominal and least seed | vt_lo, nominal and lowest seed | Least bandwidth, nominal | Least bandwidth, worst seed |
|---|---|---|---|---|
| tt | 118.6, 116.0 uA | 0.699, 0.683 V | 1.419 MHz | 1.322 MHz |
| ss_hot | 97.0, 95.7 uA | 0.665, 0.648 V | 1.249 MHz | 1.178 MHz |
| ff_cold | 143.5, 139.7 uA | 0.734, 0.718 V | 1.464 MHz | 1.368 MHz |

Sample 1 is the worst seed at every corner, because it has both the least detector gain and the lowest vt_lo (about 16 mV under nominal). Every worst figure is band 3 at vt_lo (band 4 at ff_cold). At ss_hot the seeds spread from 95.7 to 100.6 uA in this run. The crossover goes nearly as the product of detector gain and point gain, so ss_hot needed about 7 % more gain at vt_lo.

## Fix

The two low taps of the monitor's ladder moved up by 0.02 vdd, to 0.41 vdd (assert) and 0.43 vdd (release), so the hysteresis stays the same. The segment counts and the ladder's total length are kept, and only the lengths of the groups below and above the low taps changed. The gain rises by about 0.5 MHz/V per mV there, and the extra 33 mV at ss_hot give band 3 about 17 MHz/V more.

A longer filter resistor was the other way out. It raises the tt lock points too, and 4.5 segments would put them at about 2.27 and 2.40 MHz, and the second lies beyond 15 % of the nominal 2 MHz. Flattening the oscillator's gain near vt_lo would mean a new tuning pair and new band curves at every corner.

The window narrows by the same 0.02 vdd, and that has three limits. The window must stay at least 0.4 V at ss_hot. The lock point's move for one bank step must stay at most 0.7 of the window, and 0.7 of 0.449 V is 0.31 V against a step of about 0.26 V. Our own row puts vt_lo at most 0.80 V, and at ff_cold it is now 0.770 V, with the seeds up to about 6 mV higher. A tap at 0.42 vdd would have left only about 5 mV there.

## Figures after the change

Schematic, signoff sim on 2026-12-24.

| Corner | Window (monitor preset bench) | Hysteresis low, high | Least bandwidth, nominal (model bench) | Lock points | Least bandwidth, worst seed (closed form) |
|---|---|---|---|---|---|
| tt | 0.734 to 1.207 V | 39.1, 37.1 mV | 1.562 MHz | 2.04, 2.14 MHz | 1.463 MHz |
| ss_hot | 0.697 to 1.146 V | 37.2, 35.2 mV | 1.364 MHz | 1.90, 1.89 MHz | 1.290 MHz |
| ff_cold | 0.770 to 1.267 V | 41.2, 39.0 mV | 1.611 MHz (closed form) | 2.32, 1.79 MHz | 1.506 MHz |

The least phase margin over the seeds is 67.2° at ss_hot and 65.7° at ff_cold, and the greatest bandwidth over the seeds is 2.47 MHz at ff_cold. The model bench at ss_hot and tt read 67.5° and 67.6° at least and 2.03 and 2.25 MHz at most, as before. We ran no model bench at ff_cold, so its row is the closed form on the clean-clone run's curves with the window of the monitor preset bench.

The rows of the monitor, monitor preset and monitor tank benches were met at all three corners. The monitor's supply power is 0.119, 0.093 and 0.153 mW at tt, ss_hot and ff_cold, as before, because the ladder's length did not change. The vco bench at ss_hot, where the step row was closest to its limit, read a move of 0.245 V for one bank step, 0.545 of the window (0.534 before), and at ff_cold 0.250 V, 0.504 of the window (0.49 before). Every other row of that bench was met at both corners. At 1.71 V the window is 0.449 V at tt and 0.450 V at ff_cold too (monitor preset bench with the supply moved).

The seeds' windows after the change are estimates. We moved each seed's vt_lo by the nominal move at its corner (33, 35 and 36 mV at ss_hot, tt and ff_cold), which assumes that the comparator offsets stay as they were. Moved that way, the narrowest seed window at ss_hot is 0.442 V (sample 5). The per-seed bandwidth rows of the pfd_pump bench judge the seeds directly in the next CI run.

## Run time

The change adds no device and no run to any bench, so it adds no time. In our runs, one bench at a time on a quiet machine, the model bench took 3.7 minutes of wall time and 6.7 CPU-minutes at ss_hot and at tt with two ngspice runs at once, the vco bench 9.1 and 10.3 minutes (17.8 and 20.0 CPU-minutes) at ss_hot and ff_cold, the monitor preset bench 0.7 to 0.8 minutes, the monitor bench 0.2 minutes and the monitor tank bench 1.1 to 1.5 minutes a corner.
