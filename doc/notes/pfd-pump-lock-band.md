# Detector and pump bench picked its lock band before the swing had settled

The pfd_pump bench runs the detector and pump at the oscillator's lock point, with the tank's load on vtune, and turns the ripple there into a spur with the oscillator gain at that point. It finds the lock point itself. Two probe bands (4 and 10) run free at the preset of 0.95 V, a band code is predicted from them, and two copies of that band, one of which steps vtune by 0.1 V, give the gain, the frequency below the step and the load on vtune. When the lock voltage lies outside the step, the pair is run again around it.

## Cause

These runs read the frequency from 2 to 5 ns and stepped vtune at 5 ns. The tail's amplitude loop needs about 15 ns to bring the swing to rest, and until then the tank runs with a larger swing and a lower frequency, more so in the higher bands. The probes of the new runs, read over the old window and after 16 ns, show how far off the old readings were (the old runs read the same figures over 2 to 5 ns).

| Corner | Band 4, 2 to 5 ns | Band 4, 16 to 19.5 ns | Band 10, 2 to 5 ns | Band 10, 16 to 19.5 ns |
|---|---|---|---|---|
| tt | 4773.5 MHz | 4812.3 MHz | 5068.7 MHz | 5268.6 MHz |
| ff_cold | 4722.6 MHz | 4770.1 MHz | 4966.1 MHz | 5239.9 MHz |

The probes therefore showed too small a band step, so the bench picked a band one or two codes too high. Its gain then came from the wrong band, read while the swing was still moving.

| Corner | Lock band | Lock voltage | Gain used (MHz/V) | Run |
|---|---|---|---|---|
| tt | 5 | 0.806 V | 288.6 | build/helper_pfd/before_tt |
| ff_cold | 6 | 0.910 V | 367.2 | build/helper_pfd/before_ff_cold |

The oscillator bench finds 4.80 GHz in bands 3 and 4 at tt and in bands 4 and 5 at ff_cold, with band 4 nearest the preset at both (0.91 V at 296 MHz/V and 1.05 V at 311 MHz/V).

## Fix

Every oscillator figure is now read after 16 ns, the settling time that the model bench also uses. The probe runs to 19.5 ns and takes its frequency over the last 3.5 ns. A gain run holds both copies to 19.5 ns, steps the second one then, and reads both from 21 to 24.5 ns. The frequency below the step comes from 16 to 19.5 ns. Both copies still settle alike, so what is left of the settling cancels in the gain and in the load.

The band is predicted with 1/f² running straight with the code, because every code switches one more equal bank unit. A straight line in frequency is off by about a fifth of a step midway between the probes, and by more beyond them, where the step grows. The band's own run then gives its settled frequency at the preset, and if the step that the probes predict would bring a neighbour nearer 4.80 GHz, the neighbour is run as well and the nearer of the two is kept. The bench writes each of these steps to oscillator_steps.log in its run folder.

An oscillator run now takes about one minute, and a corner takes three or four of them. The whole bench took 3.8 min at tt, 4.4 min at ss_hot and 5.1 min at ff_cold (before the change 3.4 min at tt and 2.6 min at ff_cold), one bench at a time.

## Results

Schematic, no mismatch (--samples 0), one run at each corner.

| Figure | tt before | tt after | ff_cold before | ff_cold after | ss_hot after |
|---|---|---|---|---|---|
| Probe band 4 at 0.95 V (MHz) | 4773.5 | 4812.3 | 4722.6 | 4770.1 | 4822.0 |
| Probe band 10 at 0.95 V (MHz) | 5068.7 | 5268.6 | 4966.1 | 5239.9 | 5244.9 |
| Lock band | 5 | 4 | 6 | 4 | 4 |
| Lock voltage (V) | 0.806 | 0.909 | 0.910 | 1.048 | 0.870 |
| Oscillator gain used (MHz/V) | 288.6 | 306.4 | 367.2 | 311.6 | 272.6 |
| Tank load on vtune (fF) | 313.2 | 290.7 | 299.8 | 269.6 | 315.5 |
| Ripple on vtune (uV) | 5410 | 5565 | 4624 | 4810 | 5406 |
| Reference spur (dBc) | -45.68 | -44.91 | -44.94 | -46.03 | -46.18 |
| Static phase error, worst (ps) | 6.01 | 6.13 | 7.81 | 8.00 | 5.56 |
| Zero at the lock point (ps) | -4.06 | -2.57 | -4.57 | -2.69 | -1.97 |
| Detector gain over +-20 ps (uA) | 107.67 | 107.40 | 132.23 | 131.72 | 87.83 |
| Detector gain over +-100 ps (uA) | 109.32 | 109.12 | 134.39 | 134.00 | 89.11 |
| Detector gain error (%) | 10.26 | 10.48 | 7.94 | 8.30 | 13.41 |

The after runs are build/helper_pfd/tt, build/helper_pfd/ff_cold and build/helper_pfd/ss_hot. The band and the gain now agree with the oscillator bench at every corner (band 4 at 0.91, 0.88 and 1.05 V there with 296, 271 and 311 MHz/V). The spur moved by the ratio of the gains and by the ripple at the new lock voltage. It rose by 0.8 dB at tt, which leaves the nominal figure 0.1 dB short of the -45 dBc stretch goal, and fell by 1.1 dB at ff_cold. The zero moved by 1.5 ps at tt and 1.9 ps at ff_cold towards zero, since the detector now runs at the higher lock voltage with the smaller load.

The band's gain run has since become a staircase through the preset and the monitor's thresholds, described in the note on the gain in the window.
