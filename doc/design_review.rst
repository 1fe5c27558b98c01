Design review
=============

Each reading of the architecture hunted one kind of failure and worked concrete cases by hand and in small loop models, from the specification, the locked limits and the architecture alone. A second reading of the architecture added cases 10 to 12. Three departures from the architecture came out of the first oscillator benches and are listed after the first table. Each case below failed the architecture as first written, and the fix is now part of the design. Where the test that covers a case is not built yet, the case stands in the pending list of the sign-off.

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
     - vco rows bank_step_slew and bank_step_lines (exactly one line moves in each of four steps), with the excursion from snapshots printed as step_excursion_mhz; model rows drift_no_loss and drift_steps (drift run with the logic, every corner)
   * - 2
     - An LVT tuning pair crosses threshold near 1.15 V, so the gain is 0 to 50 MHz/V at the bottom of the window and 310 to 450 MHz/V at the top. Bandwidth and phase margin fail at both window edges.
     - blocker
     - nfet_01v8 tuning pair with its C-V centre near 0.96 V, tracking window 0.7 to 1.2 V, preset at the C-V centre.
     - model rows bandwidth and phase_margin at the point gains at both monitor thresholds that the model bench measures, at every corner; vco row gain_flatness
   * - 3
     - A divide-by-8 prescaler ahead of the counter makes one count 0.78 % of frequency. The search can end a band off, and a loss of lock needs nine slipped cycles before it is flagged.
     - serious
     - Gray counter on the feedback clock, sampled every 75 MHz cycle, so every feedback edge is counted.
     - logic bench case count_plus_0p2 and count_minus_0p5 (COUNT reads 2 and -5)
   * - 4
     - A band picked one step off can need more pull than the fine range has, and the tracker only acts once locked, so the loop sits at the pump rail.
     - serious
     - The tracker rule runs during acquisition. cal_fail when the code is at 0 or 15 and the monitor is still out of window 60 us after the step, or when no trial comes within 1.5 steps.
     - logic bench cases band_one_step_high and calibration_fails
   * - 5
     - A lost reference stops the logic clock with the pump on, so vtune falls to the floor within 0.13 us and STATUS can't be read.
     - serious
     - Watchdog in the feedback domain raises ref_lost after about 1 us and asynchronously turns the pump off and the preset on.
     - logic bench case reference_lost (ref_lost, pump off and preset on until a restart, then lock again)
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
     - loop rows lock_sign, twin_offset_shift (the loop bench at tt reruns the twins with vtune 5 mV off the pre-run's value) and model_agreement
   * - 9
     - A bank line slewed in 1 us still leaves a 0.3 ns detector error, and a lock point at the window centre lands no step in the drift run, so its rows pass vacuously.
     - minor
     - Line slew of about 10 us, tracker wait of 60 us, and a drift run that starts near a window edge.
     - vco bench (step_slew_us); model drift run from a lock point near a threshold, with the peak detector error of each step in the model bench's log (rows drift_no_loss and drift_steps, every corner)
   * - 10
     - Locked with hold set, the oscillator drifts until 4.80 GHz sits 2 MHz beyond the fine range. The feedback runs 417 ppm off, 0.85 edge a window, so every window reads 0 or 1 and lol never sets, while the ADC clock slips a cycle every 16 us.
     - serious
     - After lock, the count error is carried across windows and lol sets when the total reaches two.
     - logic bench case drift_beyond_range (4.80 GHz 2 MHz beyond code 15 sets lol) and the fault lol_cleared_each_window, which that case catches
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

Departures from the architecture found in the first oscillator benches. The review of the first loop below took them up in cases 15, 16 and 21, and the second and third have since been replaced. The tank now has no fixed capacitor at all and a coil of 1.16 nH a half, where the architecture adds thin-oxide units held on. That change has had no review of its own and stands in the pending list (review_tank_plan).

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

Review of the first loop
------------------------

The first loop as built was read again in three parts (the oscillator and feedback path; the detector, pump, filter, bias, preset and monitor; the loop bench and its method), from its netlists, benches, measurement code and the CI run of that build, with five short ngspice runs at tt for the open questions. The cases below came out of it. Figures in the last column are from the schematic, in the runs that the column names, at tt, ss_hot and ff_cold.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - The loop's gain was 2 to 2.7 times the plan. Near lock the detector and pump moved 193 to 309 uA of charge per unit of phase against a DC current of 120 uA, because the reset had no added delay, the switch drive was skewed on purpose and the output cascodes' sources floated while their switches were off. The oscillator's gain where the loop locks was 340 to 360 MHz/V. The crossover was 4.5 to 5 MHz at tt and the ten-cycle correction overshot at ff_cold.
     - blocker
     - A reset delay of about 0.4 ns made of three long-channel inverters and a driver, matched complementary switch drive, keepers that hold each output cascode on, and dummy switches. The tuning pairs were resized for a flatter gain, and the loop is designed from the measured detector gain and oscillator gains.
     - pfd_pump row detector_gain_error (gain over +-20 and +-100 ps against the DC current the same bench measures); vco row gain_flatness; model rows bandwidth and phase_margin; loop rows lock_sign and model_agreement
   * - 14
     - Static phase error was set by detector timing, not pump mismatch. One ss_hot seed gave 35.3 ps from a systematic offset that moved 14 ps between corners and the spread of small output stages and kit buffers.
     - serious
     - Output stages four times wider at the same ratios, flip-flops twice as wide, a sky130_fd_sc_hd__buf_4 on the reference, the feedback driven in the bench as in the top level, and the null centred over the corners by the keepers' balance. Weak cross-coupled pairs tie each switch drive to its complement and a MIM dummy matches the reference input's load to the feedback's, so the null also holds at ss and -40 °C (doc/crossings.rst).
     - pfd_pump row static_phase_error at ten seeds and three corners
   * - 15
     - The oscillator bench fed the tail an ideal 100 uA, and the bias gives 121 uA at ff_cold, so the tuning devices came within a few millivolts of their 1.95 V rating. Below 0.5 V of vtune, where the pump could pull it, the tuning oxide saw about 2.1 V. Every bias output follows 1/R of res_high_po.
     - serious
     - Every bench feeds its blocks from the bias block. The tail is an amplitude loop whose set point is a current times segments of the bias resistor's own geometry, which holds over the corners. The pump has a floor near 0.46 V, so vtune can't be pulled to ground. While dn is held longer than a lock pulse, the floor's follower is armed at a replica bias, so it stops a falling vtune within about 1.1 ns of its passing 0.5 V when the pump has been enabled for a while (note "The pump's floor"). With the feedback 3 ns early at the enable the pump's own case (3.4 ns dn pulses from the enable) holds 0.46 V, and the loop's stress runs on the present circuits hold vtune at 0.464 V or more at every corner (make stress, outside CI for time)
     - vco rows bank_gate_stress, tuning_gate_stress and pair_gate_stress, including a run with the pump holding dn on vtune; vco row oscillator_startup; pump rows pump_floor and pump_lost_reference (dn switched on from 1.0 V through the loop filter and held 1 us: lowest output 0.456 V at tt and 0.454 V at ff_cold, the lowest of the three corners, in the pump bench on the schematic)
   * - 16
     - The tank's MOS capacitors are simulated without their channel resistance, and the thick-oxide fixed capacitor had a Q of 23 and a fully-on noise that the kit models wrongly.
     - serious
     - The thick-oxide devices are gone. The coil grew from 1 to 1.16 nH a half, so the bands need no added fixed capacitance. The check of start-up, swing and stress with NQS copies of the tank's capacitors comes with the drawn tank.
     - vco band rows; NQS variant listed in the pending list (oscillator_nqs)
   * - 17
     - Enabling the pump pulled vtune from 0.90 to 0.10 V at ss_hot within 0.2 us, so the settling rows measured the pump's start-up.
     - serious
     - The output cascodes stay off until a bias-ready signal inside the pump rises, about 0.2 us after en.
     - loop row settling_vtune_floor (lowest vtune of the settling run, at least 0.5 V)
   * - 18
     - The settling run held +15.8 ps where the detector bench's zero was -5.7 ps, with a largest time step of 1 ns across the switches' 200 ps tails.
     - serious
     - The judged window of the settling run is simulated with a step of at most 5 ps, and its signed mean is printed beside the detector bench's signed zero.
     - loop figure settling_mean_ps against pfd_pump static_zero_ps, 1.7 to 2.6 ps apart at the three corners once the tank's draw on vtune is read after its swing has come to rest (doc/notes/loop-settling-zero.md)
   * - 19
     - Only vtune had an initial value in the ten-cycle twins, so the nominal twin drifted 4.6 ps at tt and 13.4 ps at ff_cold.
     - serious
     - Every filter node starts at its oscillating mean, and the reference edges before the ten cycles follow the pre-run's own feedback edges.
     - loop row twin_drift (at most 6 ps), met at tt and ss_hot and listed at ff_cold
   * - 20
     - tspc_div2, vco_buf, div4, the tail, the bank driver and the CML buffer had no wire loads on their internal nodes, and the divider bench carried a table of top bands copied from the oscillator bench.
     - serious
     - Wire loads on every internal node, with wider first buffer and TSPC devices where the slow, cold crossing needed them. The divider is tested at a fixed 6.6 GHz at every corner, above every band shown anywhere.
     - divider rows divider_top_band, buffer_tank_load and cml_swing; divider figure first_stage_max_mhz
   * - 21
     - The oscillator's gain was printed at the window's edges only, while it ran from 131 to 351 MHz/V over the lock band at tt.
     - serious
     - The vco bench prints the gain at the lock point and the least and greatest over 0.7 to 1.2 V for each band that can hold lock, and the model reads bandwidth and margin at all three.
     - vco row gain_flatness; model rows bandwidth and phase_margin
   * - 22
     - The load on vtune was a constant 0.2 pF in the model, where the oscillating tank puts 0.25 to 0.53 pF and the pump about 0.1 pF on it.
     - minor
     - The model and loop benches measure the load and the model carries it. C2 is sized against it.
     - monitor row filter_vtune_headroom (C1/30 less C2 and the measured loads); vco figure vtune_load_ff
   * - 23
     - The coil was two uncoupled 1 nH halves with no substrate branch.
     - minor
     - A differential pi model with series L and R, oxide capacitance and substrate resistance at each end and at the tap, Q = 10 at 4.8 GHz and 27 C, the series resistance following aluminium's temperature coefficient.
     - vco bench band rows
   * - 24
     - The supply tunes the oscillator through the centre tap and the bank's undecoupled on level.
     - minor
     - The on level is decoupled with 3.6 pF, returned to vdd since case 28.
     - vco row oscillator_pushing (case 28)
   * - 25
     - 4 ps steps gave 44.7 steps a cycle at 5.6 GHz, monitor.sp added the series branch's susceptance instead of subtracting it, the detector bench passed a failed measure, the windowed-mean test could not tell the window from the record, and this page said that people read the plan.
     - minor
     - 3.5 ps steps, the sign fixed, a failed measure fails the bench, a window test whose answer depends on the window, and plain wording.
     - tests/test_monitor_filter.py, tests/test_pfd_pump.py, tests/test_measure.py

Review of the loop at every corner
----------------------------------

The loop as designed from its measured gains was read again in three parts (its dynamics and the model, the oscillator and the tank's departure from the architecture, the benches and CI's time), from its netlists, benches, measurement code, the pending list and a clean-clone CI run, with five short ngspice runs at tt and ff_cold for the open questions. The tank's departure (no fixed capacitance, 1.16 nH a half) was accepted on the conditions in cases 16, 27, 28 and 37. Figures below are from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - When the pump was enabled with the feedback early, or dn stayed on with the reference lost, vtune fell to 0.11 to 0.22 V for 46 to 110 ns before the floor acted, because the floor follower's gate slewed from ground on 2.2 uA. The tuning devices then saw about 1.96 V.
     - serious
     - The floor is armed at a replica level (varm) whenever dn stays on longer than a lock pulse, and stays armed about 30 ns after each long pulse. Resistors hold the replica and its reference near their levels until the pump's bias is ready, so the floor holds from the first pulse after the enable.
     - pump rows pump_lost_reference (dn held 1 us from 1.0 V) and pump_enable_early (3.4 ns dn pulses from the enable, ten seeds); the loop's stress runs with the feedback 3 ns early and late are a make target outside CI (pending, loop_stress)
   * - 27
     - The tail started before the bank lines and vtune stood at their levels. From the operating point at ff_cold it started at 11 mA and the tank peaked at 3.28 V, and after a supply ramp the bank units saw 2.2 to 2.36 V for microseconds.
     - serious
     - A set-dominant ready latch in the bank driver sets once vtune is below 0.8 vdd and, where the lines' sense works (typical transistors at 27 C, slow ones at 125 C, fast ones at both ends), every line commanded on is within about 0.25 V of the on level, and clears only when the supply is lost. With typical transistors at -40 C and slow ones at 27 C and below the sense reads every line as arrived, so ready does not wait for the lines there. The tail and its clamp's reference are held at vss until ready, and the reference then rises through an RC of about 75 ns.
     - power_up rows power_up_pair_oxide, power_up_tuning_oxide and power_up_bank_oxide over a 100 ns and a 2 us ramp at every corner, with the start over running current printed, which run in make stress outside CI for CI's time (pending, power_up_outside_ci)
   * - 28
     - Every capacitor between a tank control and vss turned supply noise into tuning, since the centre tap is on vdd. At 20 mV on vdd the pushing was -526 MHz/V against a gain of +299 MHz/V at tt.
     - serious
     - C1, C2, the bank lines' capacitors and the on level's hold return to vdd.
     - vco row oscillator_pushing (the 10 MHz pushing with vtune held by the filter alone, at most half the lock-point gain), with the DC pushing printed; the jitter estimate's supply term (pending)
   * - 29
     - Bandwidth was judged over 0.7 to 1.2 V, from slopes over 0.1 V, while the monitor's thresholds sit at 0.39 and 0.67 of vdd. Over the real window the crossover reached 1.54 MHz at ss_hot, and the spur used the lock-point gain only.
     - serious
     - Each bench that judges something in the window measures the thresholds itself, with the tune monitor fed from the bias block. The model bench reads point gains from a spline of each band curve at both thresholds and the lock point. The pfd_pump bench takes the spur at the greatest gain in its window.
     - model rows bandwidth and phase_margin; pfd_pump row reference_spur; the crossings (pending)
   * - 30
     - The model and pfd_pump benches differed by 5 % on the detector gain, because one held vtune and the other drove the filter. Bandwidth was not defined, and the tt lock points crossed over at 2.43 and 2.58 MHz.
     - serious
     - One held-vtune charge run and one near-lock fit serve both benches. Bandwidth is the open-loop unity-gain crossover, and the closed loop's -3 dB and peaking are printed beside it. The filter resistor is four segments (12.7 kOhm at tt).
     - pfd_pump row detector_gain_error; model rows bandwidth and phase_margin; bias row pump_icp_r
   * - 31
     - Row 1 named a step excursion that no bench printed, and the one-unit step saved only one line.
     - serious
     - The step saves all 15 lines and counts those that move by more than 10 % of the step. The frequency along the step comes from snapshots of the lines with the tail on.
     - vco row bank_step_lines for steps 7 to 8, 8 to 7, 3 to 4 and 4 to 3, with step_excursion_mhz printed
   * - 32
     - The crossings record was of older circuits.
     - serious
     - Every crossing is rerun on the final circuits before release, each cell naming its run.
     - make crossings (pending, crossings)
   * - 33
     - The detector gain row was judged at the nominal run while every seed printed a figure, and one seed read 15.4 % against 15 %.
     - serious
     - The row is judged at ten seeds at every corner.
     - pfd_pump row detector_gain_error
   * - 34
     - The deck measurements had no tests, so a halved formula or a dropped sign would pass.
     - minor
     - Each deck's measurement lines run on ideal sources with known answers, in both orders where a worst is picked, and a missing vector fails.
     - tests/test_pump_deck.py, tests/test_bias_deck.py, tests/test_monitor_deck.py, tests/test_vco_stress.py
   * - 35
     - A fresh machine was not set up by the README's commands (python3-venv missing, a fallback to a fixed kit path).
     - minor
     - .ci/run installs every package that the Makefile uses, and the Makefile and scripts stop on an unset PDK_ROOT.
     - .ci/run on a clean clone with an empty HOME
   * - 36
     - make test took 79 of CI's 120 minutes with much of the specification still to come.
     - serious
     - The monitor bench is split into three decks, the offset twins run inside the loop bench at tt, each pfd_pump run probes the oscillator for less, and the model bench runs its band curves at 4 ps. The loop bench's pre-runs and twins step at 2 ps, which moved the twin drift by at most 0.4 ps and the model error by at most 0.1 % over the three corners (3.5 ps moved the drift by 0.506 ps at tt). The vco bench's oscillator decks step at 7 ps with each frequency converted to its 3.5 ps reading, the pfd_pump bench's charge run, probes and filter runs are shorter, and the loop bench fits only its own band with a 10 ps grid in its judged microsecond. The loop bench's first pre-run runs beside the fit's lock-point runs, and the pump deck sweeps in ngspice's own mode, each with the same figures. make test took 56 minutes on a fresh clone at commit 3fe0031 on a quiet machine, still over the 40 aimed at. The seed bandwidth of the pfd_pump bench and the supply bench then took it to 64 minutes at commit 74b2435.
     - the run times in the README (pending, ci_time)
   * - 37
     - No row held one bank step inside the tracking window.
     - minor
     - The vco bench reads the move that the tracker makes, from a threshold to the neighbouring band, against the window between the thresholds it measures.
     - vco row bank_step_in_window
   * - 38
     - After a supply dip the bank lines stood far above their on level and ready stayed set. A line at the on level was held only by its slew sink, which sinks about 0.2 uA, while its capacitor to vdd lifted it on the return, so a dip to 1.2 V for 3 us left a line 0.2 to 0.4 V high for microseconds (about 118 MHz on the running tank), and even a step to 1.71 V for 1 us left the lines 68 mV high for about 2 us.
     - serious
     - Once every line commanded on has arrived, a long switch beside each on line's sink ties it to the on level, which is now a follower over the old diode and sources as hard as it sinks. A supply-loss detector in the bank driver (the bias current through segments of the bias resistor's geometry against a tap of vdd, with hysteresis and a guard that reads a missing bias or a supply below about 1.3 V as lost) clears ready, so the tail stops and restarts through its soft start and the sequencer starts again from reset.
     - supply rows line_departure (1.89 to 1.71 V for 1 us and back, codes 0 and 4), supply_trip, supply_release and supply_hysteresis (ten seeds), every corner; brown-out runs of the power_up bench to 1.5 and 1.2 V for 1 and 3 us with rows dip_pair_oxide, dip_tuning_oxide and dip_bank_oxide (make stress)
   * - 39
     - The tank could not start until the preset was on, while the logic's rules turned the preset on only after waiting for the oscillator, and ready was not a port, so a sequencer waiting on the tank would hang with no rule to end it.
     - serious
     - ready is a port of the oscillator level and the top level. The logic's rules give a port table with reset values (preset on, en off, band 8), and the sequencer waits for ready with a 100 us time-out that ends in cal_fail. ready falling sends it back to reset and sets ready_lost.
     - power_up bench at the reset values with the time from 1.71 V to ready at every corner (make stress); supply row ready_after_supply from ramps of 100 ns and 2 us, every corner; the logic bench's cases cold_start, ready_held_low and ready_falls; model row cold_start_lock; tests/test_port_lists.py
   * - 40
     - The least bandwidth was judged at the nominal detector gain, 1.249 MHz at ss_hot (band 3 at vt_lo), and a seed that the pfd_pump bench already simulates crossed over at 1.175 MHz.
     - serious
     - The monitor's low threshold moved from 0.39 to 0.41 vdd (release 0.43 vdd), where the oscillator gain is higher, with the filter unchanged. Each pfd_pump seed reads its own bandwidth and phase margin through the model's loop gain, with its own detector gain, thresholds and point gains at every band that holds lock. The point gains now come from one oscillator copy stepped on both sides, since two copies 50 mV apart carried their own mismatch.
     - pfd_pump rows seed_bandwidth_least, seed_bandwidth_greatest and seed_phase_margin (ten seeds, every corner); model rows bandwidth and phase_margin
