# Loop: run time of the transistor runs

The whole loop on transistors is about 660 devices and 2900 circuit equations. With ngspice's default sparse solver a 1 ps step cost about 7.5 ms at tt (three Newton iterations a step), so the two ten-cycle runs alone, 70 ns each, took over 15 minutes and the bench as first written ran past its 20 minute budget.

We now set `.option klu` in every deck of the loop bench. On a 1.5 ns slice of the pre-run the transient went from 11.5 s to 7.1 s with the same 1517 time points and the same iteration count. Device bypass (`bypass=1`) saved another 13%, but at ff_cold it left an operating point that needed gmin stepping with 1.4 mA flowing from a forced vtune into a tank that draws 1.4 pA without it, so bypass is not used. The pre-runs were also cut to 7.5 ns (3 ns of start-up and 4.5 ns of frequency measurement, enough for one divider edge), and feedback edges after a pre-run are extrapolated from its last edge and its measured frequency, so that no pre-run has to wait for a second divider edge.

A clean-clone run of `make test` on 2026-12-22 took 79 minutes on 8 cores, with about 33 minutes a corner for the loop bench and 37 for a second bench that repeated the loop bench's fit, pre-runs and twins at tt for the twins' offset check. That check now runs inside the loop bench at tt, and the second bench is gone. In run build/work/loop/new_tt (tt, schematic, twins finished by hand from the bench's decks) the twins with vtune 5 mV off moved the correction by 0.32 % of the step (loop.twin_offset_shift_pct, at most 5 %), with an error ratio of 0.344 against 0.347 for the nominal twins.

## Where the time goes

One loop bench run at tt (schematic, run build/work/loop/base_tt, two ngspice runs at a time on a machine loaded with about 5 to 10 other runs) took 35 minutes from its first file to its last. A second run on the same blocks with the offset twins, the stress runs and 3.5 ps pre-runs (build/work/loop/new_tt, load 10 to 12) was stopped by signoff's 60 minute limit while its last three twins waited for a slot.

| Run | Steps | Minutes each, base run | Minutes each, second run |
|---|---|---|---|
| fit (search, band curves, lock point, detector, loads) | | 8 | 10.5 |
| pre-run, 32.5 ns, two in each run | 1 ps / 3.5 ps | 4.2 and 4.6 | 2.0 and 2.0 |
| settling run, 6 us | 5 ps near the judged edges | 13.0 | 23.0 |
| twin, 96 ns, two (four at tt) | 1 ps | 14.1 and 14.3 | 10.0 |
| stress pre-run, 35 ns | 3.5 ps | | 2.5 |
| stress run, 428 ns, two | 3.5 ps | | 24.8 and 15.0 |

The twins and the stress runs now hold most of the transistor time. The stress runs wait about 225 ns for the pump's own ready after its enable, and the twins spend 28 of their 96 ns on the tank's start at 1 ps. With two runs at a time the bench takes about 70 minutes at tt and about 50 at the other corners, and with more slots it is bounded by the fit and one twin after the pre-runs (about 35 minutes at tt). It is therefore still over its 20 minute aim at every corner.

## Run alone at tt

Run build/work/loop/p2_tt (signoff sim at tt, schematic, 2 ps pre-runs, three ngspice runs at a time, with one other bench on the machine) took 24 minutes from its first file to its last, and its ngspice runs summed to 51 CPU minutes.

| Run | Minutes |
|---|---|
| fit (window, six searches, four curves, loads, detector, lock point), 3 slots | 3.0 wall, 7.3 summed |
| settling run, 6 us | 9.5 |
| pre-runs, 2 ps, two | 1.3 and 1.4 |
| twins, 1 ps | 8.1 and 7.9 |
| offset twins at tt, 1 ps | 7.5 and 7.6 |

The twins hold 31 of the 51 CPU minutes at tt and 16 of about 36 at the other corners. The same runs took 2.2 (twins) to 6.9 (band curves) times as long in the clean-clone run of `make test`, whose load set much of its 70 minutes a corner.

## Settling run

The settling run's time goes into the judged microsecond rather than its length. A 3.5 us copy of the clean-clone run's tt deck (build/work/loop/set35) took 265 000 time points, of which 213 000 lie in its last microsecond, and the 6 us run took 314 000. Each breakpoint of the 5 ps grid starts a new step at a tenth of the grid spacing, so the grid costs about four time points for every 5 ps. The blocks cost 1.7 ms a time point against 4.8 ms for the whole top level. The 3.5 us run held 8.75 ps over its last microsecond against 8.19 ps over the last microsecond of the 6 us run, with the same settling time (1.175 us) and lowest vtune (0.858 V), so the run keeps its 6 us.

## Twins at 2 ps

The bench's pre-runs and twins were run at 2 ps on the clean-clone run's tt fit by a scratch script (build/work/loop/c22, the bench's own functions). Each twin took about 3.8 minutes against 8 at 1 ps, but the figures moved by more than their last digit.

| Figure | Twins at 1 ps (clean-clone run) | Twins at 2 ps |
|---|---|---|
| loop.cycles_error_ratio | 0.4247 | 0.4234 |
| loop.twin_drift_ps | 4.11 ps | 4.32 ps |
| loop.model_error_pct | 0.41 % | 0.49 % |
| loop.twin_offset_shift_pct | 0.297 % | 0.313 % |
| loop.cycles_vtune_v | 0.8976 V | 0.9013 V |
| loop.cycles_power_mw | 13.01 mW | 13.01 mW |

The vtune of the 2 ps twins lies 3.6 mV high because the tank runs 1.1 MHz slower at 2 ps than at 1 ps. That first comparison was made at tt alone, so the twins then kept 1 ps.

We then ran the loop bench with 2 ps twins at all three corners (signoff sim, schematic, run build/work/lead/twin2, 2026-12-23, on a machine loaded with about twelve ngspice runs). The pre-runs and the twins now step alike, so the pre-runs' frequency needs no correction. Against 1 ps twins on the same blocks (tt: signoff sim build/work/lead/loop-tt of the same day; ss_hot and ff_cold: the clean-clone run of `make test` on 2026-12-23) every figure moved by less than the 0.5 ps of drift and 0.5 % of model error that we allow.

| Figure | tt, 1 ps / 2 ps | ss_hot, 1 ps / 2 ps | ff_cold, 1 ps / 2 ps |
|---|---|---|---|
| loop.twin_drift_ps | 3.93 / 4.33 | 3.12 / 3.42 | 4.80 / 4.85 |
| loop.model_error_pct | 0.41 / 0.51 | 0.64 / 0.65 | 0.49 / 0.52 |
| loop.cycles_error_ratio | 0.4247 / 0.4234 | 0.505 / 0.5031 | 0.364 / 0.3641 |
| loop.twin_offset_shift_pct | 0.296 / 0.313 | | |
| loop.cycles_power_mw | 13.01 / 13.01 | 12.35 / 12.34 | 14.46 / 14.46 |

Each of the 32 cycle counts stayed 32. The twins therefore step at 2 ps (TWIN_STEP), which halves their time, and at tt the offset twins run beside the nominal ones and the settling run instead of waiting for a slot.

The same run tried the settling run at 4 us instead of 6. At ss_hot its held error over the last microsecond read 6.07 ps against 5.4 ps over the last microsecond of 6 us, a move of 0.7 ps, and the run costs little less, because its time goes into the judged microsecond. The settling run keeps its 6 us.

## Pre-runs that repeat themselves at ff_cold

At ff_cold the bench made five pre-runs, the most that it allows, in every run so far. In run build/work/lead/twin2 the second pre-run started vtune at 1.03772 V and the third to the fifth at 1.03766 V, within 0.4 uV of each other, and the twins took 1.03766 V, 0.29 MHz above 4.80 GHz. Each Newton step starts from the mean of vtune over the pre-run's window, which at ff_cold lies about 1 mV from the value that the pre-run starts with, so the steps come to rest about 0.3 MHz off and never meet the 0.2 MHz that ends the search. The last two pre-runs repeated the third, and under CI's load each pre-run takes four to five minutes on the bench's longest chain.

The search now also ends when the next step would move vtune by less than 50 uV from the last pre-run's start (PRERUN_LEAST). At ff_cold that ends it after the third pre-run, whose start the twins took before. At tt and ss_hot the search ends on the 0.2 MHz after its second pre-run, as before. A loop bench run at ff_cold with the new rule (signoff sim, schematic, run build/work/lead/stall-ff, 2026-12-23) made three pre-runs, and its twins' phase errors matched those of the fresh-clone run of `.ci/run` at commit 4ebde16, which made five, within 0.002 ps at every edge, with the twin difference the same to 0.0001 ps. The offset of the steps' resting point itself is not mended yet, since that would move the twins' vtune at every corner.

## Fewer fit runs and a coarser grid in the settling run

The loop bench's judged figures read the fit through the searched band's curve, the lock point's runs, the detector charge, the loads, the window and the search alone. The curves of the other bands only fed the model's bandwidth and margin rows, which the model bench judges, so the loop bench now runs the curve of its own band and no other. It also takes the model bench's shorter search (four runs where it took six, see the note on the model bench's run time). Against the clean-clone run of `make test` on 2026-12-23 this leaves out two searches and three curves at every corner, about 250 CPU seconds at the rates of a model bench run at tt on 2026-12-24 (30 s a search, 62 s a curve). The loop bench now prints the bandwidth and margin of its own band only.

The settling run's grid was rerun by hand on the clean-clone run's settling decks at each corner, with nothing else changed (build/work/set). A 10 ps grid instead of 5 ps cut the time points by 31 %, and a 5 ps grid over a narrower span (-0.05 to 1.0 ns around each edge) cut them by 19 %.

| Figure | Corner | 5 ps, -0.3 to 1.2 ns | 10 ps, -0.3 to 1.2 ns | 5 ps, -0.05 to 1.0 ns |
|---|---|---|---|---|
| loop.settling_error_ps | tt | 8.235 | 8.133 | 8.194 |
| | ss_hot | 5.462 | 5.013 | 0.810 |
| | ff_cold | 3.266 | 3.258 | stopped |
| loop.settling_mean_ps | tt | -8.235 | -8.133 | -8.194 |
| | ss_hot | -5.110 | -4.658 | +0.097 |
| | ff_cold | -3.266 | -3.258 | |
| time points | tt | 313 766 | 215 678 | 254 952 |
| | ss_hot | 309 296 | 211 166 | 250 424 |
| | ff_cold | 323 690 | 225 575 | |
| CPU seconds | tt | | 888 | 976 |
| | ss_hot | | 852 | 941 |
| | ff_cold | | 1135 | |

The settling time and the lowest vtune did not move at any corner. The narrower span moved the held error at ss_hot by 4.7 ps, so the pump's tails beyond 1.0 ns (or the steps before the edge) still matter there, and that span was dropped. The 10 ps grid keeps every figure within 0.45 ps, so FINE_STEP is now 10 ps. The margin is small at ss_hot, and a later change of the pump or the filter should check this figure against a 5 ps run. The 5 ps decks were not rerun under the same load, so their CPU time is not in the table. By the time points the 10 ps grid saves about a third of the run.

We then ran the whole loop bench with these changes at ss_hot (signoff sim, schematic, run build/work/loop_after_ss_hot, 2026-12-24, the machine shared by other work). Against the clean-clone run every printed figure of its own band, the twins and the model comparison came out the same to the last digit. The settling run read 5.013 ps held and -4.658 ps mean, as the hand run of its deck did. The rows of band 3 are no longer printed, and loop.settling_step_ps now reads 5.23 ps against 2.61 ps, since the grid is twice as coarse.

| Run | CPU seconds |
|---|---|
| four searches | 116 |
| curve of band 4 | 69 |
| window, loads | 16 |
| detector and pump | 146 |
| lock point | 169 |
| pre-runs, two | 168 and 138 |
| settling run | 653 |
| twins, two | 485 and 548 |
| every run | 2507 |

The bench took 19.5 minutes from start to end with three runs at a time. We did not run the bench before the changes at the same load. From the time points and the runs left out, the same bench would have needed about 3060 CPU seconds (250 more for the fit and about 300 more for the settling run), so the cut is about 18 % of the bench at ss_hot. The twins and the settling run now hold 67 % of it.

A second whole run at ff_cold (build/work/loop_after_ff_cold) read 3.257 ps held against 3.266 ps, with the rows of band 5 no longer printed. Its twins moved by at most 0.001 ps and 0.0001 of the error ratio against the clean-clone run, which made five pre-runs there where the bench now makes three. Its runs summed to 3401 CPU seconds (settling run 968, twins 558 and 582, pre-runs 213, 210 and 280) in 27.7 minutes on the shared machine.

## The first pre-run beside the fit

In the fresh-clone run of `.ci/run` at commit 82573a2 on a quiet machine (2026-12-24, 56 minutes) the loop bench at ff_cold ended the specification's rows at 46.8 minutes, 22.6 minutes after it started. Its longest chain was the fit (two search rounds, the band curve and the lock-point run), three pre-runs one after the other and the twins. The first pre-run starts vtune and every filter node at the lock point that the band curve gives, and it needs nothing else of the fit, so it now runs beside the lock-point, detector, load and window runs, with one more ngspice slot for the bench. The later pre-runs still wait for the whole fit, since their start takes the dip from the filter and the tank's load on vtune.

A run of the bench at ff_cold with this change (signoff sim, schematic, build/work/loop_prerun_ff, 2026-12-24, beside one other ngspice run) wrote every deck as the fresh-clone run did and printed every figure the same to the last digit, but for loop.model_speed_ratio, which reads the machine's speed. The first pre-run started 2 s after the lock-point run and ended 12 s after it, so the second pre-run started about 110 s earlier than it would have. The bench took 15.4 minutes from its first file to its last.

| Run at ff_cold | CPU seconds |
|---|---|
| four searches | 98 |
| curve of band 4 | 38 |
| lock-point run beside the first pre-run | 110 and 123 |
| second and third pre-runs | 111 and 131 |
| twins | 379 and 392 |
| settling run, beside the pre-runs and twins | 704 |

In the fresh-clone run of `.ci/run` at commit 3fe0031 on the same quiet machine the bench again took 23.1 minutes at ff_cold and ended the specification's rows at 47.4 minutes. The first pre-run ran beside the lock-point run as planned, but between 24 and 32 minutes the three model bench runs and the loop bench's other corners kept about twenty ngspice runs on the 8 cores, and the lock-point run took 299 s of wall time against 210 s at 82573a2. The fit's stage with the first pre-run therefore took about as long as the lock-point run and the first pre-run had taken one after the other, and the gain is lost while the machine is that full. It returns wherever the bench runs with cores to spare, as in the signoff sim above.
