# Static phase error moved with the tuning voltage

In the first pump each source fed one cascode, and the steering switches sat below the cascode, between its drain and either the output or the dump node. The dump node is held near mid-supply by a resistor divider, so the cascode drain jumped by the difference between the tuning voltage and the dump voltage at every switch event and shared its charge with the output. The zero-charge search of the detector and pump bench found a static phase error of 37 ps at 0.7 V, 8 ps at 0.95 V and 75 ps at 1.2 V (tt, no mismatch).

We moved the switches between the source and the cascodes, with one cascode in the output path and one in the dump path. The source drain now stays at the same voltage whichever path carries the current, so the error hardly depends on the tuning voltage: the charge at zero phase was 16.1, 15.8 and 15.5 fC at the three points. Most of that offset is the charge that the output cascode's source releases into the output after its switch opens, part of which the source had drawn from the dump path. We nulled it with two changes found by the same search. The NMOS cascodes went to L = 1 µm (their current per µm kept equal to that of the input branches), and the detector's drivers of the output switches got a weak pull-down and a strong pull-up. Reference branches got an always-on copy of the steering switch, so the source drains of the mirrors still match, and the worst pump mismatch over ten samples fell from about 2% to 1.2%.

Two faults of the bench itself showed up on the way. The operating point can latch one detector flip-flop, which parks the dump node near the supply, and with 0.8 pF on the dump node it had not recovered by the third reference cycle (one sample read 67 ps instead of 23 ps). The bench now starts both flip-flops reset, measures the fourth cycle, and the dump capacitor is 0.2 pF.

Over ten mismatch samples the worst static phase error is now 22.8 ps at tt, 35.3 ps at ss_hot and 13.0 ps at ff_cold (schematic, detector and pump bench). One sample of ten at ss_hot still misses the specification's 25 ps. The spread between samples (up to ±8 fC at zero phase) is larger than the up/down current mismatch explains, so the next step is to find which devices set it.
