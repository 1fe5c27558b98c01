Design review
=============

The architecture was read by people who had no part in it, working concrete cases by hand and in small loop models. A second reading of the architecture added cases 10 to 12. Three departures from the architecture came out of the first oscillator benches and are listed at the end. They have not yet had a review of their own, which stands in the pending list. Each case below failed the architecture as first written; the fix is now part of the design. Where the test that covers a case is not built yet, the case stands in the pending list of the sign-off.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With a binary bank, a tracker step across code 7 to 8 lets the slewed lines cross their switching points at different times. For about 0.6 us the tank carries up to seven extra units (400 MHz against a fine range of 174 MHz) and the loop slips four to six cycles.
     - blocker
     - Thermometer bank. The driver decodes band[3:0] into 15 equal units on their own lines, so one code step moves one line.
     - vco bench one-unit step (step_slew_us, step_excursion_mhz); model drift run (pending)
   * - 2
     - An LVT tuning pair crosses threshold near 1.15 V, so the gain is 0 to 50 MHz/V at the bottom of the window and 310 to 450 MHz/V at the top. Bandwidth and phase margin fail at both window edges.
     - blocker
     - nfet_01v8 tuning pair with its C-V centre near 0.96 V, tracking window 0.7 to 1.2 V, preset at the C-V centre.
     - vco bench gain at both monitor thresholds at every corner; model rows bandwidth and phase_margin (pending)
   * - 3
     - A divide-by-8 prescaler ahead of the counter makes one count 0.78 % of frequency. The search can end a band off, and a loss of lock needs nine slipped cycles before it is flagged.
     - serious
     - Gray counter on the feedback clock, sampled every 75 MHz cycle, so every feedback edge is counted.
     - logic bench (pending)
   * - 4
     - A band picked one step off can need more pull than the fine range has, and the tracker only acts once locked, so the loop sits at the pump rail.
     - serious
     - The tracker rule runs during acquisition. cal_fail when the code is at 0 or 15 and the monitor is still out of window 60 us after the step, or when no trial comes within 1.5 steps.
     - logic bench around the loop model (pending)
   * - 5
     - A lost reference stops the logic clock with the pump on, so vtune falls to the floor within 0.13 us and STATUS can't be read.
     - serious
     - Watchdog in the feedback domain raises ref_lost after about 1 us and asynchronously turns the pump off and the preset on.
     - logic bench and model run (pending)
   * - 6
     - At ss_hot with vtune at the top of the window, Icp, R and C all rise and the tuning pair adds 0.2 pF on vtune. Phase margin is 53 to 54 degrees with the sampling and divider delays.
     - serious
     - C1/C2 of 30 or more counting the vtune parasitics (R 12.7 kOhm, C1 37 pF, C2 1.0 pF), and a pump current of PTAT plus Vgs/R through res_high_po matched to the filter resistor.
     - bias bench (icpr_error_pct at every corner); model rows bandwidth and phase_margin (pending)
   * - 7
     - Pump mirrors of 30 um2 give a worst-of-ten mismatch near 3.1 %, and the up stack needs 0.43 V where 0.41 V is left at 1.3 V out and 1.71 V.
     - serious
     - Mirror devices of 300 um2 or more at gm/ID near 13, and an up stack within 0.35 V.
     - pump bench, ten seeds at every corner, with the Vds - Vdsat margin of each stack device
   * - 8
     - In the ten-cycle run a 1 MHz oscillator offset moves the feedback edge by 14 ps, 28 % of the correction, so the model comparison would fail a sound design.
     - serious
     - Twin runs on one netlist with and without the phase step, the correction taken as their difference, and the start set by a free-running pre-run to within 0.2 MHz.
     - loop bench (cycles_error_ratio); loop_offset bench row twin_offset_shift (5 mV off the pre-run's vtune moves the correction by 3.3 % at tt); model comparison (pending)
   * - 9
     - A bank line slewed in 1 us still leaves a 0.3 ns detector error, and a lock point at the window centre lands no step in the drift run, so its rows pass vacuously.
     - minor
     - Line slew of about 10 us, tracker wait of 60 us, and a drift run that starts near a window edge.
     - vco bench (step_slew_us); model drift run (pending)
   * - 10
     - Locked with hold set, the oscillator drifts until 4.80 GHz sits 2 MHz beyond the fine range. The feedback runs 417 ppm off, 0.85 edge a window, so every window reads 0 or 1 and lol never sets, while the ADC clock slips a cycle every 16 us.
     - serious
     - After lock, the count error is carried across windows and lol sets when the total reaches two.
     - logic bench case with a constant 2 MHz offset (pending)
   * - 11
     - Hold written 1 us after a tracker step does not stop the line that is still slewing, and no status field tells when the step has landed, so a capture started on hold is spoiled.
     - serious
     - A held status bit, set once hold is set and the wait after the last step has ended. Captures start on it.
     - logic bench case with hold written just after a step (pending)
   * - 12
     - With the centre tap at vdd the tank swings about 0.55 V a side, so at 1.89 V a bank unit with its line at vss sees about 2.4 V across 1.8 V oxide in every cycle.
     - serious
     - The driver stops the lines of switched-on units near 0.7 V, set by a diode on the bank bias, and the tail runs at 2.2 mA. The bank units now peak at 1.54 to 1.68 V and the tuning devices at 1.88 V at most.
     - vco bench rows bank_gate_stress, tuning_gate_stress and pair_gate_stress at every corner

Departures from the architecture found in the oscillator benches:

.. list-table::
   :header-rows: 1
   :widths: 36 36 28

   * - Case
     - Change
     - Covered by
   * - An nfet_01v8 tuning pair alone centres its C-V curve near 1.05 V at tt and 1.15 V at ff_cold, giving 105 MHz/V at 0.7 V against 414 MHz/V at 1.2 V at ff_cold. A pfet pair alone drops to 5 MHz/V at 1.2 V at slow and cold.
     - Half the tuning capacitance in an nfet_01v8 pair (gates on the tank), half in a pfet_01v8 pair (gates on vtune). The gain stays within a ratio of 2.7 over the window at every corner and crossing.
     - vco bench gains at both monitor thresholds
   * - The MOS parasitics of the pair, bank and loads give only about 0.13 pF a side, so band 7 ran at 5.55 GHz.
     - A thick-oxide nfet_g5v0d10v5 per side, always inverted, adds about 0.17 pF of fixed capacitance. Thin oxide there would see about 2.3 V.
     - vco bench rows band_low, band_high and band_overlap
   * - At 3 mA of tail current each side swings 0.79 V and peaks at 2.51 V.
     - Tail current of 2.2 mA.
     - vco bench rows oscillator_startup and the gate-stress rows
