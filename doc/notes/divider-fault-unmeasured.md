# Divider bench stopped where the chain does not divide

With the weak TSPC latch of the fault patch, the chain gave only one settled output edge at 4.80 GHz at ss_hot, and the divider bench stopped there with an error. The run then gave no figure at all, so signoff judged the divider_top_band row as not measured instead of failed, and the fault counted as not caught, although the same patch gave a ratio of 0 at tt.

The bench now treats a chain that gives fewer than three settled output edges at 4.80 GHz as one that does not divide. It prints a ratio of 0 there, which fails the ratio row, as it already did at the test frequency, and leaves out the delay, swing, load and power figures that need the output's edges, so that their rows fail as not measured. With the patch applied to a copy, the bench at ss_hot now prints ratio 0 and top_ratio 0, and without it 32 and 32 (signoff sim at ss_hot, schematic).
