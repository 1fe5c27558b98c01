# Loop: starting the ten-cycle run in lock

The first ten-cycle runs raised the pump's en at the start of the ten cycles and were not in lock, since the feedback edge fell behind the reference by a growing amount while vtune sank. A settling run with the same start shows why. After en rises the pump's bias takes about 60 ns (ib_pump) and 150 ns (the up mirror) to come up, and meanwhile the output sinks current, so vtune fell from 0.95 V to 0.73 V before the loop pulled it back.

The twin runs now hold en high from the operating point, so that the pump is settled when the ten cycles begin, and only the free-running pre-runs hold it low. Two effects of the operating point then had to be handled. The detector leaves the operating point with dn set, which with the pump on sinks 120 uA until a reference edge resets it, and in one run the divider chain came out of the operating point in another state than in the pre-run (its first edge at 2.2 ns instead of 5.5 ns). The twin runs therefore start the divider chain and the vco_buf from the node voltages at the pre-run's starting point, and the detector from its node voltages at the last idle moment of the pre-run, with the reference held at the level that it had there. The first error of the run without a step is then 0.3 ps.

## Filter nodes, swing and lag at the start

Only vtune used to get an initial value, so the filter's inner node started where the operating point left it and the tank's start then moved vtune by about 10 mV against that node. In one loop bench run at tt the gap between vtune and the inner node was still 7 mV after 7 ns, and the nominal twin drifted by 36 ps over the ten cycles. The pre-runs and the twin runs now start every filter node at the mean that it takes once the tank oscillates. The first pre-run shows how far the tank's start pulls vtune away from the inner node, and the later runs start vtune that much on the other side, with the resistor's taps in between. The bench traces that gap back to time zero with the time constant of R against C1 in series with C2 and the measured load on vtune.

The twins also start at the lag where the detector and pump, as measured at the corner, deliver the charge that the tank draws from vtune, which is where the loop holds and where the model starts. In that same run the twins started at 0 ps while the nominal twin headed for about -50 ps.

Since the tail got its amplitude loop, the tank's swing overshoots and takes about 15 ns to come to rest, and its frequency moves with it. A 60 ns free run of the tank at tt read 4791 MHz from 1 to 6 ns, 4783 MHz from 8 to 10 ns and 4788 MHz from 15 ns on. Pre-runs of 7.5 ns therefore set vtune for the wrong frequency, and the nominal twin drifted by 53 ps. The pre-runs now measure from 16 to 20.5 ns and the ten cycles begin after 16 ns, and the band curves hold their first point for 16 ns. The nominal twin then drifted by 2.4 ps at tt and 1.3 ps at ss_hot (loop bench on the schematic, loop.twin_drift_ps, at most 6 ps).

At ff_cold this is not enough yet. The nominal twin met its first judged edge 337 ps late and drifted by 158 ps, while the twin difference still agreed with the model within 3.2 %. The reference edges before the ten cycles are extrapolated back from the first judged edge at the pre-run's final frequency, but at ff_cold the tank runs up to 130 MHz off that frequency while its swing settles, so those early edges find large errors and the pump moves vtune before the ten cycles begin. The fix we intend is to let each reference edge before the ten cycles follow the pre-run's own feedback edge by the start lag. It has not been made or run yet.
