Long-run loop and the logic bench
=================================

The long-run loop runs the control logic in Icarus against a behavioural loop in ngspice for up to a millisecond of model time, which the loop bench's transistors and the model bench's twin runs can't reach. It can't resolve 4.8 GHz, so the oscillator integrates the divided phase and gives one edge every 32 cycles. ``benches/long_loop.py`` writes the deck from one dictionary of the loop's parameters and one of the case, compiles the logic with its harness, runs it and reads what it logged. The logic bench (``benches/logic.py``) runs its cases in it with nominal values, and the model bench's drift and cold-start runs call the same deck builder with each corner's fitted parameters.

The loop
--------

================== ==========================================================================================
Part               Model
================== ==========================================================================================
Oscillator         XSPICE ``d_osc`` on the divided frequency, which integrates the phase at every time point and
                   queues its next edge as an event, so a time point lands on every feedback edge; the divider
                   delay is its rise delay
Frequency          a node computed by behavioural sources: the curve of the lowest listed band at vtune, plus each
                   unit's step (the next band's curve less its own) times the share that its line has made, plus
                   the temperature coefficient times the temperature node's departure from 27 C, plus a constant
                   offset. vtune is clamped to the curves' span (0.5 to 1.3 V at the vco bench)
Bank lines         one a unit, slewing between the on and off levels at the measured full-swing rates (9.1 us
                   off, 6.1 us on at tt) towards the level that the band code asks for
Detector           tri-state detector of XSPICE flops with its reset delay, on the digital reference and feedback
Pump               the detector's gain near lock while one output is on, and the charge at zero lag spread over the
                   reset pulse while both are, gated by ``en`` and giving out over about 40 mV at the pump's
                   floor and ceiling
Filter and vtune   ``loop_filter_model.va`` with the fitted R, C1 and C2, the measured load and leak
Preset             vtune pulled to the divider's level through its measured resistance while ``preset`` is high
Tune monitor       ``vt_hi`` and ``vt_lo`` as set-reset latches on two comparators each, at the measured assert and
                   release levels
Reference          a second ``d_osc`` at 150 MHz, held while a case stops it
Logic              ``rumelo_ctrl`` inside ``model/long_harness.sv`` through d_cosim, with one input vector
                   (ref, fb, vt_hi, vt_lo) and one output vector (band, en, preset)
================== ==========================================================================================

The harness drives ``rst_n`` (from X to low at time zero, high at 20 ns), ``ready`` and the case's register writes, each between two falling edges of ``ctrl_clk``, and keeps ``sel`` high on a watched address in between. It logs every change of the logic's outputs and the watched register's read data to ``harness.log``, and the deck writes the reference and feedback edges that the detector sees to ``edges.vcd`` when a case asks for them. The harness keeps no clock or timer of its own besides those few events, and d_cosim's output delay is 1 ps, since Icarus otherwise loses feedback edges (doc/notes/long-loop-cosim.md).

The deck runs 210 to 375 model microseconds a wall minute on one core at its default largest step of 10 ns (logic bench cases of 50 to 420 us). A cold start of 1 ms with the logic bench's nominal values, warmed from 27 to 60 C after 300 us, ran in 3.8 minutes (264 us a minute, 2.2 million time points, 150 345 feedback edges) beside one other run, and held lock on band 4 to the end with a largest detector error of 4.8 ps after 300 us. Near lock the feedback edges agree with a run of the same deck at a tenth of the time step to well under a picosecond, and during pull-in from nanoseconds of error to about 1 % of that error (doc/notes/long-loop-edges.md).

Parameters
----------

The keys are those of the loop model's twin runs where they are shared, so a fit's ``parameters.json`` gives most of them. The module's docstring lists every key with its unit. The bands are given as one curve a code over one voltage grid, for every code that a run can visit. The lines' share table gives, for a unit whose line stands at a voltage, the share of that unit's frequency step that the tank has made; at tt it is 0, 0.20, 0.55, 0.86 and 1 at 0.72, 0.99, 1.26, 1.53 and 1.80 V (snapshots of the vco bench's step from code 3).

