# vco_buf: clock short of the rails and off duty at ss_hot

The first cut put an NMOS differential pair with 750 ohm loads between the tank and the self-biased inverters, to use the 20 uA bias input. At ss_hot the pair gave only 0.55 V peak-to-peak a side, and the 2/1 um inverters behind it had a gain near one at 6.2 GHz. With the tank at 0.3 V peak a side the clock swung from 0.19 to 1.69 V with a duty cycle of 0.63, and the first TSPC stage divided by 3 and 4. More pair current (1.2 mA into 560 ohm) did not help (duty 0.71). The output pull-up of that cut was also a W=4 nf=4 device, which reads about 17% weak in these models (see the multi-finger note).

We dropped the pair and coupled the tank straight into the self-biased inverters through 100 fF MIM capacitors. The inverters see the whole tank swing, and at 4/2 um (driver 4/2 and 6/3 um) they reach the rails within two stages. At ss_hot, 0.3 V peak a side and 6.2 GHz, the clock now swings rail to rail with a duty cycle of 0.53, and the first stage behind it still divides correctly at 0.2 V peak and 6.38 GHz (it fails at 0.15 V). The tank sees about 8.5 fF a side (divider bench, buf_input_ff), and the buffer draws 0.6 to 0.8 mW instead of 2.0 to 2.4 mW. The bias input is kept as a diode so that the bias block sees its usual load.

At ss and -40 C the self-biased inverters have a gain of only about 1.2 at 6.4 GHz, so the buffer then needs a larger tank swing. The first stage divides at 6.38 GHz from 0.4 V peak a side (it fails at 0.35 V) and at 4.8 GHz from 0.3 V. At tt, ss_hot and ff_cold it divides from 0.2 V at the top-band test frequency. Inverters with a 1:1 or 1.5:1 ratio did no better at the cold corner.

## Wire loads at ss and -40 C

With wire loads added (2 fF on each input, 1 fF on the inner nodes, 3 fF on clk) and the chain driven at the fixed 6.5 GHz test frequency, the clock at ss and -40 C from 0.4 V peak a side swung only from 0.25 to 1.76 V and was high 60% of the period, so the first TSPC stage behind it divided by 3. The first inverters' output swung 0.29 to 1.11 V, which the driver could not square up. Making the driver and output stages twice as wide did little. Making the first inverters three times wider (12/6 um, four fingers) gave a rail-to-rail clock with a duty cycle of 0.49 to 0.51 up to 7.4 GHz in the same case, and a larger coupling capacitor (200 fF) added nothing. The tank now sees about 23 fF a side (buf_input_ff, limit 40 fF) instead of 10 fF, and the buffer draws 1.1 mW at tt instead of 0.7 mW.
