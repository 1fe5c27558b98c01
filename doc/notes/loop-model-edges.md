# Loop: feedback edges of the behavioural oscillator

In the first settling runs the feedback edge of the behavioural oscillator landed up to 25 ps away from where a run with finer steps put it, and the error changed with the maximum time step. The edge is an algebraic function of the quadrature states, so ngspice's truncation error control never sees it and steps of 100 ps jumped across a 30 ps edge. A second error came from the trapezoidal rule itself, which slows a simulated rotation by about (ωh)²/12, or 0.07% at 100 ps steps, as if the oscillator ran 3.5 MHz low.

The model now calls $bound_step so that steps halve on the way to each edge and stay at a quarter of the rise time across it, and the quadrature pair turns at a quarter of the feedback rate with the edge angle taken as four times its angle, which cuts the warp by 16. A free-running check of the model alone (feedback at 150 MHz, 100 ps steps between edges) now reads 45 ppm low, against 177 ppm with a plain quadrature pair at 50 ps steps.
