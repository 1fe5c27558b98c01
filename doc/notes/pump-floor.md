# The pump could pull vtune to ground

With dn held on, the first pump pulled vtune down until its own stack ran out of headroom, close to 0 V. The tuning devices have their gates or channels on vtune and the tank near vdd, so at ff_cold a tuning device would see vdd plus the swing less vtune, about 2.3 V on 1.8 V oxide.

The pump now has a floor. A PMOS pair compares out with a reference near 0.45 V and, below it, turns on a PMOS clamp from vdd that sources what the down side sinks. The reference is a copy of the pump current (XMFR on vpm) through four res_high_po segments of the filter resistor's width, so it holds over corners in the same way that Icp times R does. The comparator has gate inputs, so it draws nothing from out, and above the trip the clamp's gate sits at vdd.

Our first try was a single NMOS with its gate on out against a small current source. Its trip followed the threshold voltage and spread from 0.36 to 0.60 V over ss_hot and ff_cold for one size, which either lost the floor or left the clamp on inside the 0.5 to 1.3 V window.

The pump bench reads the floor from a DC sweep of out from 0.3 to 0.6 V with dn held on, as the voltage where the clamp's current meets the down current. Our own row holds pump.floor_v at 0.4 V or more. The pump bench gave 0.443 V at tt, 0.447 V at ss_hot and 0.445 V at ff_cold (schematic, no mismatch), and 0.427 V in the lowest of ten mismatch seeds at each corner, run one at a time with the same deck outside signoff.
