Control logic
=============

The control logic is SystemVerilog in ``rtl/``, one module a file, with ``rumelo_ctrl`` as its top. It finds the band at start-up, declares lock and loss of lock, steps the band while the loop runs and answers a small register port. It runs from ``ctrl_clk``, the reference divided by two in its first flop (75 MHz). The feedback clock drives a 4-bit Gray counter of its own, which ``ctrl_clk`` samples every cycle through a two-flop synchronizer, and the differences of the samples are accumulated, so that every feedback edge is counted. A watchdog in the feedback domain notices a lost reference, which also stops ``ctrl_clk``.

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
ready      out       enables the tail; high only once vtune is below 0.8 vdd, at every     none
                     corner, and waits for the bank lines as well only where their sense
                     works (Rumelo, Design notes); low from power-up and after a loss of
                     the supply
fb         out       feedback clock, 150 MHz in lock, counted on its rising edges          none
ref        in        150 MHz reference, rising edges compared with fb                      free-running
========== ========= ===================================================================== ================

The reset values matter for the analog side, not only for the logic. C1 and C2 of the loop filter return to vdd, so vtune starts at vdd and can only come down through the preset. The bank driver raises ready only after vtune has come below 0.8 vdd, and the tail stays off until then. A preset that waits for anything would therefore wait forever, and so would a sequencer that waits on fb edges, since the tank gives none before ready.

The other ports of ``rumelo_ctrl`` belong to the logic alone.

============ ========= =====================================================================
Port         Direction Meaning
============ ========= =====================================================================
rst_n        in        asynchronous power-on reset, active low
ready,       in        asynchronous, each through a two-flop synchronizer on ``ctrl_clk``
vt_hi, vt_lo
sel, write   in        register port, synchronous to ``ctrl_clk``
addr[2:0],
wdata[7:0]
ctrl_clk     out       75 MHz logic clock, low in reset
rdata[7:0]   out       register read data, combinational from ``addr`` while ``sel`` is high
ref_lost     out       no reference edge for 150 feedback cycles, until a restart
locked       out       lock declared
lol          out       sticky loss of lock, the same bit as STATUS.lol
cal_fail     out       calibration failed, until a restart
============ ========= =====================================================================

Start-up and band search
------------------------

From reset the loop is open, with ``preset`` high, ``en`` low and the band at 8. The sequencer first waits for ``ready``. The power_up bench measures the time from the supply reaching 1.71 V to ``ready`` at 4.4 to 8.6 us over the corners and both of its ramps, the slowest at ss_hot after a 100 ns ramp (signoff sim of the power_up bench at tt, ss_hot and ff_cold, schematic, with the final bank driver; 10.8 us with the driver before the brown-out repair). The wait ends after 100 us, more than nine times the slowest, with ``cal_fail`` set, so a tank that never starts can't hang the sequencer.

Once ``ready`` is high, the sequencer runs a binary search over ``band[3:0]``, from bit 3 down. Each trial sets the band, waits 30 us for the bank lines and counts feedback edges against 1024 reference cycles with the preset on. A count short of the reference keeps the trial's bit, since the frequency rises with the code. The search ends on the trial that came nearest, which is the code that the bits leave or the one above it, so a target at 10.8 units ends on 11 and not 10. Code 0 is the one code the bits never try, so it gets a fifth trial when every other trial was fast. When the nearest trial is not the last one, its band gets another 30 us with the preset on, so that the pump never comes on while a line still slews. The loop then closes, and the tracking rule below already acts during acquisition, so a band picked one step off is corrected before lock is declared. ``cal_fail`` is also set when the code is at 0 or 15 and the monitor is still out of its window 60 us after the last step, or when no trial comes within 1.5 steps of 4.80 GHz. In ``cal_fail`` the preset stays on and the pump off until a restart.

``ready`` falling in any state sends the sequencer back to its reset state (preset on, pump off, band 8), from which it waits for ``ready`` again. The register checks below measure under four ``ctrl_clk`` cycles from the fall to the reset values. In ``cal_fail`` or with the reference lost, a fall returns the band to 8 but the state holds until a restart. It also sets ``ready_lost``, which is sticky in STATUS until written with 1, so that software sees a brown-out even when the loop has locked again since. ``ready`` passes through the same two-flop synchronizer as the monitor's outputs before the sequencer reads it.

Lock and loss of lock
---------------------

Lock is declared after four windows of 2048 reference cycles whose counts agree with 32 times the reference to one edge. After lock, the count error is carried from window to window instead of being cleared, and ``lol`` sets when the carried total reaches two edges. A loop that slips one edge in every window (4.80 GHz held 2 MHz beyond the fine range, for example) is then flagged within two windows, although no single window reads an error of two. ``lol`` is sticky in STATUS until written with 1. A watchdog in the feedback domain raises ``ref_lost`` when no reference edge comes for 150 feedback cycles (1 us in lock), and then turns the pump off and the preset on asynchronously until a restart. The watchdog sees the reference through a flop that ``ctrl_clk`` toggles every cycle, which the feedback clock samples through two flops. Once the reference is back, ``ref_lost`` reaches STATUS, the sequencer parks in its LOST state, ``locked`` drops and ``lol`` sets if the loop was locked. Software then writes ``restart``.

