# Loop: starting the ten-cycle run in lock

The first ten-cycle runs raised the pump's en at the start of the ten cycles and were not in lock, since the feedback edge fell behind the reference by a growing amount while vtune sank. A settling run with the same start shows why. After en rises the pump's bias takes about 60 ns (ib_pump) and 150 ns (the up mirror) to come up, and meanwhile the output sinks current, so vtune fell from 0.95 V to 0.73 V before the loop pulled it back.

The twin runs now hold en high from the operating point, so that the pump is settled when the ten cycles begin, and only the free-running pre-runs hold it low. Two effects of the operating point then had to be handled. The detector leaves the operating point with dn set, which with the pump on sinks 120 uA until a reference edge resets it, and in one run the divider chain came out of the operating point in another state than in the pre-run (its first edge at 2.2 ns instead of 5.5 ns). The twin runs therefore start the divider chain and the vco_buf from the node voltages at the pre-run's starting point, and the detector from its node voltages at the last idle moment of the pre-run, with the reference held at the level that it had there. The first error of the run without a step is then 0.3 ps.
