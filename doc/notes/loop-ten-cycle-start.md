# Loop: starting the ten-cycle run in lock

The first ten-cycle runs raised the pump's en at the start of the ten cycles and were not in lock, since the feedback edge fell behind the reference by a growing amount while vtune sank. A settling run with the same start shows why. After en rises the pump's bias takes about 60 ns (ib_pump) and 150 ns (the up mirror) to come up, and meanwhile the output sinks current, so vtune fell from 0.95 V to 0.73 V before the loop pulled it back.

The twin runs now hold en high from the operating point, so that the pump is settled when the ten cycles begin, and only the free-running pre-runs hold it low. Two effects of the operating point then had to be handled. The detector leaves the operating point with dn set, which with the pump on sinks 120 uA until a reference edge resets it, and in one run the divider chain came out of the operating point in another state than in the pre-run (its first edge at 2.2 ns instead of 5.5 ns). The twin runs therefore start the divider chain and the vco_buf from the node voltages at the pre-run's starting point, and the detector from its node voltages at the last idle moment of the pre-run, with the reference held at the level that it had there. The first error of the run without a step is then 0.3 ps.

## Filter nodes, swing and lag at the start

Only vtune used to get an initial value, so the filter's inner node started where the operating point left it and the tank's start then moved vtune by about 10 mV against that node. In one loop bench run at tt the gap between vtune and the inner node was still 7 mV after 7 ns, and the nominal twin drifted by 36 ps over the ten cycles. The pre-runs and the twin runs now start every filter node at the mean that it takes once the tank oscillates. The first pre-run shows how far the tank's start pulls vtune away from the inner node, and the later runs start vtune that much on the other side, with the resistor's taps in between. The bench traces that gap back to time zero with the time constant of R against C1 in series with C2 and the measured load on vtune.

The twins also start at the lag where the detector and pump, as measured at the corner, deliver the charge that the tank draws from vtune, which is where the loop holds and where the model starts. In that same run the twins started at 0 ps while the nominal twin headed for about -50 ps.

Since the tail got its amplitude loop, the tank's swing overshoots and takes about 15 ns to come to rest, and its frequency moves with it. A 60 ns free run of the tank at tt read 4791 MHz from 1 to 6 ns, 4783 MHz from 8 to 10 ns and 4788 MHz from 15 ns on. Pre-runs of 7.5 ns therefore set vtune for the wrong frequency, and the nominal twin drifted by 53 ps. The pre-runs now measure from 16 to 20.5 ns and the ten cycles begin after 16 ns, and the band curves hold their first point for 16 ns. The nominal twin then drifted by 2.4 ps at tt and 1.3 ps at ss_hot (loop bench on the schematic, loop.twin_drift_ps, at most 6 ps).

## Reference edges before the ten cycles

At ff_cold this was not enough. In loop bench run build/loop/final_loop2_ff_cold (schematic) the nominal twin met its first judged edge 337 ps late and drifted by 158 ps, while the twin difference still agreed with the model within 3.2 %. Two things pulled vtune before the ten cycles began. The reference edges before the ten cycles were spaced by the reference period back from the first judged edge, but at ff_cold the tank runs up to 80 MHz below its final frequency while its swing settles (4722 MHz from 1 to 4 ns and 4775 MHz from 4 to 12 ns in the first pre-run of build/loop2/ff_cold1, a run stopped before its twins), so those edges found errors of hundreds of picoseconds. And the pre-run's first feedback edge came at 0.6 ns, before the earliest reference edge that the bench allowed (0.8 ns), so the detector held dn for a whole reference period and the pump took about 1 pC from vtune (the measured down current of 147 uA over 6.8 ns).

