Control logic
=============

The control logic is not built yet. This page holds the rules that it must follow, so that the SystemVerilog and its self-checking bench start from them.

The logic runs from ``ctrl_clk``, the reference divided by two (75 MHz). The feedback clock drives a 4-bit Gray counter of its own, which ``ctrl_clk`` samples every cycle through a two-flop synchronizer, and the differences of the samples are accumulated, so that every feedback edge is counted.

Ports to the analog side
------------------------

Directions are those of the analog top level (``rumelo``). The logic drives the inputs and must hold their reset values from reset until the sequencer changes them. Every port swings between vss and vdd.

========== ========= ===================================================================== ================
Port       Direction Polarity                                                              Reset value
========== ========= ===================================================================== ================
band[3:0]  in        binary code, frequency rises with the code; code k turns the units     8 (``1000``)
                     on lines b0 to b(k-1) off
en         in        high enables the charge pump; low leaves it off and high impedance    0 (pump off)
preset     in        high connects vtune to the divider at 0.53 vdd                        1 (preset on)
vt_hi      out       high while vtune is above 0.67 vdd (released below 0.65 vdd)          none
vt_lo      out       high while vtune is below 0.41 vdd (released above 0.43 vdd)          none
ready      out       high once the bank lines and vtune stand at their levels and the      none
                     tail runs; low from power-up and after a loss of the supply
fb         out       feedback clock, 150 MHz in lock, counted on its rising edges          none
ref        in        150 MHz reference, rising edges compared with fb                      free-running
========== ========= ===================================================================== ================

The reset values matter for the analog side, not only for the logic. C1 and C2 of the loop filter return to vdd, so vtune starts at vdd and can only come down through the preset. The bank driver raises ready only after vtune has come below 0.8 vdd, and the tail stays off until then. A preset that waits for anything would therefore wait forever, and so would a sequencer that waits on fb edges, since the tank gives none before ready.

Start-up and band search
------------------------

From reset the loop is open, with ``preset`` high, ``en`` low and the band at 8. The sequencer first waits for ``ready``. The power_up bench measures the time from the supply reaching 1.71 V to ``ready`` at 4.4 to 8.6 us over the corners and both of its ramps, the slowest at ss_hot after a 100 ns ramp (signoff sim of the power_up bench at tt, ss_hot and ff_cold, schematic, with the final bank driver; 10.8 us with the driver before the brown-out repair). The wait ends after 100 us, more than nine times the slowest, with ``cal_fail`` set, so a tank that never starts can't hang the sequencer.

Once ``ready`` is high, the sequencer runs a binary search over ``band[3:0]``. Each trial waits 30 us for the bank lines and counts feedback edges against 1024 reference cycles. The loop then closes, and the tracking rule below already acts during acquisition, so a band picked one step off is corrected before lock is declared. ``cal_fail`` is also set when the code is at 0 or 15 and the monitor is still out of its window 60 us after the last step, or when no trial comes within 1.5 steps of 4.80 GHz. In ``cal_fail`` the preset stays on and the pump off until a restart.

``ready`` falling in any state sends the sequencer back to its reset state (preset on, pump off, band 8), from which it waits for ``ready`` again. It also sets ``ready_lost``, which is sticky in STATUS until written with 1, so that software sees a brown-out even when the loop has locked again since. ``ready`` passes through the same two-flop synchronizer as the monitor's outputs before the sequencer reads it.

Lock and loss of lock
---------------------

Lock is declared after four windows of 2048 reference cycles whose counts agree with 32 times the reference to one edge. After lock, the count error is carried from window to window instead of being cleared, and ``lol`` sets when the carried total reaches two edges. A loop that slips one edge in every window (4.80 GHz held 2 MHz beyond the fine range, for example) is then flagged within two windows, although no single window reads an error of two. ``lol`` is sticky in STATUS until written with 1. A watchdog in the feedback domain raises ``ref_lost`` when no reference edge comes for about 1 us, and then turns the pump off and the preset on asynchronously until a restart.

Tracking and hold
-----------------

While locked, the tracker reads ``vt_hi`` and ``vt_lo`` through a synchronizer and a debounce. When vtune stays above the high threshold or below the low one, it steps the band by one unit towards the window's centre and then waits 60 us before its next decision. The thresholds are fractions of vdd. ``vt_lo`` asserts below 0.41 vdd and releases above 0.43 vdd, and ``vt_hi`` asserts above 0.67 vdd and releases below 0.65 vdd, so the window runs from 0.734 to 1.207 V at tt and is narrowest at ss_hot, 0.697 to 1.146 V (monitor preset bench). One unit moves the lock point by about 0.25 V, at most 0.55 of the window (vco bench at ss_hot and ff_cold), so a step always lands inside it. At code 0 or 15 it sets ``track_limit`` instead. With ``hold`` set it makes no new step. A step already issued still slews its bank line for about 10 us, so STATUS has a ``held`` bit that is set once ``hold`` is set and the wait after the last step has ended. An ADC capture starts on ``held``, not on ``hold``.

Registers
---------

The register port is synchronous to ``ctrl_clk``, which the IP brings out, and has sel, write, addr[2:0], wdata[7:0] and rdata[7:0].

======== ===========================================================================================
Register Fields
======== ===========================================================================================
CTRL     enable, hold, track_en, restart (self-clearing)
BAND     force, code[3:0]
STATUS   locked, lol (write 1 to clear), ready_lost (write 1 to clear), cal_fail, ref_lost,
         track_limit, held
COUNT    last window count error
======== ===========================================================================================

The band in use and the sequencer state are read back from further addresses, since a field is 8 bits.

Cases for the bench
-------------------

Besides the cases of the design review, the bench must run these:

- power-up to lock, from reset with ``ready`` rising 10 us after it, through the search to ``locked``, with ``preset`` high and ``en`` low until the loop closes;
- ``ready`` held low, which must end in ``cal_fail`` 100 us after reset with the preset still on and the pump off, and the register port must still answer and a restart must start the wait again;
- ``ready`` falling while locked, which must bring back the reset values within a few ``ctrl_clk`` cycles and set ``ready_lost``;
- a constant offset of 2 MHz beyond the fine range with ``hold`` set (``lol`` must set);
- ``hold`` written 1 us after a tracker step (``held`` must stay low until the step has landed and the wait has ended).
