# vco_buf: cross-coupled keeper latched at small swing

The first cut of the buffer had a weak cross-coupled inverter pair between the two self-biased first inverters, meant to hold the two sides complementary. With the tank at 0.3 V peak a side at ss_hot (5.6 GHz), the clock toggled only every 0.8 to 1.6 ns instead of every 179 ps. The pair is a latch, and the first inverters, driven by a small swing, could not overturn it on every cycle. We removed the pair. Each side now has its own self-biased inverter, and the clock is taken from one side only.
