# pfd_pump bench: point gains of two oscillator copies under mismatch

The pfd_pump bench read a band's point gain from two copies of the oscillator, stepped 50 mV apart through the preset and the two thresholds. At nominal the copies are equal, so their difference is the gain. In a mismatch sample they are not.

## Cause

signoff draws the mismatch of every device on its own, so the two oscillator instances of one seed differ. Their frequencies at the same vtune then differ by a few MHz, and over 50 mV every MHz reads as 20 MHz/V of gain. In the last clean-clone run of `make test` the gain of band 4 at the low threshold ranged from 100 to 281 MHz/V over the ten tt seeds and from 101 to 258 MHz/V at ss_hot, while the band's frequency there moved by about 2 MHz. The model bench reads about 199 and 180 MHz/V there at nominal. The spur took its greatest gain from the same pairs, so its figure moved too (by 1.4 dB at ss_hot sample 1, below), and a seed bandwidth computed from those gains gave 0.67 MHz at ss_hot sample 2.

## Fix

One oscillator now runs each level 25 mV below, 25 mV above and 25 mV below again, so every reading comes from the seed's own oscillator. The two readings below flank the one above in time, so a settling drift that runs straight in time cancels in their mean. The frequency at a level is the mean of below and above. The staircase holds nine levels, 46 ns of one instance against 25 ns of two, and the deck costs about a fifth less CPU time without the divider chain. The tank's load on vtune comes from the step between the preset and the low threshold as before.

## Results

Schematic, signoff sim of the pfd_pump bench at ss_hot with two seeds (build/work/new1_ss_hot with two copies, build/work/new2_ss_hot with one copy).

| Figure | Sample 1, two copies | Sample 1, one copy | Sample 2, two copies | Sample 2, one copy |
|---|---|---|---|---|
| Band 4 gain at the preset (MHz/V) | 336.6 | 287.2 | 258.7 | 288.3 |
| Band 4 gain at the low threshold (MHz/V) | 200.9 | 172.8 | 100.2 | 180.5 |
| Band 4 gain at the high threshold (MHz/V) | 320.1 | 255.9 | 274.0 | 262.8 |
| Lock point (V) | 0.8817 | 0.8800 | 0.8782 | 0.8758 |
| Reference spur (dBc) | -44.40 | -45.78 | -45.46 | -45.73 |

With one copy both seeds agree within 8 MHz/V, and the model bench's nominal ss_hot gains of band 4 (180 and 262 MHz/V at its thresholds of 0.665 and 1.146 V, 269 MHz/V at 0.859 V) lie among them. The lock point moved by at most 2.4 mV and the band's frequencies by at most 1.3 MHz. The tank's load on vtune rose from 335.0 to 341.3 fF at ss_hot sample 1 and from 316.8 to 327.5 fF at ff_cold sample 1, since its step now comes 5 ns later, after more of the settling. The spur figures of every seed change with the gains, so the spur counts from the run before this change no longer hold.
