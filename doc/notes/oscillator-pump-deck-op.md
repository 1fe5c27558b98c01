# Oscillator: the pump deck's operating point at ff_cold

The vco bench's pump deck holds dn on so that vtune starts at the pump's floor, and reads the tank's stress there. In the clean-clone run of make test on 2026-12-23 (schematic) its operating point failed at ff_cold. Dynamic gmin stepping, true gmin stepping and source stepping all failed (ngspice reported a singular matrix inside a res_xhigh_po of the bank driver's vtune tap), and ngspice fell back to a transient operating point that ran for over 30 minutes, so the bench reached its 60-minute limit and printed nothing at ff_cold. At tt and ss_hot the same deck converged by dynamic gmin stepping.

## Cause

The armed floor, the amplifier behind it and the ready latch's tap make a large nonlinear loop around vtune, and from a start of zero volts the Newton iterations do not find it. The operating point itself is sound. Run alone with `op`, the deck converged by source stepping at 0.461 V on vtune.

## Fix

The deck gives ngspice a hint, `.nodeset v(vtune)=0.46`, near the floor. With it the operating point converges by dynamic gmin stepping at 0.461 V, the same value, and the transient runs in about 3 minutes. A signoff sim of the whole vco bench at ff_cold with the hint met every vco row (build/work/lead/vco_ff, schematic). The whole of make test has not been rerun since.
