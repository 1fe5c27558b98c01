# Rumelo

Rumelo is a 4.80 GHz integer-N charge-pump PLL on SKY130. It is the sampling clock of the high-speed ADC on our mixed-signal chip, and multiplies a 150 MHz reference by a fixed 32 with a nominal loop bandwidth of 2 MHz, from one 1.8 V supply over -40 to 125 °C.

The oscillator has no varactor and no MIM capacitor in its tank. Every farad of tank capacitance comes from MOS devices: a cross-coupled nfet_01v8_lvt pair with a tail source, two pairs of tuning transistors across the tank for the fine range (0.5 to 1.3 V on vtune), and a thermometer bank of 15 switched LVT units for the coarse steps. The coil, 1.16 nH a half, is a pi model with a Q of 10 at 27 °C and sits outside the tank.

```
 ref 150 MHz ─► kit buffer ─► PFD ─up/dn─► charge pump ─► loop filter ─ vtune ─┬─► tank + coil ─► cml_out ─► ADC (100 fF a side)
                               ▲                                              │        │
                               │                 tune_preset (preset) ──────► │        └─► vco_buf ─► tspc ÷2 ÷2 ÷2 ─► div4 ─┐
                               │                 tune_monitor ─► vt_hi, vt_lo │                                             │
                               └──────────────────────── fb 150 MHz ◄─────────┼─────────────────────────────────────────────┘
 band[3:0] ─► bank_driver ─► 15 unit lines ─► tank
 bias (beta multiplier and Vgs/R) ─► tail, buffers, pump, monitor, bank driver
```

## Results

Figures come from the schematic, with estimated wire loads, at the corners tt (27 °C, 1.8 V), ss_hot (125 °C, 1.71 V, high R and C) and ff_cold (-40 °C, 1.89 V, low R and C). The tank is not drawn yet, so no figure comes from an extracted layout. Model figures come from the behavioural loop that the model bench fits to the blocks at the same corner. The Run column names the run that made each figure. "make test" is the last run of `.ci/run` on a fresh clone of main with an empty HOME, on a quiet machine on 2026-12-24 at commit 3fe0031 (see Time in CI). Every figure in these tables came out as in the run before it at commit b794a0f. The pump bench's DC sweep figures moved in their last digits only, below what the tables print (doc/notes/pump-dc-sweeps.md). "signoff sim" is a run of that bench alone at that corner. Figures of the NQS bench come from a signoff sim of `benches/stress.toml` at each corner on 2026-12-24 (`make stress`), on the present circuits. Figures of the power_up bench come from a signoff sim of that bench alone at each corner on 2026-12-24, with the bank driver that holds arrived lines at the on level in both directions and clears ready on a lost supply.

| Loop figure | tt | ss_hot | ff_cold | Specification | Run |
|---|---|---|---|---|---|
| Bandwidth (open-loop unity-gain crossover) over the bands that hold lock and the tracking window | 1.57 to 2.26 MHz | 1.37 to 2.04 MHz | 1.62 to 2.42 MHz | 1.2 to 3 MHz | model bench, clean-clone run of make test at 74b2435 on 2026-12-24 (model) |
| Bandwidth at the lock points | 2.09 MHz (band 3), 2.11 MHz (band 4) | 1.95, 1.82 MHz | 2.32 MHz (band 4), 1.72 MHz (band 5) | 2.0 MHz nominal | model bench, clean-clone run of make test at 74b2435 on 2026-12-24 (model) |
| Least bandwidth at the worst of the pfd_pump bench's 10 seeds | 1.49 MHz | 1.30 MHz | 1.52 MHz | our aim, at least 1.26 MHz | pfd_pump bench through the model's loop gain, the same run (schematic) |
| Closed-loop -3 dB and peaking at the lock points | 3.08 MHz, 1.04 dB; 3.12 MHz, 1.03 dB | 2.94 MHz, 0.87 dB; 2.71 MHz, 0.91 dB | 3.40 MHz, 1.21 dB; 2.45 MHz, 1.52 dB | printed only | model bench, clean-clone run of make test at 74b2435 on 2026-12-24 (model) |
| Phase margin, least | 67.5° | 67.3° | 66.2° | at least 55° | model bench, clean-clone run of make test at 74b2435 on 2026-12-24 (model) |
| Bandwidth from each seed's own detector gain, window and point gains, least to greatest over the seeds | 1.49 to 2.35 MHz | 1.30 to 2.08 MHz | 1.52 to 2.44 MHz | our own rows, 1.2 to 3 MHz | pfd_pump bench through the model's loop gain, clean-clone run of make test at 74b2435 (schematic) |
| Phase margin over the seeds, least | 67.3° | 67.3° | 65.5° | our own row, at least 55° | the same run |
| Detector and pump gain near lock, model bench against pfd_pump bench (one method) | 118.6 and 118.8 uA | 97.0 and 97.2 uA | 143.5 and 143.6 uA | within 2 % of each other | model bench, make test; pfd_pump bench's nominal run, signoff sim of the day before the charge run's reset |
| Settling time after a 1 ns feedback error, to within 50 ps | 1.22 us | 1.58 us | 0.82 us | at most 5 us | loop bench, make test: settling run (transistor detector, pump, filter, bias, preset and monitor; behavioural oscillator and dividers) |
| Phase error held over the last 1 us | 8.3 ps | 5.5 ps | 3.8 ps | at most 25 ps | settling run |
| Lowest vtune after the pump is enabled | 0.83 V | 0.79 V | 0.92 V | our own row, at least 0.5 V | settling run |
| Oscillator cycles in each of ten feedback cycles | 32, all ten | 32, all ten | 32, all ten | exactly 32 | ten-cycle run, every block as transistors |
| Twin difference at the tenth reference edge over the first | 0.432 | 0.519 | 0.364 | 0 to 0.9 | ten-cycle run, twins at 2 ps |
| Drift of the nominal twin over the ten cycles | 4.45 ps | 2.98 ps | 4.90 ps | our own row, at most 6 ps | ten-cycle run |
| Largest difference of the model's correction from the transistors' | 0.64 % | 0.41 % | 0.52 % | at most 20 % | ten-cycle runs against the model |
| Supply power in lock | 13.1 mW | 12.4 mW | 14.5 mW | at most 36 mW (tt) | ten-cycle run |
| Move of the twins' correction with vtune 5 mV off the pre-run's value | 0.33 % | | | our own row, at most 5 % | ten-cycle runs at tt |

