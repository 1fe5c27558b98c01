# Model bench: run time

The model bench took 11 minutes a corner in the clean-clone run of `make test` on 2026-12-22, on a fully loaded machine. Nearly all of it is ngspice on the oscillator. Every oscillator run spends its first 28 ns letting the tail's amplitude loop settle (see the note on the band search), and then the search reads 4.5 ns, a band curve eight 3.5 ns levels and the lock-point run 20 ns more. A profile of one run at tt with two runs at a time (schematic, 2026-12-23) gave:

| Part | Runs | ngspice time each | Bench time |
|---|---|---|---|
| Band search | 6 of 32.5 ns at 2 ps | 35 to 40 s | 2.6 min |
| Band curves | 5 of 56 ns at 2 ps | 60 to 70 s | 3.6 min |
| Lock point, detector and pump, filter | 48 ns with the divider chain at 2 ps, the charge run, one AC run | 143 s, 81 s, 3 s | 2.4 min |
| Model twins | 2 behavioural runs | under 1 s | |

## Changes

The search and the curves now step at 4 ps instead of 2 ps, which is still 52 steps a cycle at 4.8 GHz. At a fixed step the trapezoidal rule turns a resonance by 2 atan(ωh/2) a step instead of ωh, so every frequency reads low by a known amount, 1.5 MHz at 2 ps and 5.8 MHz at 4 ps near 4.8 GHz. The bench corrects each search and curve reading for its step (`measure.trapezoidal_frequency`). We checked this on bands 3 and 4 at tt at 2, 3 and 4 ps. Uncorrected, the 4 ps curves read 3.8 to 4.6 MHz below the 2 ps ones. Corrected, the two agree within 0.2 MHz at every point and the gains within 0.1 %. The correction itself moves every reading 1.5 MHz up from the 2 ps figures of before, which moves the lock point at tt from 0.904 to 0.898 V.

The lock-point run stays at 2 ps. At 4 ps its divider delay (708.3 against 707.9 ps), reference buffer delay (141.3 against 141.2 ps) and tank capacitance on vtune (317 against 319 fF) hardly moved, but the tank's mean draw on vtune read 25 nA against 10 nA. Splitting it into a run of the tank alone and a shorter run with the divider chain did not pay either. The draw read 15 nA without the chain, and the divider delay 703.0 ps one reference period after the swing had settled, against 707.9 ps at the end of the ramps.

The curves run the searched band and its two neighbours first. The bands further out are then measured beside the lock-point run, the detector and pump run and the filter's AC run, and only on a side where the outer band still holds lock. Before, the bench ran the searched band and two neighbours on each side before anything else. At tt this saves one curve and one round of runs.

The bench now also runs the tune monitor's threshold deck (about 3 s) beside the search.

## Result

With these changes the bench ran in 6.8 minutes at tt with two runs at a time while the machine carried a load of about 10 on its 8 cores (schematic, 2026-12-23, five filter segments). The search took 2.2 minutes, the first curves 1.6 and the lock-point runs 3.0, and the lock-point run at 2 ps is now the longest single run. CI runs the bench with three runs at a time.
