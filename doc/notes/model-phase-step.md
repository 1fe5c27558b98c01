# Model: the behavioural loop for the phase-step comparison

The model closes the loop around the Verilog-A oscillator and filter with a detector of XSPICE flops and a pump written as a B-source. The twin runs of `benches/loop_model.py` run it twice on one netlist, with and without a reference step, in the same way as the ten-cycle transistor runs. Every parameter comes from the block benches at the corner, and the model starts in lock at the tuning voltage that the transistors found.

## Edge timing

An adc_bridge acts at the first time point past a crossing, so it adds up to a time step of jitter to every detector edge. We put a breakpoint of the reference source 1 mV past the threshold, so that a time point falls where the detector takes the edge, and run the oscillator's edge with a 2 ps rise, which bounds the step across it to 0.5 ps. Steps between edges are held to 10 ps, because the trapezoidal rule slows the quadrature pair by about (wh)²/12 and a slower pair would walk away from lock.

## Pump

The detector and pump deliver a charge per cycle that is not Icp times the lag, so the pump carries the measured curve. A timer node counts the time that only one of up and dn has been on, and the pump drives the curve's slope at that lag into vtune. A pulse then delivers the curve's charge at the lag where it ends, whatever its length. The charge at zero lag flows while both are on. Past the ends of the curve (±100 ps) the pump current flows.

## Start in lock

The band's cubic, fitted over ±0.25 V of the starting voltage, is shifted to 4.80 GHz there, because the transistors start in lock at that voltage. The feedback starts at the lag whose charge per cycle supplies the current that the tank draws from vtune. The filter's inner node is a port of the Verilog-A filter, so that a deck can start it at vtune with .ic.

The divider delay enters the oscillator as a phase offset, which is the first-order form of a delay. A jump of vtune therefore moves the feedback edge at once by the delay times the relative frequency change, about 0.2 ps with a 0.6 ns delay and a 100 ps step.

## What was run

The unit tests cover a first-order case whose ten-cycle decay can be computed by hand (-100 ps times 0.9047 per cycle), and the model matched it within 0.1 ps at every edge. A Python event simulation of the same loop with 0.05 ps steps, outside the repository, agreed with the model within 0.4 ps over ten edges with the first build's filter. The two runs, 0.18 us simulated in all, take about 0.5 s. With a ripple capacitor whose time constant exceeds a reference period, the nominal twin starts about 1 ps off its steady lag and drifts by 0.5 ps over ten edges, which the twin difference cancels.