The loop bench's figures at tt and ff_cold come from the clean-clone run of make test at 74b2435, and those at ss_hot from a signoff sim of the loop bench at ss_hot on 2026-12-24 with the twins' rerun, since that run's twins at ss_hot stopped on too small a time step (doc/notes/loop-twins-time-step.md); all on the schematic.

### Drift and cold start

The model bench runs two long runs on the long-run loop with the logic of rtl/ through d_cosim, fed with the corner's fit. The figures below come from the clean-clone run of make test at 25e334d on 2026-12-25 (schematic fit, model), with the sequencer's 30 us wait before it closes the loop on a band that the lines do not hold yet; signoff sims of the model bench at each corner on the same code printed the same figures.

| Figure | tt | ss_hot | ff_cold | Specification |
|---|---|---|---|---|
| Loss-of-lock flags while the temperature sweeps -40 to 125 C and back | 0 | 0 | 0 | none |
| Bank steps that land in that sweep | 3 (2 to 3, 3 to 4, 4 to 3) | 5 (0 to 1, 1 to 2, 2 to 3, 3 to 2, 2 to 1) | 1 (4 to 5) | at least 1 |
| Peak detector error after each step | 78.6, 83.2, 110.7 ps | 52.5, 54.6, 55.9, 111.7, 109.5 ps | 89.7 ps | printed only |
| Band at the start of the sweep and its lock point at -40 C | 2, 1.093 V | 0, 1.024 V | 4, 1.026 V | |
| Lock time from reset through the band search | 242.0 us | 242.0 us | 242.0 us | our own row, at most 500 us |
| Bands tried by the search, then the band that closes the loop | 8, 4, 2, 3, then 4 | 8, 4, 2, 3, then 4 | 8, 4, 6, 5, then 4 | |
| Oscillator's temperature coefficient at the lock point | -0.938 MHz/C | -1.064 MHz/C | -0.864 MHz/C | printed only |
| Bank line on and off levels | 0.722, 1.800 V | 0.687, 1.710 V | 0.749, 1.890 V | printed only |
| Full-swing time of a line going off and going on | 9.12, 6.07 us | 14.49, 7.89 us | 6.41, 4.42 us | printed only |
| One unit's frequency step, and its share at the middle of the line's swing | 66.9 MHz, 0.544 | 61.9 MHz, 0.519 | 71.0 MHz, 0.538 | printed only |
| vtune at which vt_lo and vt_hi release | 0.773, 1.170 V | 0.735, 1.111 V | 0.811, 1.228 V | printed only |
| Pump's floor and ceiling, preset's level and resistance | 0.460, 1.734 V; 0.955 V, 50.0 kOhm | 0.469, 1.639 V; 0.906 V, 60.8 kOhm | 0.469, 1.828 V; 1.003 V, 41.0 kOhm | printed only |

The lock time is the same at every corner because the loop acquires within the first lock window: the search's four trials take a fixed number of logic cycles (30 us of bank wait and 1024 reference cycles each), the nearest trial's band gets another 30 us for its lines, the loop closes at 187.4 us and lock is declared at the end of the fourth window of 2048 reference cycles. The drift run forces its band with the tracker on and locks at 84.9 us at every corner. At ff_cold the band that starts the sweep has its lock point 241 mV below vt_hi, since the band below it locks above the window at -40 C, so the sweep lands one step only. The peak detector errors come from a run whose largest time step is 10 ns, which keeps the feedback edges within about 10 ps of a fine-step run while a line slews (doc/notes/long-loop-edges.md).

The model bench reads the tune monitor's thresholds in its own run and takes the oscillator's point gain from a spline of each band curve at both thresholds and at the lock point. The monitor's low threshold was raised from 0.39 to 0.41 vdd (release 0.43 vdd) so that the pfd_pump bench's weakest detector seed still crosses over 5 % above the specification's 1.2 MHz (doc/notes/monitor-low-threshold.md). In the clean-clone run at 74b2435 the least bandwidth at nominal is 1.373 MHz at ss_hot and the worst seed's is 1.303 MHz at ss_hot sample 1, against 1.249 and 1.175 MHz with the threshold at 0.39 vdd.

