# Loop: time step of the pre-runs

The ten-cycle twins start from free-running pre-runs of the whole top level, which set vtune for 4.80 GHz and give the twins their starting state and their reference edges. Each pre-run lasts 32.5 ns, and a bench makes two to five of them one after another. The pre-runs and the twins now both step at 2 ps (see the note on the loop's run time); the comparisons below were made while the twins stepped at 1 ps.

## The trapezoidal rule slows the tank

The trapezoidal rule turns an LC resonance by 2 atan(ωh/2) a step instead of ωh, so a tank integrated at a fixed step h runs slow by about (ωh)²/12. At 4.8 GHz that is 0.36 MHz at 1 ps and 4.5 MHz at 3.5 ps. We ran one pre-run deck of the loop bench (tt, schematic, run build/work/loop/base_tt, its second pre-run) again at 2 and 3.5 ps (build/work/loop/disp).

| Step | Tank frequency from 28 to 32.5 ns | Corrected to a vanishing step | Feedback edge near 29.2 ns |
|---|---|---|---|
| 1 ps | 4800.05 MHz | 4800.41 MHz | |
| 2 ps | 4798.97 MHz | 4800.42 MHz | 29.1959 ns |
| 3.5 ps | 4796.05 MHz | 4800.50 MHz | 29.2134 ns |

The steps stayed at the ceiling for 99.9 % of the run, so the correction of a fixed step holds. Without it a pre-run at 3.5 ps would set vtune about 14 mV high (4 MHz at 293 MHz/V), and its feedback edges would come about 25 ps late by the start of the ten cycles, which the twins would meet as a phase error at their first judged edge. The bench therefore converts each pre-run's frequency to the frequency that a 1 ps run shows, through the same correction that the model bench uses (measure.trapezoidal_frequency), and scales the pre-run's feedback edges by the same ratio before it plans the twins' reference edges. A repeat of a pre-run for an idle detector is compared with the pre-run in its own 3.5 ps terms.

## Comparison with 1 ps pre-runs

We compared the two steps in loop bench runs at tt on 2026-12-23 (schematic, the blocks of the commit that moved the decks into their own module). Both runs made the same fit, so only the pre-runs' step differs. Run build/work/loop/base_tt had 1 ps pre-runs. Run build/work/loop/new_tt had 3.5 ps pre-runs with the correction above, and its twins were finished by hand from the decks that the bench wrote, since signoff stopped the bench at its 60 minute limit.

| Figure | 1 ps pre-runs | 3.5 ps pre-runs | Move | Allowed move |
|---|---|---|---|---|
| pre-runs made | 2 | 2 | | |
| vtune set by the pre-runs | 0.89752 V | 0.89714 V | 0.37 mV | |
| first error of the nominal twin | -2.14 ps | -1.54 ps | 0.60 ps | |
| loop.twin_drift_ps | 4.129 ps | 3.623 ps | 0.506 ps | 0.5 ps |
| loop.model_error_pct | 0.3216 % | 0.3232 % | 0.002 % | 0.5 % |
| loop.cycles_error_ratio | 0.3472 | 0.3474 | | |

The model error holds, but the twin drift moves by just over the 0.5 ps that we allow, because the corrected pre-runs still leave vtune 0.37 mV low (about 0.1 MHz, the residual of the correction in the table above) and the nominal twin's first edge 0.6 ps off. The comparison was not made at ss_hot or ff_cold, so the 3.5 ps step was not taken.


## Pre-runs at 2 ps

At 2 ps the correction leaves 0.01 MHz where 3.5 ps leaves 0.09 MHz (table above), so we took 2 ps for the pre-runs (PRERUN_STEP). We compared a loop bench run at tt with 2 ps pre-runs (signoff sim, schematic, run build/work/loop/p2_tt) with the clean-clone run of `make test` on 2026-12-23, which had 1 ps pre-runs on the same blocks. Both runs made the same fit and the same settling run.

| Figure | 1 ps pre-runs | 2 ps pre-runs | Move |
|---|---|---|---|
| pre-runs made | 2 | 2 | |
| vtune set by the pre-runs (loop.cycles_vtune_v) | 0.89764 V | 0.89755 V | 0.09 mV |
| loop.cycles_offset_mhz | 0.1218 MHz | 0.1236 MHz | 0.002 MHz |
| loop.cycles_error_ratio | 0.42467 | 0.42469 | 0.00002 |
| loop.twin_drift_ps | 4.110 ps | 3.929 ps | 0.18 ps |
| loop.model_error_pct | 0.412 % | 0.400 % | 0.012 % |
| loop.twin_offset_shift_pct | 0.297 % | 0.296 % | 0.001 % |
| loop.twin_ratio_offset | 0.4217 | 0.4217 | |
| loop.cycles_power_mw | 13.008 mW | 13.008 mW | |

The nominal twin's error falls by about 0.4 ps a cycle in both runs, because the pre-runs stop once the tank is within 0.2 MHz of 4.8 GHz and that offset stays in the twins. A pre-run frequency 0.03 MHz apart (0.1 mV of vtune) therefore moves the drift by about 0.2 ps, which is what the two runs show. Each 2 ps pre-run took 80 s at tt in that run, on a machine shared with another bench.

At ss_hot (run build/work/loop/p2_ss_hot against the same clean-clone run) the 2 ps pre-runs set vtune 0.09 mV lower again, and the figures moved as at tt: loop.cycles_error_ratio 0.50488 to 0.50492, loop.twin_drift_ps 3.241 to 3.137 ps, loop.model_error_pct 0.656 to 0.659 % and loop.cycles_power_mw 12.346 mW in both. The comparison has not been made at ff_cold, where the clean-clone run needed five pre-runs.
