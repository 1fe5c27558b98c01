# Loop: the oscillator's load on vtune

The settling run first held a static phase error of about 15 ps at tt, while in the ten-cycle transistor runs the error of the run without a step walked from 0 to 394 ps over ten cycles and vtune sagged from 0.94 V to 0.85 V. The behavioural oscillator drew no current from vtune, but the oscillating transistor tank does. The curve runs, with vtune set by a source, show a mean of 7.5 to 10.8 uA into the tank over 0.5 to 1.3 V at tt in band 5, taken over whole oscillator periods. In lock the pump must replace that charge with an up pulse of about 0.6 ns in every reference cycle. The sag in the pre-runs agrees with it, since 10.7 uA through the 12.7 kOhm filter resistor drops 136 mV with a time constant of about 13 ns.

The bench now measures this current at each point of the band curve, and the behavioural oscillator carries it as a fitted load (ileak0 + ileak1 d), so the settling run shows the same static error as the transistors. With that load the settling run at tt holds 580 ps, and the rows lock_typical_settling and lock_typical_error are not met. A single tuning device with its gate swung from 1.0 to 2.6 V at 4.8 GHz draws only about 1.5 uA, so the source of the rest in the tank is not yet found.