The pfd_pump bench judges the same loop gain at each of its seeds, with the seed's own detector gain near lock, its own thresholds, the point gains of every band that holds 4.80 GHz between them (read from one oscillator copy stepped on both sides of each level, since two copies carry their own mismatch), the divider delay from the lock band's deck and the filter and vtune loads from the model bench's AC run.

| Block figure | tt | ss_hot | ff_cold | Specification | Run |
|---|---|---|---|---|---|
| Static phase error, worst of 10 seeds | 12.4 ps | 11.5 ps | 8.5 ps | at most 25 ps | pfd_pump bench, make test |
| Reference spur with the greatest oscillator gain in the window, worst of 10 seeds | -44.6 dBc | -45.4 dBc | -46.3 dBc | at most -40 dBc (-45 stretch) | pfd_pump bench, clean-clone run of make test at 74b2435 (schematic) |
| Detector and pump gain error against the DC pump current, worst of 10 seeds | 6.5 % | 8.7 % | 5.4 % | our own row, within 15 % | pfd_pump bench, make test |
| Pump up/down mismatch over 0.5 to 1.3 V, worst of 10 seeds | 1.72 % | 1.74 % | 1.80 % | at most 3 % | pump bench, make test |
| Pump floor with dn held on, least of 10 seeds | 0.416 V | 0.421 V | 0.416 V | our own row, at least 0.4 V | pump bench, make test |
| Lowest output with dn held 1 us from 1.0 V (lost reference), least of 10 seeds | 0.413 V | 0.418 V | 0.413 V | our own row, at least 0.4 V | pump bench, make test |
| Lowest output with 3.4 ns dn pulses from the enable (feedback 3 ns early), least of 10 seeds | 0.462 V | 0.462 V | 0.469 V | our own row, at least 0.4 V | pump bench, make test |
| Lowest and highest band frequency | 4483 to 5927 MHz | 4507 to 5838 MHz | 4444 to 5930 MHz | 4800 MHz inside | vco bench, make test |
| Overlap of adjacent bands, least | 185 % | 191 % | 169 % | at least 30 % of a step | vco bench, make test |
| Oscillator gain at the lock point, for each band that holds lock | 273 MHz/V (band 3), 295 MHz/V (band 4) | 265 MHz/V (band 3), 271 MHz/V (band 4) | 311 MHz/V (band 4), 245 MHz/V (band 5) | | vco bench, make test |
| Least over greatest local gain over 0.7 to 1.2 V, least band | 0.74 | 0.78 | 0.64 | our own row, at least 0.5 | vco bench, make test |
| Supply pushing at DC (vtune held) and for 10 MHz on vdd (vtune held by the filter), and the latter over the lock-point gain | -537 and +27 MHz/V, 0.09 | -553 and +38 MHz/V, 0.14 | -450 and +24 MHz/V, 0.08 | our own row, at most 0.5 | vco bench, make test |
| Lines that move in a one-unit step (7 to 8, 8 to 7, 3 to 4, 4 to 3) | 1 in each | 1 in each | 1 in each | our own row, exactly 1 | vco bench, make test |
| Lock point's move for one bank step as the tracker makes it, over the monitor's window | 0.50 | 0.54 | 0.50 | our own row, at most 0.7 | vco bench, clean-clone run of make test at 74b2435 (schematic) |
| Tune monitor: vtune at which vt_lo and vt_hi assert (0.41 and 0.67 vdd), and the window between | 0.734, 1.207 V; 0.473 V | 0.697, 1.146 V; 0.449 V | 0.770, 1.267 V; 0.497 V | our own rows: 0.62 to 0.80 V, 1.1 to 1.3 V, window at least 0.4 V | monitor_preset bench, signoff sim |
| Peak gate voltage of the tuning devices, with the pump at its floor | 1.73 V | 1.63 V | 1.82 V | our own row, at most 1.95 V | vco bench, make test |
| Start-up margin of the tail | 3.21 | 2.28 | 3.77 | our own row, at least 2 | vco bench, make test |
| Start-up margin with the tank's MOS capacitors on NQS models, least over bands and vtune | 3.00 | 2.13 | 3.52 | our own row, at least 2 | vco_nqs bench (make stress) |
| Time from the supply at 1.71 V to ready, from a supply ramp of 100 ns and 2 us | 6.41, 6.07 us | 8.56, 8.12 us | 4.59, 4.36 us | printed only, the sequencer's time-out is 100 us | power_up bench (make stress), signoff sim at each corner on 2026-12-24 with the final bank driver (schematic) |
| Peak oxide voltage from a supply ramp of 100 ns and 2 us: pair, tuning devices, bank units | 0.96, 1.19, 1.25 V | 1.03, 1.13, 1.10 V | 0.95, 1.24, 1.47 V | our own rows, at most 1.95 V | power_up bench (make stress), signoff sim at each corner on 2026-12-24 with the final bank driver (schematic) |
| Start over running tail current after ready, from a supply ramp | 1.01 | 1.01 | 1.16 | printed only, the larger of the two ramps | power_up bench (make stress) |
| Peak oxide voltage through a 100 ns supply dip to 1.5 V and to 1.2 V: pair, tuning devices, bank units | 0.96, 1.19, 1.32 V | 1.03, 1.13, 1.13 V | 1.10, 1.30, 1.47 V | our own rows, at most 1.95 V | power_up bench (make stress), signoff sim at each corner on 2026-12-24 with the final bank driver (schematic) |
| Pump current times the filter resistor, deviation from 1.524 V | 0.15 % | 0.74 % | 0.16 % | our own row, at most 10 % | bias bench, make test |
| Largest move of an on bank line after a supply step from 1.89 to 1.71 V for 1 us and back, codes 0 and 4, worst of 10 seeds | 5.6 mV | 6.6 mV | 6.3 mV | our own row, at most 10 mV | supply bench, clean-clone run of make test at 74b2435 (schematic) |
| Supply-loss detector trip on a falling supply, nominal (range over 10 seeds) | 1.525 V (1.479 to 1.607) | 1.576 V (1.552 to 1.635) | 1.450 V (1.383 to 1.596) | our own row, 1.40 to 1.65 V | supply bench, clean-clone run of make test at 74b2435 (schematic) |
| Supply-loss detector release on a rising supply, nominal (range over 10 seeds) | 1.584 V (1.550 to 1.658) | 1.620 V (1.597 to 1.6795) | 1.547 V (1.441 to 1.651) | our own row, at most 1.68 V | supply bench, clean-clone run of make test at 74b2435 (schematic) |
| Hysteresis of the detector, nominal (range over 10 seeds) | 59 mV (41 to 71) | 45 mV (43 to 45) | 96 mV (20 to 175) | our own row, at least 20 mV | supply bench, clean-clone run of make test at 74b2435 (schematic) |
| Time from the supply reaching 1.71 V to ready, ramps of 100 ns and 2 us from zero, nominal (greatest over 10 seeds) | 6.4 us (7.2) | 8.6 us (9.6) | 4.6 us (5.2) | our own row, at most 50 us | supply bench, clean-clone run of make test at 74b2435 (schematic) |