Each reference edge before the ten cycles now leads one of the pre-run's own feedback edges by the start lag, and only the judged edges follow the reference period from the pre-run's first feedback edge after 16 ns. The first reference edge may come as early as the source allows, which is 0.1 ns when the reference starts low and 0.5 ns when it starts high. In loop bench run build/loop2/ff_cold2 (schematic) the nominal twin then met its first judged edge at +8.0 ps and drifted by 12.1 ps, which is still above the 6 ps limit. Its error falls steadily by about 1.4 ps a cycle at first, as if the tank ran about 1 MHz fast. The pre-run that set vtune read 4800.196 MHz, which explains only 0.3 ps a cycle of that. The pre-runs still read a rising frequency from 12 to 20 ns (4798 MHz from 12 to 16 ns and 4802 MHz from 16 to 20 ns in that same pre-run), so the window from 16 to 20.5 ns that sets vtune may not give the frequency that the tank keeps over the next 70 ns. The tt pre-runs rise in the same way, so this is a guess, and it has not been checked yet.

At tt the same change gave a drift of 1.97 ps (build/loop2/tt1, schematic), with the reference edges before the ten cycles 2.4, 9.1 and 15.7 ns. That run was made before the earliest reference edge was moved, which does not change it because its first feedback edge came at 2.5 ns. ss_hot has not been run with the change.

## The current that the tank draws from vtune

The guess above was checked and is wrong. The decks of build/loop2/ff_cold2 were rerun by hand (schematic): the chosen pre-run, extended to 90 ns with the pump off and vtune floating, read 4800.17 MHz from 16 to 22 ns and 4800.08 to 4800.10 MHz in every 6 ns window from 22 to 88 ns, with vtune within 0.1 mV of 1.0347 V. So the tank keeps the pre-run's frequency. In the nominal twin, vtune stood 2.5 to 3.0 mV above the filter's integrating node in every reference period from 14 to 47 ns, and the tank ran 0.8 to 1.0 MHz fast: the pump delivered a net 0.2 uA into the filter.

That net current comes from the start lag (6.1 ps). The model bench sets it where the detector's charge per period supplies the 199.5 nA that its lock-point run read as drawn by the tank. That run takes the mean current from 16 to 20 ns, while the swing still settles (the peak falls from 2.31 V to 2.28 V between 16 and 28 ns in the same pre-run), and the floating vtune of the pre-run shows that the tank at rest draws less than about 50 nA. The start lag is thus about 9 ps above the lag where the pump's charge balances, and the twin drifts towards that balance. The settling run's oscillator model carries the same 199.5 nA, which also explains the held error of +3.0 ps against the detector's zero of -4.6 ps (loop_settling_zero). At ff with high R and C (run build/cross2/loop_ff_highrc) the start lag was -37.2 ps, the settling run held -40.4 ps and the twin drifted 26.4 ps, which fits the same cause with the other sign.

The model bench's lock-point run now holds vtune for 40 ns and takes the mean current from 28 to 40 ns, after the swing has come to rest. In loop bench run build/leak/loop_ff_cold (schematic) it read 17.2 nA at ff_cold, the start lag became -2.5 ps, the settling run held -5.7 ps (against the detector's zero of -4.6 ps) and the nominal twin drifted by 6.02 ps, still just above the 6 ps limit. Its error now falls by about 0.6 ps a cycle, of which the pre-run's 0.19 MHz above 4.80 GHz explains 0.27 ps. The pre-runs stop once they come within 0.2 MHz, which alone allows 2.8 ps over the ten cycles.

## Pre-runs at slow and cold

At ss and -40 °C the tail's amplitude loop pulls the swing down to 0.3 V at 14 ns, and the frequency comes within 5 MHz of its final value only from about 24 ns on (doc/notes/model-band-search.md). In loop bench run build/loop_slow_cold (schematic, before the detector and pump changes of the same work) the pre-runs, read from 16 to 20.5 ns, set vtune to 1.245 V, where the tank ran 28 MHz off, and the nominal twin drifted by 426 ps. The pre-runs now read from 28 to 32.5 ns, as the model bench's band curves do, and a pre-run whose two halves differ by more than 10 MHz stops the bench.
