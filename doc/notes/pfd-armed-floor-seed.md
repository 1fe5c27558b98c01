# Detector and pump: a seed without a zero

In the clean-clone run of make test on 2026-12-23 the pfd_pump bench found no detector zero at tt sample 6. The charge into the held vtune fell as the lag rose near lock (49 fC at -89 ps down to 3.8 fC at +31 ps, against -10.7 to +3.8 fC at sample 5), so the bench stopped and that seed gave no static error, spur or gain. Earlier versions of the pump failed the same way at ss_hot sample 6 and tt sample 10. The armed floor was suspected at first, because the failures began with it, but it is not the cause.

## Cause

The held charge run started from a plain operating point, and with both clocks low the detector's flip-flops have more than one DC solution. At tt sample 6 the operating point has dn held high. With dn held, the down current goes to out while the up current is still steered into the dump, so the dump node rises to 1.79 V and the up source's drain sits near vdd. Once the first reference edge resets the detector, the dump comes back slowly (still at 1.23 V 77 ns later), and every up pulse meanwhile carries extra charge out of the up source's drain into out. The first lag read about 60 fC high, and the excess decayed over some 50 ns, which is the whole near-lock part of the sweep, since the lags run from -100 ps upwards two cycles each.

The floor never armed in that run. A rerun of the held deck with the pump's internal nodes saved (build/work/pfd/held6, schematic, tt sample 6) kept the arm gate off and the follower's gate within 5 mV of ground throughout. The dn-held operating point appears only at some seeds, and the seed draws changed whenever devices were added to the pump, so the failing seed moved between versions.

## Fix

The bench now starts the held charge run, like the filter runs, with both flip-flops reset (.ic on the flip-flops' outputs). With that one line, the same deck at tt sample 6 gives a charge that rises straight through zero (-10.9 fC at -89 ps to +10.9 fC at +91 ps, 122 uA near lock against a pump current of 123 uA). The circuit is unchanged.

The reset also moved one seed that had passed. At tt sample 4 the operating point held up, and the gain near lock read 116.5 uA where it now reads 119.4 uA (gain error 1.08 % before, 1.37 % now). The other seeds moved by 0.2 ps of static error and 0.05 dBc of spur at most.

With the reset every seed gives figures (signoff sim of the pfd_pump bench with 10 samples at each corner, build/work/pfd/tt10 and build/work/pfd/corners10, schematic).

| Corner | Static phase error, worst (ps) | Reference spur, worst (dBc) | Gain error, worst (%) |
|---|---|---|---|
| tt | 12.44 (sample 10) | -43.93 (sample 1) | 6.53 (sample 1) |
| ss_hot | 11.56 (sample 10) | -44.31 (sample 5) | 8.75 (sample 1) |
| ff_cold | 8.45 | -45.40 | 5.37 |

tt sample 6 reads 7.89 ps, -44.72 dBc and 3.42 %.

The model bench builds the same charge run from the shared detector module, and it should start from the same state, so that the two benches keep one method. Until that module carries the reset, the pfd_pump bench adds it to the deck itself.

## The dump after a held dn

The slow return of the dump is a property of the pump and not only of the bench. Any dn held longer than a few nanoseconds (a lost reference, or the feedback early when the pump is enabled) pushes the dump to vdd, and for roughly 100 ns afterwards the up pulses deliver more charge than the up current times their width. In the loop this acts as an up error of up to about 0.5 ns that dies out within some 15 reference cycles. The loop's runs that start with the feedback early contain it, and no figure is known to suffer from it, but it has not been measured in the loop on its own. A dump that is held near out in both directions (a sink that follows out as the source follower does) would remove it.