The supply bench (`benches/supply.sp`) holds the coil, tank, tail, bank driver, filter, preset and bias, with the tail's enable tied low so the tank stays quiet. Its figures come from the clean-clone run of make test at 74b2435 on 2026-12-24 (schematic, 10 seeds at each corner), which gave the same figures as the signoff sims of the design work. The detector's reference sink copies a long diode of the driver (12.9 um by 5 um) at the same length, so every seed releases below 1.68 V and ready sets at 1.71 V at every corner. Two ff_cold seeds still trip below 1.40 V, mostly from the bias block's own mismatch and the bias current's fall with the supply below about 1.6 V, so the trip row stands in `signoff/pending` (doc/notes/bank-lines-supply-dip.md).

The pfd_pump bench's charge run starts with both detector flip-flops reset. Left to the operating point, the flip-flops at tt sample 6 settled with dn held, and the pump's dump node then took about 100 ns to return, which spoiled the near-lock charges (doc/notes/pfd-armed-floor-seed.md). The bench reads each point gain from one oscillator copy stepped below, above and below each level, since two copies draw different mismatch and read a gain up to 100 MHz/V off (doc/notes/pfd-point-gain-mismatch.md). With it the spur misses the -45 dBc stretch goal in 8 of the 10 tt seeds and in no ss_hot or ff_cold seed (clean-clone run of make test at 74b2435, schematic), against 13 of the 30 seeds before it.

The supply-ramp and NQS benches ran in make test until that first run of 2026-12-23, and have run outside CI since, as `make stress`, because that run went past CI's 120 minutes. The stress runs of the loop, with the feedback 3 ns early and 3 ns late when the pump is enabled, take about 20 minutes each on transistors and also run as `make stress`. Their last run, a signoff sim of `benches/stress.toml` at each corner on 2026-12-23 on the present circuits (schematic), met both rows at every corner.

| Stress run figure, the worse of the two runs | tt | ss_hot | ff_cold | Specification |
|---|---|---|---|---|
| Lowest vtune after the enable | 0.472 V | 0.464 V | 0.518 V | our own row, at least 0.40 V |
| Peak gate-to-channel voltage of the tuning devices | 1.715 V | 1.623 V | 1.760 V | our own row, at most 1.95 V |

In every corner the run with the feedback 3 ns early gave the worse figure of the two.

The power_up bench also runs brown-outs from the state it reaches after each ramp (doc/notes/power-up-brown-out.md). vdd falls in 50 ns to 1.5 V (after the 100 ns ramp) or to 1.2 V (after the 2 us ramp), stays there for 1 or 3 us and returns in 50 ns, with the tank held quiet so that the run can take long steps. Each cell gives whether ready cleared, the time from the supply's return through 1.71 V to ready again (negative when ready sets before the supply reaches 1.71 V), and the largest departure of a bank line from its value before the dip, read from 1 us after the return to 8 us after it. The oxide rows above come from a resolved dip of 100 ns at the same levels. The 1 us and 3 us dips are not run with the tank oscillating, and the tank's frequency after the return is not measured.

