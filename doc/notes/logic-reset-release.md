# Logic: the ctrl_clk domain never saw its reset in simulation

The first version of `rumelo_ctrl` held the ref/2 flop of `ctrl_clk` in reset and released the `ctrl_clk` domain through a two-flop synchronizer clocked by `ctrl_clk` itself. In Icarus, with `rst_n` low from time zero and no falling edge, that synchronizer got no clock edge during reset, since `ctrl_clk` stood still, and so it never drove its output low. Every flop of the domain stayed X, and after the release the X spread through the sequencer. The register checks read X on `band`, `en`, `preset` and the whole register port during and after reset, and the watchdog raised `ref_lost` because its tick from the `ctrl_clk` domain never moved. The same logic with the reset synchronizer on `ctrl_clk` gives 18 unknown output bits in the reset test.

## Fix

The `ctrl_clk` domain is now released by two flops on `ref_clk`, which runs during reset, and the ref/2 flop of `ctrl_clk` is reset by that released signal too. `ctrl_clk` then makes its first rising edge one reference cycle after the release, so the domain's flops never see their reset end at a clock edge. The reset test (Icarus 13, RTL) reads 0 unknown output bits, and the register checks pass.
