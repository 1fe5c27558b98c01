# Oscillator: swing too large with a 3 mA tail

With the planned 3 mA tail, a scratch run at tt (band 7, vtune at 0.9 V) swung 0.79 V a side and the tank nodes peaked at 2.51 V, so the bank units and the tuning pair saw well over their 1.95 V rating. The kit models give the MOS capacitors almost no series loss, so the coil alone sets the tank's loss and the tank impedance is higher than the architecture assumed.

We lowered the tail to 2.2 mA (22 times ib_tail). At 2.5 mA the tuning pair still reached 1.97 V at ff_cold with vtune at 0.5 V. At 2.2 mA the differential peak at a mid band is 0.88 to 0.89 V (about 0.44 V a side) at tt, ss_hot and ff_cold and the tuning devices stay at or under 1.88 V. We widened the cross-coupled pair from 20 to 30 um to keep start-up margin. The lowest band at 0.5 V now starts with 40% of the tail current at ss_hot and with a third of it at tt (bench figure startup_margin, 2.5 and 3.0).