| Brown-out from the running state | tt | ss_hot | ff_cold |
|---|---|---|---|
| vdd at 1.5 V for 1 us | cleared, 2 ns, 2 mV | cleared, 9 ns, 2 mV | cleared, -4 ns, 46 mV |
| vdd at 1.5 V for 3 us | cleared, 6 ns, 3 mV | cleared, 9 ns, 2 mV | cleared, -3 ns, 45 mV |
| vdd at 1.2 V for 1 us | cleared, -21 ns, 275 mV | cleared, -7 ns, 127 mV | cleared, -19 ns, 284 mV |
| vdd at 1.2 V for 3 us | cleared, -21 ns, 319 mV | cleared, -5 ns, 297 mV | cleared, -18 ns, 319 mV |

At 1.2 V the on lines come back 0.13 to 0.32 V above their level, and ready sets again within the supply's return edge, so the tail restarts on a displaced bank while the sequencer starts again from reset. At ff_cold a dip to 1.5 V leaves the lines 46 mV off. Neither is repaired yet, and both stand in `signoff/pending` as brown_out_lines (doc/notes/power-up-brown-out.md). The table comes from the same signoff sims as the rows above.

The logic bench (`benches/logic.py`, doc/long_loop.rst) runs the control logic in Icarus through d_cosim inside the long-run behavioural loop, one run a case, with nominal loop values typed in from the tt runs of 2026-12-24. It simulates no corner. In the clean-clone run of make test at 25e334d (model, 6.4 minutes on two jobs beside the other benches) it met all three rows: 12 cases, 0 failures, 0 output bits unknown after reset, and yosys inferred no latch.

