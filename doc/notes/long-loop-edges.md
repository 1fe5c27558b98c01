# Long-run loop: feedback edge times against a fine-step run

The long-run loop's oscillator (XSPICE `d_osc`) adds the frequency at the end of each step times the step to its phase. After each pump pulse vtune relaxes into C1 with a time constant of about 14 ns (R times C2 and the load), so the frequency falls across the next steps, and with steps of several nanoseconds the oscillator integrates that tail short, by about the step over twice the time constant. That tail is the proportional path's share of each correction, so a long step weakens it (by about 15 % at a 4 ns step, by that estimate) and the edges wander from a fine-step run by an amount that grows with the detector's error. The deck's largest step (a case's `maxstep`) sets the trade.

We ran the logic bench's case band_one_step_high (band 8 holds 4.80 GHz near the preset, code 9 is forced, so the loop closes at 10 us 3.3 ns off with a line slewing for 9 us, then steps to band 8 and locks), cut to 30 us, with the nominal parameters of the logic bench, at several largest steps, and compared each of its 4516 feedback edges with the same run at a largest step of 10 ps (1.6 M time points, 257 s). The figures are the largest difference of an edge's time, model, long-run deck at commit c97b8ec.

| Largest step | Whole run (pull-in from 3.3 ns) | 12 to 30 us (slewing line, errors up to 110 ps) | 28 to 30 us (locked, errors under 5 ps) | Time points | Wall seconds | Model us a wall minute, 260 us locked case |
|---|---|---|---|---|---|---|
| 10 ns (the default) | 38.6 ps | 10.1 ps | 0.76 ps | 60 490 | 7.0 | 221 |
| 2 ns | 31.8 ps | 8.2 ps | 0.74 ps | 68 654 | 7.1 | - |
| 1 ns | 11.5 ps | 3.1 ps | 0.72 ps | 80 570 | 8.5 | 192 |
| 0.5 ns | 8.6 ps | 2.4 ps | 0.21 ps | 106 465 | 11.2 | 147 |
| 0.3 ns | 2.1 ps | 1.2 ps | 0.16 ps | 143 461 | 13.2 | 112 |

So a run that judges edge times to about 2 ps (a detector error during a band step, for example) should set `maxstep` to 0.3 ns, at about twice the time: a millisecond then takes about 9 minutes instead of 4.5. No step meets both 2 ps and 5 minutes a millisecond. The logic bench keeps 10 ns, because its cases judge the logic's states and COUNT, which these differences can't move: the largest, 38.6 ps, is under 0.3 % of a feedback cycle.

The last column is the logic bench's drift_lands_a_step case (260 us, locked from 65 us, one band step) at each largest step, on one core with one other run beside it (596 060 time points at 10 ns, two Newton iterations each).
