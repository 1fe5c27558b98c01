# tspc_div2: first stage at the top band, ss_hot

The first TSPC stage must divide at 1.1 times the top band of each corner. Alone, with a sharp clock from an inverter pair, the first sizing (1.26 um pull-ups, 0.84 um n devices, 1.26/0.63 um output inverter) divided correctly up to 7.0 GHz at ss_hot and failed at 7.4 GHz. Behind the first-cut buffer it failed from 6.6 GHz at 0.5 V peak a side, and from 6.2 GHz at 0.3 V, because the buffer's clock had slow edges and a long high phase (see the buffer's swing and duty note).

The slowest edge of the high phase is state rising through the single pull-up, so we widened that pull-up to 2 um and made the n devices of the precharged and latch stages 1 um, with a 1.26 um precharge device. Wider series pull-ups on the first node (2 um) loaded state more and were taken back out. We also tried a smaller output inverter (0.84/0.42 um) to unload state, and a two-inverter output. Both lowered the toggle limit or added 80 ps a stage, because the next stage's clock edges slowed. A 1.68/0.84 um output inverter gave the highest limit.

The divider bench scans the first stage upward from the top-band test frequency in steps of 0.25 GHz, behind the buffer. With the tank at 0.4 V peak a side, the least that the oscillator bench shows near 4.8 GHz, the last frequency that divides is 7.63 GHz at ss_hot and 6.38 GHz at ss and -40 C, against test frequencies of 6.13 GHz. At tt, ff_cold and ff at 125 C and 1.71 V the scan ends (near 9.9 GHz) without a failure. At 0.5 V peak the limits rise to 7.88 GHz at ss_hot and 7.13 GHz at ss and -40 C, so the cold slow crossing, not ss_hot, is the corner to watch. With the latch pull-up at 0.84 um the chain still divides by 32 at 4.8 GHz at ss_hot, but at 6.13 GHz it gives no settled output edges and the bench prints a top-band ratio of 0, so that figure catches the slip.