| Logic bench case | What was read |
|---|---|
| Cold start, ready 10 us after reset | trials 8, 4, 2 and 3, then band 4 for 30 us with the preset on and the pump off, loop closed at 187.4 us on band 4, locked at 242.0 us |
| Band forced one step high (code 9, design review case 4) | loop closed at 40.0 us, 30 us after ready, on band 9; tracker stepped 9 to 8 before lock, locked at 94.7 us on band 8 |
| Code 15 still 100 MHz short | trials 8, 12, 14 and 15, cal_fail at 157.4 us, preset on, pump never on |
| Reference stopped at 100 us for 20 us (case 5) | ref_lost at 101.04 us, pump off and preset on until the restart at 126 us, locked again at 210.7 us |
| 4.80 GHz taken 2 MHz beyond code 15's range by warming (case 10) | target left the range at 337.8 us, lol at 362.2 us with locked dropping |
| Warming takes vtune over vt_hi while locked (case 9) | one step (8 to 9) at 176.7 us, locked held, no lol |
| Locked, the oscillator pulled 800 MHz low for 200 ns (case 3's injected slip) | COUNT -4 in that window, lol at 108.3 us with locked dropping |
| Restart from CTRL at 120 us with the force cleared | reset state at once, trials 8, 4, 6 and 7, then band 8, locked again at 352.0 us |
| Band 8 at 0.2 % fast and 0.5 % slow (case 3) | COUNT 2 and -5 |
| ready held low | cal_fail at 100.04 us, STATUS reads it, a restart clears it |
| ready falling while locked | within 10 ctrl_clk cycles band 8, pump off, preset on, locked low, ready_lost set |

The fault `tests/faults/lol_cleared_each_window.patch` (the carried error cleared at every window) makes the case of 4.80 GHz beyond code 15 fail with no lol, and only that case, in a run of the whole bench on a patched copy of the project (2026-12-25, one job, 8.7 minutes, before the sequencer's wait for the lines); signoff's fault run in the clean-clone run at 25e334d caught it too.

The crossings of the ranges that the corners miss are recorded in `doc/crossings.rst`, from older circuits, and are rerun before release. Every row that is not met, and every part of the specification that is not built yet (the jitter estimate, the logic's flow, the hold run, the drawn tank and the datasheet), stands in `signoff/pending` with its reason.

## Tools

The project needs `signoff`, the sign-off command installed on our machines, to judge what it builds. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is listed in `signoff/pending`. The machine must already carry signoff, ngspice 45 with its d_cosim shim for Icarus (ivlng.so and ivlng.vpi, which the long-run loop loads), OpenVAF, Icarus Verilog 13 (iverilog, vvp and libvvp), yosys with its built-in slang frontend and the sky130A PDK under `$PDK_ROOT`; the Makefile stops with a message when one is missing or PDK_ROOT is unset. `.ci/run` installs the Debian packages that the Makefile uses (bash, make, patch, coreutils, python3 and python3-venv). The Python packages are pinned in `requirements.txt` and installed into `build/venv` by the Makefile.

## Running it

On a fresh machine these commands do everything, including the set-up:

```
make lock        # the oscillator bench at every corner and the loop at tt, with doc/plots/tuning_curves.png and doc/plots/lock_transient.png
make test        # the unit tests, then signoff run on every configuration in signoff/ (76 minutes on a fresh clone on a quiet machine, see Time in CI)
make stress      # the loop's stress runs at the enable, the supply ramps and dips and the NQS tank, outside CI (benches/stress.toml)
make crossings   # the benches at the four crossings of doc/crossings.rst, outside CI
```

The two plots in doc/plots were drawn by benches/plot_vco.py and benches/plot_loop.py from the vco and loop bench folders of the fresh-clone run of `.ci/run` at commit 4ebde16, with the schematic; each plot's title names its run. `make lock`, `make stress` and `make crossings` report the rows that a bench leaves open and go on, since their purpose is the record. While designing, one bench at one corner is run with `PATH=build/venv/bin:$PATH signoff sim signoff/rumelo.toml BENCH --corner tt` (the benches import the project's packages, so the venv comes first, as the Makefile sets it); its runs land in `build/signoff/rumelo.sim.BENCH/`.

## Time in CI

CI's hard limit for one run of `.ci/run` is 120 minutes. The last run of `.ci/run` on a fresh clone of main (git clone, HOME an empty folder, 8 cores, 2026-12-25, commit 3bf8fd4) ran on a quiet machine, with no other simulation beside it. It took 84.8 minutes of wall time and 592 CPU minutes: set-up and unit tests about one minute (633 passed), 65.2 minutes for signoff's specification rows and 18.8 for the four faults, and it ended with SIGNOFF OPEN and exit 0. The run just before it on the same machine, at commit f48afca with the rows in their earlier order, took 87.4 minutes (596 CPU minutes; 68.9 for the rows and 17.6 for the faults). The run at commit 25e334d, with the same parts, took 75.6 minutes (57.9 and 16.7) on another machine, and the one at 74b2435, before the logic, 64.0 minutes (56.0 and 7.2), so between runs of the same parts the machine and the rows' order moved the total by 12 to 16 %.

`signoff run` simulates eight bench runs side by side, in the order in which the locked rows first name their benches: the loop, the model, the logic, then the vco, pfd_pump and pump benches and the rest. The vco, model and loop benches start three ngspice runs each. The loop's and the model's three corners, the logic bench and the vco bench at tt start at once; the vco bench's other corners start as the logic and the first model corner end, and the 30 pfd_pump seeds from about 21 minutes. The loop bench ends at about 49 to 54 minutes, and the pump, supply, divider, bias and monitor benches fill the last 6 minutes. Each fault runs its row with two runs at a time. The filter fault reruns the model bench, long runs included, and took 18.8 minutes, which sets the faults' time; the logic fault's run of the logic bench took 3.6 minutes beside it.

Minutes of each bench's run in the run at 3bf8fd4, from its first file to its last. A bench that starts beside the loop and the model runs slower than one that starts late, so these figures are not comparable one by one with those of a run in another order.

| Bench | tt | ss_hot | ff_cold |
|---|---|---|---|
| vco | 34.0 | 35.2 | 31.2 |
| pfd_pump, longest of its 10 seeds | 13.4 | 3.3 | 4.7 |
| pump, longest of its 11 runs | 0.3 | 0.3 | 0.5 |
| supply, longest of its 11 runs | 0.4 | 0.4 | 0.4 |
| bias | under 0.1 | under 0.1 | under 0.1 |
| divider | 0.6 | 0.5 | 0.4 |
| monitor, monitor_preset, monitor_tank | 0.2, 0.7, 2.3 | 0.2, 0.6, 2.3 | 0.2, 0.6, 2.1 |
| model, long runs included | 20.3 | 20.9 | 21.6 |
| loop | 48.7 | 50.8 | 53.6 |
| logic (no corner, two jobs) | 6.5 | | |

The model bench's drift and cold-start runs start once its fit is done and took 5.2, 5.9 and 4.8 minutes of wall time at tt, ss_hot and ff_cold in the run at 25e334d, set by the drift run (model_steps.log of each corner; doc/notes/model-run-time.md). The runs that feed them finish inside the fit's lock-point run. The model bench took 16.5 to 17.5 minutes a corner under CI's load at 25e334d and 20.3 to 21.6 at 3bf8fd4, where it starts beside the loop bench, against the 10 minutes aimed at, and stands in `signoff/pending` as model_bench_time.

The parts built so far are meant to fit in 40 minutes, leaving room for the parts still to come, each with its allowance: the logic and its long runs 5 minutes, the jitter estimate 4, the drawn tank 8 and the flow 3, 60 minutes in all. The overrun stands in `signoff/pending` as ci_time.

| Part of make test | Allowance | Fresh-clone runs on a quiet machine |
|---|---|---|
| Parts built before the logic (unit tests, specification rows, faults) | 40 minutes | 64.0 minutes at 74b2435, the run before the logic |
| Logic and its long runs | 5 minutes | about 11.6 minutes at 25e334d: 75.6 minutes in all against 64.0 at 74b2435, with the logic bench (6.4 minutes beside the other benches), the model bench's long runs (about 5 minutes a corner) and the two faults that rerun them |
| Jitter estimate | 4 minutes | not built |
| Drawn tank | 8 minutes | not built |
| OpenROAD flow of the logic | 3 minutes | not built |
| All | 60 minutes (CI's hard limit 120) | 84.8 minutes at 3bf8fd4 (592 CPU minutes), 75.6 minutes at 25e334d on another machine |

The supply ramps and dips, the NQS tank and the loop's stress runs run outside CI as `make stress`.

## Design notes

The tank's tail is an amplitude loop. A peak detector on both tank sides compares the swing with a replica at zero swing, and the set point is a 20 uA bias current through four segments of the bias resistor's own geometry, which holds within a few percent over the corners because the bias current follows 1/R of the same resistor. An error amplifier drives the tail gate, so the tail runs at whatever current holds the swing: about 1.84 mA at tt, 2.41 mA at ss_hot and 1.46 mA at ff_cold. The tail stays off until a power-up latch in the bank driver raises ready. ready sets once vtune has come below 0.8 vdd and, where the lines' sense works (typical transistors at 27 C, slow ones at 125 C, fast ones at both ends), also once every line that holds a unit on stands within about 0.25 V of the on level. With typical transistors at -40 C and with slow ones at 27 C and below, the lines' sense reads every line as arrived from the start, so ready can rise while the on lines are still near vdd, and the holds stay closed, so a line going on reaches its level through its hold rather than at the sink's slew. The sequencer still waits 30 us for the lines before each band trial and again before the loop closes on any band other than the last one tried, a forced band included, timed by its own counter. A supply-loss detector in the bank driver (the bias current through segments of the bias resistor's geometry against a tap at 0.8 vdd) clears it when the supply falls below about 1.5 V, and a bank step never does. The tail then stops and restarts through its soft start once ready sets again. ready is a port of the oscillator level and of the top level, because the control logic waits on it after reset, with the preset on and the pump off (doc/logic.rst). A line that has arrived at its on level is held there in both directions, through a long switch across its sink while every commanded line has arrived, and the on level is a follower over a diode that sources as hard as it sinks, so a supply step moves the on lines by at most a few millivolts after 1 us (supply bench, doc/notes/bank-lines-supply-dip.md). The clamp's reference then rises through an RC of about 75 ns, so from a supply ramp the tail starts at 1.01 to 1.16 times its running current at every corner (power_up bench, make stress on 2026-12-24). A band code k switches the units on lines b0 to b(k-1) off (line at vdd), so the frequency rises with the code and code 0 is the lowest band. A unit that is on has its line near 0.7 V rather than at vss, for the oxide rating, and that on level is decoupled with 3.6 pF because it tunes the tank as vtune does. The coil's centre tap is on vdd, so that hold, the lines' capacitors and the filter's C1 and C2 all return to vdd. Supply noise above the loop's bandwidth then moves the tank and its controls together, and a 10 MHz ripple on vdd pushes the frequency by 0.08 to 0.14 of the tuning gain (vco bench). The coil is a differential pi model of 1.16 nH a half with oxide and substrate branches, and its series resistance follows aluminium's temperature coefficient, so its Q at 4.8 GHz is 10 at 27 C, 12.9 at -40 C and 7.5 at 125 C.

The fine tuning is split between an nfet_01v8 pair with its gates on the tank and a pfet_01v8 pair with its gates on vtune. Their C-V centres sit towards the two edges of the window, so the local gain over 0.7 to 1.2 V stays within a ratio of 0.64 to 0.78 of its greatest value in every band that can hold lock. The tank has no fixed capacitor. The thick-oxide one of the first build is gone, and the coil grew from 1 to 1.16 nH a half instead, which puts 4.80 GHz in bands 3 to 5 with room for the wiring that the drawn tank will add.

The detector is a NAND tri-state detector of its own transistors with a reset delay of about 0.4 ns (three inverters at L = 0.25 um and a driver), so the reset follows the later edge and both pump switches are fully on before it fires. Each output drives its pump switch with matched complementary edges, a pass gate against an inverter, and a weak cross-coupled pair ties each output to its complement so that the two edges cross together at every corner. A MIM dummy on the reference input matches the feedback input's load, so both flip-flops see the same edge rate. The pump steers about 120 uA between its mirrors and their cascodes. Long-channel keepers hold a few microamperes in each output cascode so that its source never floats while its switch is off, and half-size dummy switches cancel the charge that the switches release. As a result the detector and pump deliver 0.91 to 0.99 times the DC current per unit of phase near lock (pfd_pump and model benches). The up cascodes' gates are biased from a diode at the cascodes' own length and current density, so the up stack keeps headroom at 1.71 V from fast and hot to slow with low resistance. The output cascodes stay off until the pump's bias is ready, about 0.2 us after en, and a floor holds the output at about 0.46 V or above, so that vtune can't be pulled to a level where a tuning device would see vdd plus the swing. The floor's follower is armed at a replica level whenever dn stays on longer than a lock pulse, so it catches a falling vtune within about 1 ns, after a lost reference and when the pump is enabled with the feedback early (doc/notes/pump-floor.md). The reference enters the detector through a sky130_fd_sc_hd__buf_4.

The filter is R = 12.7 kOhm (four res_high_po segments of the geometry that the bias block's pump reference shares, so Icp times R holds within 1 % over the corners), C1 = 37 pF and C2 = 0.58 pF of cap_mim_m3_1, with both capacitors returned to vdd. These values come from the measured gains. With the detector gain that the pfd_pump and model benches measure by one method (a charge run into a held vtune and a fit within 25 ps of zero lag) and the point gains of every band that can hold lock, the tt lock points cross over at 2.03 and 2.14 MHz, and C1 stays 30 or more times C2 plus the measured load of the oscillating tank and the pump on vtune.

The feedback path is an AC-coupled self-biased buffer, three TSPC toggle stages and a Johnson counter of kit flip-flops, 0.53 to 0.94 ns from the tank crossing to the feedback edge.

The model bench (`benches/model.py`) measures the blocks on transistors at the corner: the tune monitor's thresholds, the band search at the preset, the band curve of every band that can hold lock with the current the tank draws from vtune, the detector and pump charge against phase, the divider and reference-buffer delays, and the filter's R, C1 and C2 from an AC run. It reads bandwidth, the open-loop unity-gain crossover, and phase margin from the loop gain, with half a reference period of sampling delay and the divider delay, at the lock point and at both thresholds of each such band, and prints the closed loop's -3 dB frequency and peaking beside them. The behavioural loop of `benches/loop_model.py` is then run from those figures: a Verilog-A oscillator and filter, XSPICE flip-flops for the detector with their measured delays, and a pump that delivers the measured charge curve. The loop bench (`benches/loop.py`) makes the same fit in its own run, with the curve of the searched band alone since none of its figures reads another band, and goes on to the settling run (transistor detector, pump, filter, bias, preset and monitor, with the fitted behavioural oscillator and divider) and the ten-cycle runs with every block as transistors. The ten-cycle runs start in lock from a free-running pre-run with every filter node at its oscillating mean, and run twice on one netlist, with a 100 ps step of the reference and without, so that the correction is the difference of the two. Pre-runs and twins step at 2 ps (doc/notes/loop-run-time.md). The model runs the same twins from the same band and vtune, and loop.model_error_pct compares the two corrections. At tt the twins run once more with vtune 5 mV off the pre-run's value (loop.twin_offset_shift_pct). Decks are written and run through `benches/decks.py`, which both benches share.

Beside its lock-point run the model bench also measures what its long runs need, on transistors at the corner and fed from the bias block. The lock band with vtune held at its lock point runs at the corner's temperature and 40 C away from it (67 C at tt, 85 C at ss_hot, 0 C at ff_cold), which gives the oscillator's temperature coefficient. The bank driver with the tank's tail off steps one unit up from the lock band and back, as the vco bench runs it, which gives the lines' on and off levels and their full-swing times at the 10 to 90 % rate. The lock band runs with its first on line held at nine voltages from 0.6 V to vdd, which gives the unit's share of its frequency step against line voltage. DC sweeps give the pump's floor and ceiling (where a held dn or up falls to half its current) and the preset's level and source resistance, and the window run gives the monitor's release levels as well.

The long runs (`benches/long_runs.py` on the deck of `benches/long_loop.py`) take every band from its measured curve. A band without one is the nearest measured curve moved onto that band's search reading at the preset, or onto a reading interpolated in 1/f^2 between the search readings, and the bench's log names every such band that a run visits. The cold start runs from reset at the corner's temperature with the loop open and vtune at vdd, with ready rising 10 us after reset, through the logic's search to locked. The drift run forces the band whose lock point at -40 C lies nearest the threshold that heating pushes vtune towards (vt_hi, since the coefficient is negative at every corner), with the tracker off until the loop has locked (doc/notes/model-drift-forced-band.md). From 150 us the temperature rises to 125 C over 500 us and returns over 500 us, with the tracker on. drift_lol counts the logic's own lol flags, and drift_steps counts the band steps after which the loop stays locked without lol for the tracker's 60 us wait. Both long runs start beside the model's twins once the fit is done.

## Layout of the repository

| Folder | Contents |
|---|---|
| `blocks/` | One SPICE subcircuit per leaf block, plus `oscillator.spice` and `rumelo.spice`, the levels above them, which benches include |
| `benches/` | ngspice decks and the command benches named after the locked figures (vco, pump, pfd_pump, model, loop), plus vco_nqs, divider, bias, power_up and the three monitor decks; the shared measurements in `measure.py`, deck writing in `decks.py`, the window's thresholds in `window.py`, the detector charge run in `detector.py`, the behavioural loop in `loop_model.py`, the long-run loop with the logic through d_cosim in `long_loop.py` and the logic bench around it in `logic.py`, the crossings' and stress runs' configurations, and the logic's Icarus testbenches in `logic/` with their runners and its synthesis check (`logic_rtl.py`, `logic_reset.py`, `logic_synth.py`) |
| `rtl/` | The control logic in SystemVerilog, one module a file, with `rumelo_ctrl` as its top (doc/logic.rst) |
| `model/` | Verilog-A oscillator and filter for OpenVAF, the behavioural detector, and the long-run loop's detector, monitor and logic harness (doc/long_loop.rst) |
| `sizing/` | gm/ID and inverter delay tables built from ngspice sweeps, which the sizes in `blocks/` cite |
| `signoff/` | The sign-off configuration, the copied lock of the specification's limits, and the pending list |
| `tests/` | pytest tests of the measurement code, and the deliberate test bugs in `tests/faults/` |
| `doc/` | `design_review.rst`, `logic.rst`, `long_loop.rst` (the long-run loop and the logic bench), a note per design failure in `notes/`, and the plots |