Tracking and hold
-----------------

From the closing of the loop, the tracker reads ``vt_hi`` and ``vt_lo`` through a synchronizer and a debounce of 2 us. When vtune stays above the high threshold it steps the band up by one unit, and below the low one down by one, and then waits 60 us before its next decision. Its first decision after the loop closes comes without a wait, so a band picked one step off is corrected during acquisition. With ``track_en`` low it makes no step. The thresholds are fractions of vdd. ``vt_lo`` asserts below 0.41 vdd and releases above 0.43 vdd, and ``vt_hi`` asserts above 0.67 vdd and releases below 0.65 vdd, so the window runs from 0.734 to 1.207 V at tt and is narrowest at ss_hot, 0.697 to 1.146 V (monitor preset bench). One unit moves the lock point by about 0.25 V, at most 0.55 of the window (vco bench at ss_hot and ff_cold), so a step always lands inside it. At code 15 going up or code 0 going down it makes no step. If the monitor is still out 60 us after the last step (or after the loop closed), this ends in ``cal_fail`` before the first lock and sets ``track_limit`` after it.

The hold rule is not built yet, so ``hold`` and ``held`` read 0 and writing ``hold`` has no effect. With ``hold`` set the tracker is to make no new step. A step already issued still takes time to land: its bank line slews for about 10 us where the lines' sense works (Rumelo, Design notes), and where the sense fails a line going on is taken by its hold and lands sooner, while a line going off still slews. STATUS therefore has a ``held`` bit that is set once ``hold`` is set and the wait after the last step has ended. An ADC capture starts on ``held``, not on ``hold``.

Modules
-------

================== =========== ====================================================================
Module             Clock       Contents
================== =========== ====================================================================
rumelo_ctrl        all         top level, the ref/2 flop of ``ctrl_clk``, reset release, gating of
                               ``en`` and ``preset`` by ``ref_lost``
rumelo_sync        any         two-flop synchronizer, also used to release each domain's reset
rumelo_fb_counter  fb, ctrl    Gray counter on ``fb_clk``, its sampler and the edges of each cycle
rumelo_watchdog    fb          reference watchdog, ``ref_lost`` until a restart
rumelo_window      ctrl        count error over a search window or a lock window
rumelo_sequencer   ctrl        reset state, wait for ``ready``, band search, closing of the loop,
                               ``cal_fail``
rumelo_lock_detect ctrl        lock after four good windows, carried error, loss of lock
rumelo_tracker     ctrl        debounce of ``vt_hi`` and ``vt_lo``, band steps and their wait
rumelo_regs        ctrl        register port and the sticky status bits
================== =========== ====================================================================

The ``ctrl_clk`` domain is released from reset by two flops on ``ref_clk``, which runs while ``ctrl_clk`` is held, and ``ctrl_clk`` starts one reference cycle after that release. The feedback domain is released by two flops on ``fb_clk``, so it stays in reset until the tank runs. Every flop has the asynchronous reset, and the logic holds no latch and no initial block.

Registers
---------

The register port is synchronous to ``ctrl_clk``, which the IP brings out. A write takes effect at the ``ctrl_clk`` edge with ``sel`` and ``write`` high, and ``rdata`` follows ``addr`` while ``sel`` is high (0 otherwise). Fields not listed read 0.

======= =========== ====== ====================================================================
Address Name        Reset  Fields
======= =========== ====== ====================================================================
0       CTRL        0x05   restart (bit 3, self-clearing), track_en (bit 2), hold (bit 1, reserved,
                           reads 0), enable (bit 0)
1       BAND        0x08   force (bit 4), code (bits 3 to 0)
2       STATUS      0x00   held (bit 6, reserved, reads 0), track_limit (5), ref_lost (4),
                           cal_fail (3), ready_lost (2, write 1 to clear), lol (1, write 1 to
                           clear), locked (0)
3       COUNT       0x00   error of the last window in edges, signed, saturating at -128 and 127
4       BAND_IN_USE 0x08   band driven to the bank (read only)
5       STATE       0x00   sequencer state (read only, see below)
======= =========== ====== ====================================================================

With ``enable`` low the sequencer stays in its reset state. Writing ``restart`` sends it back to its reset state from any state and clears ``cal_fail``, ``ref_lost`` and ``track_limit``, while ``lol`` and ``ready_lost`` stay until they are written with 1. With ``force`` set the search is skipped, and once ``ready`` is high the band moves to ``code`` and the loop closes on it 30 us later, once the lines have arrived. COUNT holds the error of a search window during the search and of a lock window once the loop is closed. For example, a feedback 0.2 % fast reads 2 after a search window and 4 after a lock window.

