# Monitor: false chatter at the high threshold

The first runs of the monitor bench showed vt_hi toggling for about 300 ns as the slow vtune ramp crossed 0.67 vdd, so the falling threshold was measured on the rising edge and the hysteresis read as zero at tt, and again in one of six mismatch samples after a redesign of the switch drive. The waveforms alternated sign from one time point to the next, which is the ringing of trapezoidal integration at 20 ns steps across the comparator's regenerative edge. The same mismatch sample gives one clean edge each way with Gear integration at 20 ns, and its rising edge is also clean with trapezoidal integration at a 2 ns maximum step (schematic, ngspice runs outside signoff). The bench now uses Gear, because it contains no oscillator whose amplitude Gear would damp. We kept the redesigned drive of the reference switches from two consecutive inverters, so href moves on one sharp pair of edges and the vt_hi load stays outside the feedback loop.
