# tspc_div2: first stage at the top band

The first TSPC stage must divide at the top band of every corner with 10% to spare. Alone, with a sharp clock from an inverter pair, the first sizing (1.26 um pull-ups, 0.84 um n devices, 1.26/0.63 um output inverter) divided correctly up to 7.0 GHz at ss_hot and failed at 7.4 GHz. Behind the first-cut buffer it failed from 6.6 GHz at 0.5 V peak a side, and from 6.2 GHz at 0.3 V, because the buffer's clock had slow edges and a long high phase (see the buffer's swing and duty note).

The slowest edge of the high phase is state rising through the single pull-up, so we widened that pull-up to 2 um and made the n devices of the precharged and latch stages 1 um, with a 1.26 um precharge device. Wider series pull-ups on the first node (2 um) loaded state more and were taken back out. We also tried a smaller output inverter (0.84/0.42 um) to unload state, and a two-inverter output. Both lowered the toggle limit or added 80 ps a stage, because the next stage's clock edges slowed. A 1.68/0.84 um output inverter gave the highest limit.

## Wire loads

The stage then got wire loads on every internal node (0.2 to 0.8 fF inside the cell, 2 fF on q for the route to the next stage). With them the first stage behind the buffer divided only up to 6.91 GHz at ss_hot, against 7.63 GHz before, and at ss and -40 C it no longer divided at 6.0 GHz from 0.4 V peak a side. Most of that loss was in the buffer, whose clock stopped short of ground and stayed high too long (see the buffer note). Behind the mended buffer the stage divided up to about 6.8 GHz at ss and -40 C. Widening the series pull-up of first and the precharge device to 1.68 um and the precharged stage's n devices to 1.26 um raised that to 7.2 to 7.4 GHz in a sweep at that crossing. Widening the latch pull-up alone to 2.5 or 3 um made the stage divide by 3 or 4 from 6.5 GHz, and the latch n devices at 1.26 um gained nothing.

## Test frequency

The divider bench no longer follows the oscillator's bands. It drives the whole chain at one fixed 6.5 GHz at every corner, 13% above the highest band the oscillator bench has shown at any corner or crossing (5.74 GHz at ss and -40 C), so the oscillator can change without the bench following it. The bench also searches by bisection for the highest frequency at which the first stage still divides (first_stage_max_mhz, 8 steps between 6.5 and 12 GHz, about 21 MHz resolution), so the margin at each corner and crossing is on record. The tank is a 0.4 V peak sine a side through 300 ohm, the least swing the oscillator bench shows near 4.8 GHz.

With the latch pull-up at 0.84 um the chain still divides by 32 at 4.80 GHz at tt, but at 6.5 GHz it gives no settled output edges and the bench prints a test-frequency ratio of 0, so the divider_top_band row catches the slip. At ss_hot the chain then fails at 4.80 GHz too and the bench stops with an error.

The search's frequencies give stop times at which ngspice ends the run with a last step of a few femtoseconds. Written with 7 digits, that step showed as a repeated time, which the edge finder rejects, so the bench stopped at 5.6 GHz in a trial. The waveforms are now written with 10 digits.