===== ========== ========================================================
STATE Name       Outputs
===== ========== ========================================================
0     IDLE       reset values, one cycle (held while ``enable`` is low)
1     WAIT_READY reset values, up to 100 us
2     SETTLE     trial band, preset on, pump off
3     COUNT      trial band, preset on, pump off, a search window counts
4     CLOSED     preset off, pump on, tracker and lock detector run
5     FAIL       ``cal_fail``, preset on, pump off
6     LOST       reference lost, preset on, pump off
7     ARRIVE     final band, preset on, pump off, 30 us for the lines
===== ========== ========================================================

Parameters
----------

Every time is a parameter of ``rumelo_ctrl`` in ``ctrl_clk`` cycles, except the watchdog's, which counts feedback cycles. The defaults are the product's.

============== ======= ==============================================================
Parameter      Default Meaning
============== ======= ==============================================================
READY_TIMEOUT  7500    wait for ``ready`` (100 us)
BANK_WAIT      2250    wait of each trial for the bank lines (30 us)
TRACK_WAIT     4500    tracker's wait after a step (60 us)
DEBOUNCE       150     time ``vt_hi`` or ``vt_lo`` must be held (2 us)
SEARCH_CYCLES  512     search window (1024 reference cycles)
LOCK_CYCLES    1024    lock window (2048 reference cycles)
WATCHDOG       150     feedback cycles without a reference edge (1 us in lock)
CAL_TOLERANCE  20      largest error of the best trial, in edges (1.5 steps)
LOCK_WINDOWS   4       good windows in a row to declare lock
LOCK_TOLERANCE 1       largest error of a good window, in edges
LOL_CARRY      2       carried error that flags loss of lock, in edges
============== ======= ==============================================================

Verification
------------

Three runs check the logic without the analog side, each through a Python function that the logic bench can call and that raises when its run fails or its output can't be read.

- ``benches/logic_rtl.py`` runs ``benches/logic/rtl_tb.sv`` in Icarus, with the feedback clock as a behavioural clock of settable period and ``ready``, ``vt_hi`` and ``vt_lo`` driven by the testbench. It prints one line a check and the number of failures. Its 41 checks cover the reset values, the wait for ``ready`` and its restart, COUNT at 0.2 % and 0.5 % fast and 0.5 % slow (2, 5 and -5), the search on a stand-in whose frequency rises 1.3 % a code, lock and both ways of losing it, ``ready`` falling while locked, the reference stopped for 2 us, the tracker's steps, wait and ``track_en``, and code 15 before and after lock.
- ``benches/logic_reset.py`` runs ``benches/logic/reset_tb.sv``, which holds ``rst_n`` low from time zero for 1 us with both clocks running and every input driven, then releases it, and counts the output bits that were X or Z at any time from the clocks' first edges until 20 reference cycles after the release.
- ``benches/logic_synth.py`` synthesises ``rumelo_ctrl`` with yosys and the sky130_fd_sc_hd Liberty at tt (025C, 1.80 V), leaving out the low-power cells, and reads the cells, flops and latches. A latch fails the run.

========================== =================================== ==========================
Run                        Figure                              Result
========================== =================================== ==========================
register checks, Icarus 13 failures of 41 checks               0
reset test, Icarus 13      output bits X or Z                  0
synthesis, yosys 0.69      cells, flops, latches               1022, 211, 0
========================== =================================== ==========================

The figures come from runs of the RTL at commit a27ac89 on 2026-12-25, through the three Python functions, and no timing was checked. The checks took about 5 s, the reset test under 1 s and the synthesis about 3 s of one core. The unit tests in ``tests/test_logic_*.py`` run all three and also check that a planted undriven output, a latch and a feedback counter that loses every other edge are caught.

In Icarus the asynchronous reset acts on edges only. A ``rst_n`` that is low from time zero with no edge still resets the logic once ``ref_clk`` and ``fb_clk`` run. With the tank off, the feedback domain then stays unknown until the first ``fb_clk`` edge, so ``ref_lost`` and its STATUS bit read X while ``en`` and ``preset`` keep their reset values (a variant of the reset test with ``fb_clk`` stopped, run once and not kept). A testbench or co-simulation that starts with the tank off should therefore drive ``rst_n`` from 1 or X to 0, which leaves no unknown output in the same variant.

Cases for the bench
-------------------

Besides the cases of the design review, the bench must run these:

- power-up to lock, from reset with ``ready`` rising 10 us after it, through the search to ``locked``, with ``preset`` high and ``en`` low until the loop closes;
- ``ready`` held low, which must end in ``cal_fail`` 100 us after reset with the preset still on and the pump off, and the register port must still answer and a restart must start the wait again;
- ``ready`` falling while locked, which must bring back the reset values within a few ``ctrl_clk`` cycles and set ``ready_lost``;
- a constant offset of 2 MHz beyond the fine range with ``hold`` set (``lol`` must set);
- ``hold`` written 1 us after a tracker step (``held`` must stay low until the step has landed and the wait has ended).
