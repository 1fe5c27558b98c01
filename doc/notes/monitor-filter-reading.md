# Monitor bench: reading the filter and the load on vtune

The monitor bench reads the filter from the impedance on vtune. At 1 kHz the node shows C1 + C2, and at 20 MHz it shows C2 in parallel with the series R and C1. The series branch still adds a susceptance of (1/wC1)/(R^2 + (1/wC1)^2) at 20 MHz, about 2% of C2, and the first version of the bench added it where it must be subtracted. C2 then read 2% high and C1 as much low, so the headroom on vtune came out about 0.02 pF small. The bench now subtracts it, and a few passes settle R and C2 together. Run on an ideal network of 12.7 kOhm, 37 pF and 1.0 pF, the extraction gives the three values back within 0.01%, and with the old sign C2 reads 1.021 pF (tests/test_monitor_filter.py).

C1/C2 must stay at 30 or more counting everything that hangs on vtune. The node under test therefore carries the filter, the preset switch (off), the monitor and the pump, enabled with its switches idle as between detector pulses, each fed from its own bias block. The monitor tank bench (benches/monitor_tank.sp) runs the oscillator at band 5 with its buffers, bias and loads, and measures the charge that vtune takes for 20 mV steps at 0.7, 0.95 and 1.2 V while the tank oscillates. It reads the filter again with the same extraction on the same node, without printing it. Its figure filter_vtune_headroom_pf is C1/30 less C2 as read (with pump, preset, monitor and wiring) and less the largest tank load, so it is the room still left on vtune and must not be negative.

The current into vtune carries a ripple of about 0.3 mA peak-to-peak at twice the tank frequency, and the tank's common mode drifts for tens of nanoseconds after start-up and after each ramp. Integrating the current between two instants, as a first version did, read -0.04 pF at 0.95 V at tt, because the window ends cut the ripple at arbitrary phases. The bench now averages the delivered charge over 2 ns windows (about 19 ripple periods) before and after each step, and removes the drift with the slope between two windows ahead of the step. In a scratch run at tt with a second oscillator that takes no steps, the difference of the two gave 0.351, 0.285 and 0.234 pF at the three points, and the single-oscillator reading 0.358, 0.274 and 0.222 pF.

The idle pump leaves about 70 nA on the node at tt, so the impedance is taken with vtune held at 0.95 V through 100 kOhm rather than 1 TOhm. The hold adds only conductance, which the control block subtracts before reading R. In the tank deck the filter section's bias block and pump are switched off before the transient, because the idle pump would otherwise set its time step.

## Figures

From the schematic, monitor bench (build/divider/m_tt, m_ss_hot and m_ff_cold), with the filter, pump and oscillator as they stood in the working tree at the time of the runs:

| Corner | R (kOhm) | C1 (pF) | C2 as read (pF) | Tank load at 0.7, 0.95, 1.2 V (pF) | Room on vtune (pF) |
|---|---|---|---|---|---|
| tt | 12.69 | 37.07 | 1.036 | 0.366, 0.259, 0.219 | -0.166 |
| ss_hot | 15.22 | 41.59 | 1.153 | 0.354, 0.312, 0.237 | -0.120 |
| ff_cold | 10.61 | 32.78 | 0.926 | 0.298, 0.293, 0.221 | -0.131 |

C2 as read includes the idle pump, the preset switch, the monitor inputs and the wiring on top of the 0.9 pF plate. With the oscillating tank counted, C1/30 falls short by 0.12 to 0.17 pF, so the ripple capacitor must shrink by about that much, or C1 grow, for C1/C2 to reach 30.
