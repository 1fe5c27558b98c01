# Model bench: band search read before the tail had settled

At the slow and cold crossing (ss, 1.71 V, -40 C) the model bench stopped because its searched band did not hold 4.80 GHz within the tracking window. The search ran each band with the preset and the loop filter on vtune for 20.5 ns and read the frequency from 16 ns on. It picked band 2 at 4821.7 MHz with vtune at 0.896 V, while the stepped curve of the same band read 4894.6 MHz at 0.9 V, and its 4.80 GHz then lay at about 0.696 V, just below the window. Bands 1, 2 and 4 read 70 to 75 MHz lower in the search than on their curves.

Vtune was not the cause. We ran the search deck of band 2 and a deck of the same band with vtune held at 0.9 V by a source for 80 ns each, and read them in 4 ns windows:

| Window | Search, preset and filter | vtune held at 0.9 V | Differential peak |
|---|---|---|---|
| 8 to 12 ns | 4871.1 MHz at 0.894 V | 4873.5 MHz | 1.40 V |
| 12 to 16 ns | 4782.9 MHz at 0.888 V | 4789.6 MHz | 0.33 V |
| 16 to 20 ns | 4818.6 MHz at 0.895 V | 4822.2 MHz | 0.58 V |
| 20 to 24 ns | 4874.7 MHz at 0.903 V | 4874.4 MHz | 0.80 V |
| 24 to 28 ns | 4896.7 MHz at 0.906 V | 4894.3 MHz | 0.83 V |
| 40 to 80 ns | 4892.4 MHz at 0.905 V | 4890.2 MHz | 0.80 V |

The two runs agree within 3 MHz in every window. At this corner the tail's amplitude loop overshoots when the tank starts, so it pulls the swing down to 0.33 V around 14 ns and the frequency reads about 100 MHz low there. The swing comes back and the frequency stays within about 5 MHz of its final value from 24 ns on, and a 4.5 ns window from 28 ns reads 1.1 MHz above it. The search read 16 to 20.5 ns, in the middle of that recovery. The curve read 0.9 V at 27.5 to 30 ns, after it. The first curve points suffered too: band 2 read 4656.4 MHz at 0.5 V over 13.5 to 16 ns, where a run held at 0.5 V comes to rest at 4770.1 MHz, so the curves' low end looked twice as steep as it is. The start-up also moves vtune through the tuning pair's charge (0.958 V in the first 4 ns, 0.888 V at 14 ns), but it follows the swing and sits within 0.2 mV of 0.9052 V from 28 ns on, where it is worth under 1 MHz.

## Fix

Every frequency of the search and the curves is now taken after 28 ns instead of 16 ns, in line with the vco bench, which holds its first point for 30 ns. A search reading and a curve's first point are refused when the two halves of their window differ by more than 10 MHz (about two steps of the band count), so a tail that has not settled stops the bench instead of steering the band choice. The 16 to 20.5 ns window of the search above fails that check (4805 against 4838 MHz), and the window from 28 ns passes (4894.7 against 4892.4 MHz).

To keep the bench's time, the search no longer runs its codes one after another. Codes 4, 8 and 12 run together and fix the quarter, then the other three codes of that quarter run together, and the successive approximation picks its code from those readings exactly as before. The search takes two rounds of runs instead of five, and a third run of code 0 alone when the approximation ends there and compares it with code 1. The search has since been cut to codes 4 and 8 and then two codes of the quarter that a line through them points to, with any code that the approximation still lacks run on demand (doc/notes/model-run-time.md).

At the slow and cold crossing the search now reads 4774.4, 4832.9 and 4893.5 MHz for bands 0, 1 and 2 at 0.905 V and picks band 0. Band 0 holds 4.80 GHz at 0.996 V and band 1 at 0.803 V, and band 2 no longer holds it. The bench ran to its end in 284 s there, against 248 s for the search and curves alone before it stopped. It then finds the bandwidth at band 0's least gain (130 MHz/V near 1.2 V) to be 1.18 MHz, below the 1.2 MHz limit, and that miss is the oscillator's flat top at this crossing, not the search.

At tt the old window (16 to 20.5 ns) and the new one read bands 2, 3, 4 and 8 within 0.3 MHz of each other and both pick band 4, because the tail there has settled by 16 ns. The bench picks band 4 at tt, ss_hot, ff_cold, ss with low R and C and ff with high R and C, and band 6 fast and hot at 1.71 V, and every one of them holds 4.80 GHz inside the window (model bench, schematic).
