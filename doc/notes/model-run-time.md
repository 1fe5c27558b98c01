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

## Fewer oscillator runs

The clean-clone run of `make test` on 2026-12-23 ran six search runs and four band curves at every corner, and two of each were read by nothing that the bench prints. In that run the successive approximation asked only for codes 8 and 4 and then the middle of the chosen quarter and one code beside it. Code 12 is needed only when code 8 lies below 4.80 GHz, and of the two codes beside the middle only one is needed. The outermost curve (band 2 at tt and ss_hot, band 6 at ff_cold) showed that the band can't hold lock, which the band's own search reading and its neighbour's curve already tell.

The search now runs codes 4 and 8 together and then the middle of the quarter beside the code on the side where a straight line through the readings puts 4.80 GHz. Any code that the approximation still lacks is run on its own, so a wrong guess costs a round of runs and never changes the code. A band beyond the outermost band that holds lock is no longer run when its search reading, moved along its neighbour's curve, misses 4.80 GHz by more than 20 MHz at both thresholds. On the clean-clone run's readings that estimate came within 5 MHz of the measured curves, and it missed the target by 40, 42 and 63 MHz at tt, ss_hot and ff_cold. The bench now runs four searches and three curves at each of the three corners.

We ran the bench at tt from the tree before these changes (build/work/model_before_tt) and after them (build/work/model_after_tt), both with signoff sim on the schematic on 2026-12-24 with the machine shared by other work. Every printed figure but the model's speed matched the clean-clone run to the last digit. Runs after the changes at ff_cold (build/work/model_after_ff_cold, 769 CPU seconds, 6.6 minutes) and at ss_hot (build/work/model_after_ss_hot, 668 CPU seconds, 5.6 minutes) did the same, with bands 6 and 2 left out as expected.

| Run | CPU seconds, before | CPU seconds, after |
|---|---|---|
| search, each | | 29 to 30 |
| band curve, each | | 60 to 64 |
| window, loads | | 14, 1 |
| detector and pump | | 119 |
| lock point | | 166 |
| bench in all (signoff and its children) | 954 | 608 |
| wall seconds | 465 | 300 |

The runs left out cost about 120 CPU seconds at the after run's rates (two searches and one curve). The rest of the difference between the two totals is the machine's load, which changed between the two runs. The per-run times of the first run were not logged, since the bench then kept only wall times. Both benches now log the CPU time of every ngspice run at the end of model_steps.log.

The detector and pump run was also tried with a 10 ps step ceiling instead of 5 ps (build/work/det, the clean-clone run's decks by hand). It took half the time points, but the detector gain near lock moved by -1.1 % at tt, -0.13 % at ss_hot and -0.58 % at ff_cold, so the run keeps its 5 ps.

## Long runs

The drift and cold-start runs need every part of the fit (the detector's charge, the filter, the load and leak on vtune, the divider delay, the coefficient, the lines and the pump's range), so they start once the lock-point run is done, beside the model's twins. The runs that feed them (two temperatures of the lock band, the bank step, the line share, and the DC sweeps of the pump and preset) run in the slots that the window and the loads leave free during the lock-point run, and each ended before it. Timings from signoff sims of the model bench at one corner at a time on 2026-12-25, with the logic bench's runs beside them (build/work/model_tt3, model_ss_hot3 and model_ff_cold3, schematic fit, model):

| | tt | ss_hot | ff_cold |
|---|---|---|---|
| Added fit runs, CPU seconds (temperature, step, share, pump and preset) | 42, 9, 42, 1.2 | 41, 14, 54, 1.8 | 59, 11, 48, 4.9 |
| Fit, wall seconds | 212 | 252 | 247 |
| Drift run, wall seconds (1.15 ms of model time) | 232 | 287 | 263 |
| Cold start, wall seconds (520 us) | 114 | 126 | 129 |
| Long runs and twins, CPU seconds | 339 | 401 | 384 |
| Bench, wall seconds | 446 | 541 | 511 |

The drift run sets the added wall time. Its largest time step stays at the deck's 10 ns, since 0.3 ns would bring its edges within 2 ps of a fine-step run at about twice the time (doc/notes/long-loop-edges.md), and only the per-step peak errors, which are printed and not judged, would gain from it.
