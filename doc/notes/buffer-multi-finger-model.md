# Kit models: wrong current with three or more narrow fingers

While resizing the buffer, a 6 um pfet_01v8 with nf=4 stopped pulling its output up. An operating-point check at ss_hot with 0.85 V across each device gave 18 uA/um for W=6 nf=4 and 20 uA/um for W=5.04 nf=4, against 123 uA/um for the same finger width with nf=1 or nf=2. nfet_01v8_lvt showed the same fault, less strongly (250 against 340 uA/um), and W=4 nf=4 read about 17% low. Fingers of 4 um or more (W=16 nf=4, W=80 nf=16, W=150 nf=30) gave the expected current, as did every nf=1 and nf=2 device from 0.42 to 5 um a finger. Passing sa, sb and sd did not change it.

We keep nf at 1 or 2 on every narrow device in vco_buf and tspc_div2, and use nf above 2 only where the fingers are 4 um or wider (the mirror and pair of cml_out). Junction areas and perimeters follow from W and nf with 0.29 um of diffusion, shared drains counted once.