A case gives the run's length, when ``ready`` rises and falls, when the reference stops and resumes, the register writes, the watched address, the temperature as a number or a piecewise-linear curve in degrees C, a frequency offset in the same two forms, the largest time step and whether edges are written. ``run()`` returns the harness log's states and writes and, when asked, the edges; ``edge_errors()`` gives the detector's error at each reference edge (positive with the feedback late).

The logic bench
---------------

The bench simulates no corner and fits nothing. Its loop takes nominal values typed in from the tt runs of the clean-clone run of make test at 74b2435 on 2026-12-24 (model, vco, pump and monitor_preset benches, schematic), each group with its source beside it. Each case is one run of the long-run loop, two at a time (``--jobs``), and prints one line, ``case NAME pass|fail (what was read)``. A run that fails is a failed case and fails the command. The bench then runs the logic's reset test and its synthesis check and prints ``cases``, ``failures`` (failed checks, the reset test and synthesis included), ``reset_unknowns`` and ``latches``.

=================== ===================================================================================================
Case                What it runs and checks
=================== ===================================================================================================
cold_start          ``ready`` rises 10 us after reset; the search picks a band, and the loop stays open (preset on,
                    pump off) until it closes, then locks with no ``cal_fail`` or ``lol``
band_one_step_high  band 8 holds 4.80 GHz near the preset and BAND forces code 9 (design review, case 4): the tracker
                    steps to 8 before lock is declared, and the loop locks on 8
calibration_fails   an offset leaves code 15 at 1.3 V 100 MHz short: the search climbs 8, 12, 14, 15 and ends in
                    ``cal_fail`` with the preset on and the pump never on
reference_lost      locked on band 8, the reference stops at 100 us for 20 us (case 5): ``ref_lost`` within 1.5 us,
                    pump off and preset on until a restart at 126 us, locked again after it
drift_beyond_range  the search picks code 15, which locks near 1.1 V; warming takes the top of its range to 2 MHz
                    below 4.80 GHz, so the loop slips about 0.85 edge a window (case 10): ``lol`` after the target
                    leaves the range and not before, and ``locked`` drops with it
drift_lands_a_step  code 8 locks near 1.15 V and 30 C of warming takes vtune over ``vt_hi`` (case 9): the tracker steps
                    once, to 9, with ``locked`` held and no ``lol``
injected_slip       locked on band 8, the oscillator is pulled 800 MHz low for 200 ns, faster than the pump can
                    follow (case 3's injected slip): ``lol`` within two windows and not before, ``locked`` drops
restart_register    locked on a forced band 8, the force is cleared and CTRL.restart written: the reset state comes
                    back, the search runs again and the loop locks again
count_plus_0p2,     band 8 at the preset runs 0.2 % fast or 0.5 % slow, and COUNT after the first trial reads 2 or
count_minus_0p5     -5 (case 3); the check takes either integer next to 1024 times the offset
ready_held_low      ``ready`` never rises: ``cal_fail`` 100 us after reset, preset on and pump off throughout, STATUS
                    reads ``cal_fail``, and a restart clears it and waits again
ready_falls         locked on band 8, ``ready`` falls at 120 us: within 10 ``ctrl_clk`` cycles the band is 8, the pump
                    off, the preset on, ``locked`` low and STATUS.ready_lost set
=================== ===================================================================================================

The cases that don't test the search force band 8 and move the bands by an offset, which reaches lock soonest. A forced band waits 30 us for its lines before the loop closes, as a search result does (doc/notes/model-drift-forced-band.md). Times and readings of the last run are in the README.

The fault ``tests/faults/lol_cleared_each_window.patch`` clears the lock detector's carried error at every window, so only a window two edges off on its own sets ``lol``; drift_beyond_range must then fail.
