# Oscillator: one bank step, its lines and its frequency

The bank is a thermometer of 15 units, so each step of the band code should move exactly one line. The vco bench checks this on the bank driver and the tank with the tail replaced by a resistor, because a 60 us run can't resolve the oscillation. The code steps up by one at 2 us and back at 32 us, from 7 (the carry of all four bits) and from 3 (a carry of three). All 15 lines are saved, and a line counts as moving when it leaves its level by more than 10 % of the full step (line_high_v less line_low_v). Each of the four steps prints its own step_lines_moved, which our own row holds at exactly 1.

The frequency during a step comes from snapshots of the lines. The bench takes the 15 line voltages at the start, at 25, 50 and 75 % of the moving line's travel and at the end of each step, and runs the oscillator with its tail on and every line forced to those voltages in turn (held 7 ns each, as the band curves hold vtune, at vtune 0.9 V). step_excursion_mhz is the largest distance from the frequency before the step, and step_excursion_share that distance over the settled step. A clean thermometer step reads a share of 1. A carry that passes through extra units on the way reads more.

## In the tracking window

When vtune reaches a monitor threshold the tracker steps the bank, and the lock point must land well inside the window again. The bench measures the monitor's thresholds in its own run (window_low_v and window_high_v, the tune monitor fed from the bias block). For each band whose 4.80 GHz point lies between them it takes the frequency of that band at the high threshold and finds the vtune at which the next band up runs at it, and likewise from the low threshold to the band below. step_move_v is the largest of these moves and step_window_ratio that move over the window, our own row at most 0.7. A neighbour that does not reach the frequency inside 0.5 to 1.3 V fails the bench.

A first reading took the move between the 4.80 GHz points of neighbouring bands instead. At ff_cold band 6 reaches 4.80 GHz only below 0.5 V, where its curve is flat (about 100 MHz/V), so that reading put the step from band 5 at 0.51 V (0.96 of the window). The tracker never makes that step, since it steps up only from the high threshold, where the move is 0.26 V.

## Results

At tt, ss_hot and ff_cold every one of the four steps moves exactly one line, and no other line moves by more than about 2 mV. At tt the line moves from 0.70 to 1.80 V in 9.4 us and back in 10.7 us (15.1 and 16.9 us at ss_hot). The frequency at vtune 0.9 V runs from 5007 to 5084 MHz across the step from 7 and from 4731 to 4796 MHz across the step from 3 at tt, and from 5004 to 5074 MHz and 4745 to 4806 MHz at ss_hot. It is monotonic in both directions, so the excursion is the step itself (76.7 MHz at tt and 70.9 MHz at ss_hot, share 1.00).

| Corner | Window (monitor thresholds) | Bands locking inside it | Largest move for one step | Share of the window |
|---|---|---|---|---|
| tt | 0.700 to 1.206 V | 3 (1.136 V), 4 (0.913 V) | 0.248 V | 0.49 |
| ss_hot | 0.665 to 1.146 V | 3 (1.097 V), 4 (0.875 V) | 0.257 V | 0.53 |
| ff_cold | 0.734 to 1.267 V | 4 (1.051 V), 5 (0.812 V) | 0.262 V | 0.49 |

The figures come from the schematic, at ss_hot and ff_cold from `signoff sim` of the vco bench (build/work/vco/new_ss_hot and new_ff_cold) and at tt from build/work/vco/new_tt, read as the pushing note describes. The moves in the table were read by the bench's code from those runs' files after the change of reading, without a new simulation.

The monitor's low threshold has since moved from 0.39 to 0.41 vdd (see the note on the monitor's low threshold). The vco bench then read a window of 0.697 to 1.146 V at ss_hot with a largest move of 0.245 V, a share of 0.545, and 0.770 to 1.267 V at ff_cold with 0.250 V, a share of 0.504 (signoff sim, schematic, 2026-12-24). tt was not rerun.
