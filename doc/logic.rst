Control logic
=============

The control logic is not built yet. This page holds the rules that it must follow, so that the SystemVerilog and its self-checking bench start from them.

The logic runs from ``ctrl_clk``, the reference divided by two (75 MHz). The feedback clock drives a 4-bit Gray counter of its own, which ``ctrl_clk`` samples every cycle through a two-flop synchronizer, and the differences of the samples are accumulated, so that every feedback edge is counted.

Start-up and band search
------------------------

After reset the sequencer waits for the bias and the oscillator, opens the loop (``en`` low, ``preset`` high) and runs a binary search over ``band[3:0]``. The frequency rises with the code, and code 0 is the lowest band. Each trial waits 30 us for the bank lines and counts feedback edges against 1024 reference cycles. The loop then closes, and the tracking rule below already acts during acquisition, so a band picked one step off is corrected before lock is declared. ``cal_fail`` is set when the code is at 0 or 15 and the monitor is still out of its window 60 us after the last step, or when no trial comes within 1.5 steps of 4.80 GHz.

Lock and loss of lock
---------------------

Lock is declared after four windows of 2048 reference cycles whose counts agree with 32 times the reference to one edge. After lock, the count error is carried from window to window instead of being cleared, and ``lol`` sets when the carried total reaches two edges. A loop that slips one edge in every window (4.80 GHz held 2 MHz beyond the fine range, for example) is then flagged within two windows, although no single window reads an error of two. ``lol`` is sticky in STATUS until written with 1. A watchdog in the feedback domain raises ``ref_lost`` when no reference edge comes for about 1 us, and then turns the pump off and the preset on asynchronously until a restart.

Tracking and hold
-----------------

While locked, the tracker reads ``vt_hi`` and ``vt_lo`` through a synchronizer and a debounce. When vtune stays above the high threshold or below the low one, it steps the band by one unit towards the window's centre and then waits 60 us before its next decision. The thresholds are fractions of vdd. ``vt_lo`` asserts below 0.41 vdd and releases above 0.43 vdd, and ``vt_hi`` asserts above 0.67 vdd and releases below 0.65 vdd, so the window runs from 0.734 to 1.207 V at tt and is narrowest at ss_hot, 0.697 to 1.146 V (monitor preset bench). One unit moves the lock point by about 0.25 V, at most 0.55 of the window (vco bench at ss_hot and ff_cold), so a step always lands inside it. At code 0 or 15 it sets ``track_limit`` instead. With ``hold`` set it makes no new step. A step already issued still slews its bank line for about 10 us, so STATUS has a ``held`` bit that is set once ``hold`` is set and the wait after the last step has ended. An ADC capture starts on ``held``, not on ``hold``.

Cases for the bench
-------------------

Besides the cases of the design review, the bench must hold a constant offset of 2 MHz beyond the fine range with ``hold`` set (``lol`` must set), and ``hold`` written 1 us after a tracker step (``held`` must stay low until the step has landed and the wait has ended).
