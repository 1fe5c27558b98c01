# Loop: no idle detector state in the pre-run at fast and hot

The twin runs start the divider chain from the pre-run's starting state and the detector from its node voltages at the last moment of the pre-run when it is idle. That moment must have up and dn below a tenth of the supply, the reference at a rail and the feedback at the level it had at time zero, all for 0.3 ns, since a detector state taken with the feedback at the other level does not fit the divider's start.

## What the pre-run showed

At ff_cold, 125 °C and 1.71 V the loop bench stopped with "the detector is never idle in the pre-run". The pre-run that set vtune (4799.97 MHz, hand run build/helper_prerun/fast_hot, schematic) gives these waveforms.

| Signal | Figure |
|---|---|
| fb at time zero | 1.71 V (high), falls at 0.76 ns |
| fb rising edges | 4.126, 10.801, 17.469 ns |
| refin rising edges (fixed pre-run reference, 1 ns + k periods) | 1.110, 7.777, 14.444 ns |
| refin, up, dn levels | -0.03 to 1.79 V, up and dn below 1 mV when idle |
| fb to dn (half supply) | 0.27 ns |
| rstb low (reset) | 0.48 ns, up pulse 0.54 ns |
| dn high | 4.40 to 8.58 ns in every period |
| up and dn both low | 1.95 to 4.38, 8.61 to 11.05, 15.28 to 17.72 ns, fb low throughout |

The feedback leads the reference by 3.65 ns, more than half a period, so the reference edge comes 0.31 ns after the feedback has fallen again. The feedback's whole high half is then spent with dn set, and the detector is idle only while the feedback is low. The only span that passes the feedback test is the 0.25 ns between the feedback crossing half supply and dn crossing 0.17 V, and there the feedback flip-flop is switching (dr2 at 1.02 V at 4.2 ns, dq at 0.63 V at 4.3 ns), so rejecting it is right. The circuit is not at fault: the output stages reach the rails, the buffered reference is sharp (87 ps from 10 to 90 %) and the divider gives its first edge at 0.76 ns.

The phase of the pre-run's reference against its feedback follows from where the divider starts and how fast it runs, so it changes from corner to corner, and at the sign-off corners the pre-run has held an idle moment.

## Fix

When the pre-run gives no idle moment, the bench repeats it once with the twins' own reference edges, each leading a feedback edge of the pre-run by the start lag at the detector, and takes the detector's state from that repeat. Both edges then come in the same half period, and the detector stays idle for about 2.5 ns of every high half of the feedback. The repeat starts from the same operating point and its feedback must fall within half a tank period of the pre-run's, since a divider that came out in another state would move it by whole tank periods. Only reference pulses that end inside the run are used. The 0.3 ns, the tenth of the supply and the feedback test are unchanged. Corners whose pre-run already holds an idle moment do not run the repeat.

In the loop bench rerun at the same crossing (build/helper_prerun/after, schematic) the pre-run again had no idle moment and the repeat ran. Its reference reached the detector 5 ps ahead of the feedback (4.121 against 4.126 ns), its feedback edges matched the pre-run's, and the detector stood idle with the feedback high from 11.66 to 14.13 ns. The bench then ran to the end.

| Figure | Value | Limit |
|---|---|---|
| settling time | 0.90 us | 5 us |
| held error | 2.34 ps | 25 ps |
| count in each of the ten cycles | 32 | 32 |
| error ratio after ten cycles | 0.403 | 0 to 0.9 |
| twin drift | 2.14 ps | 6 ps |
| lowest vtune in the settling run | 0.853 V | 0.5 V |
| model error | 0.66 % | 20 % |
