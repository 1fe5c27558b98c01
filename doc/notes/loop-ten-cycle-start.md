# Loop: starting the ten-cycle run in lock

The first ten-cycle runs were not in lock. The feedback edge fell behind the reference by a growing amount, from 14 ps at the first edge to 780 ps at the eleventh, while vtune sank from 1.0 V to 0.83 V. The charge pump was enabled at the start of the ten cycles, and its bias takes about 60 ns (ib_pump) and 150 ns (the up mirror) to come up after en rises, during which the output sinks current.

The twin runs now hold en high from the operating point, so that the pump is settled when the ten cycles begin, and only the free-running pre-runs hold it low. That change brought out two effects of the operating point. The divider chain settled into another state once the pump was on (its first edge came at 2.2 ns instead of 5.5 ns), and the detector leaves the operating point with dn set, which with the pump on sinks 120 uA until a reference edge resets it (vtune fell 80 mV in the first nanosecond even with a reference edge at 0.3 ns). The twin runs therefore start the divider chain and the vco_buf from the node voltages at the pre-run's starting point, and the detector from its node voltages at the last idle moment of the pre-run, with the reference held at the level that it had there.
