# pfd_pump bench: run time

The pfd_pump bench runs at every corner for each of ten mismatch samples, so in `make test` it spends more CPU time than any other bench. One sample runs seven ngspice decks in turn: the tune monitor's window, the oscillator probe, one or two lock-band runs, the pump's DC run, the held charge run and the three filter runs. Every figure of the bench is a schematic figure.

## Where the time goes

We reran tt sample 1, ss_hot sample 5 and ff_cold sample 1 of the last clean-clone run of `make test` from copies of its run folders (build/work/runs/base_tt1, base_ss5 and base_ff1). The three ran side by side at a load average of 6 to 10. Their figures matched the clean-clone run to the last printed digit.

| Deck | Time points (tt) | CPU s, tt | CPU s, ss_hot | CPU s, ff_cold |
|---|---|---|---|---|
| window | 31 296 | 14.7 | 13.4 | 14.7 |
| osc_probe | 1 767 | 42.9 | 36.1 | 48.4 |
| osc_band04 (and osc_band05 at ff_cold) | 3 148 | 77.6 | 63.3 | 82.7 and 86.5 |
| pump_dc | | 1.9 | 4.1 | 4.5 |
| held | 36 465 | 98.0 | 98.4 | 105.7 |
| filter (three runs) | 3 x 7 086 | 57.4 | 49.6 | 64.1 |
| sum | | 292.6 | 265.0 | 406.6 |

The oscillator decks hold about 40 % of the time, and the lock band at ff_cold always needs band 5 and band 4 because 4.80 GHz lies between them there. A time point of a two-instance oscillator deck costs about 25 ms. It has 3823 circuit equations, takes four to five Newton iterations, and 75 % of its time goes into the device models. Its operating point alone takes about 4 s. The held run steps at its 5 ps ceiling through the whole 180 ns, and so do the filter runs at 3 ps.

## What was cut

| Change | Decks | Effect on the figures |
|---|---|---|
| The held run ends after its last measured cycle, at 148.7 ns instead of 179.7 ns | held | none |
| The probes are counted from 6 ns instead of 12 ns, so the probe deck runs 8 ns instead of 14 ns | osc_probe | none |
| The oscillator decks use KLU | osc_probe, osc_band | none at the printed digits |
| The filter runs step at most 4 ps instead of 3 ps | filter | static errors up to 0.10 ps, spur up to 0.013 dB |

The held spans at the end of the charge run give the pump current in the model bench. This bench takes its pump current from pump_dc, so it stops before them. The shared functions of the charge run take a `held` switch and a step ceiling for this, and their defaults leave the model bench's run as it was. The held run is the same up to its new stop, and every figure from it came out equal to the last digit. The model bench needs the held spans for its pump current and already runs its decks with KLU, so it has nothing to take from this change unless it finds its pump current elsewhere.

The probes only choose the band whose own deck then decides. Counted from 6 ns, the probes of every one of the 30 samples of the clean-clone run pick the same band as counted from 12 ns. They read up to 34 MHz off, and the band step that they predict for the neighbour check moves by up to 5 MHz. At ff_cold the check still runs band 4 beside band 5 in every sample, and at tt and ss_hot the neighbours of band 4 are predicted more than 40 MHz from the target, so the same bands are run.

With KLU in place of the default sparse solver, a lock-band deck of tt sample 1 run beside its twin on the default solver took 62.6 CPU seconds against 81.4 with every reading equal to the last printed digit. The loop bench already uses KLU. On the held run KLU gained about 7 %, which lies inside the spread of our CPU readings on this machine, so the held and filter runs keep the default solver.

## Figures before and after

The runs build/work/runs/C_tt1, C_ss5 and C_ff1 use the final code. Against the base runs above, every figure except the following printed the same six digits at all three corners (lock band 4, window, pump current, pump load and idle current, gains, pulse widths, lock point and gains of the band all unchanged).

| Figure | tt sample 1 | ss_hot sample 5 | ff_cold sample 1 | Tolerance |
|---|---|---|---|---|
| static_error_ps | 11.101 to 11.028 | 10.397 to 10.356 | 6.513 to 6.454 | 0.3 ps |
| static_zero_ps | -7.770 to -7.694 | -7.588 to -7.539 | -2.023 to -1.964 | 0.3 ps |
| static_edge_low_ps | -11.101 to -11.028 | -10.397 to -10.356 | -6.513 to -6.454 | 0.3 ps |
| static_edge_high_ps | -1.986 to -1.889 | -2.096 to -2.010 | 2.126 to 2.190 | 0.3 ps |
| ripple_uv | 5393.5 to 5394.5 | 5504.5 to 5503.8 | 4619.7 to 4626.6 | 1 % |
| spur_dbc | -43.928 to -43.926 | -44.315 to -44.316 | -45.400 to -45.387 | 0.15 dB |

## CPU time

For each corner the old code and the new code ran the same sample side by side, so that both saw the same load (runs build/work/runs/H_tt1 and D_tt1, H_ss5 and D_ss5, H_ff1 and D_ff1). The new runs printed the same figures as the C runs. CPU readings of the same deck varied by up to 30 % between runs on this machine, so the time points are the firmer measure. The held run has 17 % fewer of them, the probe 42 % and each filter run 25 %.

| Deck | tt, old | tt, new | ss_hot, old | ss_hot, new | ff_cold, old | ff_cold, new |
|---|---|---|---|---|---|---|
| window | 16.0 | 16.1 | 12.2 | 13.4 | 12.6 | 12.3 |
| osc_probe | 33.9 | 16.9 | 33.1 | 18.5 | 47.1 | 23.6 |
| osc_band05 | | | | | 68.5 | 55.3 |
| osc_band04 | 61.2 | 48.2 | 56.0 | 41.2 | 68.2 | 50.3 |
| pump_dc | 1.3 | 1.6 | 2.6 | 2.5 | 4.5 | 3.5 |
| held | 86.8 | 55.0 | 65.7 | 55.7 | 73.3 | 60.5 |
| filter | 49.9 | 40.3 | 40.7 | 29.9 | 51.7 | 35.8 |
| sum | 249.1 | 178.1 | 210.3 | 161.2 | 325.8 | 241.3 |

A sample now takes about 160 to 240 CPU seconds instead of 210 to 330, about a quarter less. That is still well above 110 seconds. What is left is mostly the oscillator decks, whose time axis is fixed by the settling of the amplitude loop, and the held run, whose 5 ps ceiling the near-lock gain needs.

`signoff sim signoff/rumelo.toml pfd_pump --corner tt --samples 2 -j 1` with the new code (run build/work/signoff_tt) printed the same figures for tt sample 1 as run C_tt1. Its tt sample 2 moved by at most 0.026 ps in the static errors, 0.002 dB in the spur and 0.02 % in the ripple, and every other figure printed as in the clean-clone run. Every row was met except the stretch spur row, which tt sample 1 also missed in the clean-clone run (-43.93 dBc against -45). Reruns of tt sample 5, ss_hot sample 1, ff_cold sample 5 and ff_cold sample 10 (runs D_tt5, D_ss1, D_ff5 and D_ff10) moved the static errors by at most 0.089 ps, the spur by 0.007 dB and the ripple by 0.08 %, and no other figure.

## Tried and left out

Each of these was run on the same three samples or on tt sample 1 alone.

- A 10 ps oscillator step (runs build/work/runs/A_tt1, A_ss5 and A_ff1, which also carried the 6 ps held run, the 5 ps filter runs and probes from 10 ns) saved about a fifth of each oscillator deck, but it moved the lock point by up to 1 mV, the gain at the high threshold of ff_cold sample 1 by 1.1 % and the spur's gain of ss_hot sample 5 by 0.9 %. Through the lock point it also moved the pump current, load and idle current in their fifth digit.
- The held run at a 6 ps ceiling moved the near-lock gain of ff_cold sample 1 by 0.5 %. At 10 ps it moved that gain of tt sample 1 by 0.4 %, at 20 ps by 6 % and at 50 ps by 30 %. A 50 ps ceiling with trtol=1 moved the pulse widths by 2.5 ps.
- A held run with a 50 ps ceiling and a dummy sine on a node of its own, switched on only around the clock edges so that the step stays fine there, ran about three times fewer time points but moved the near-lock gain by 0.5 % (20 GHz sine) and 1.3 % (40 GHz). The finer sine gave the larger move, so fine steps around the edges are not enough on their own.
- Filter runs with a 5 ps ceiling moved a static error of ff_cold sample 1 by 0.20 ps (in the runs of the first item). On tt sample 1 a 6 ps ceiling moved one by 0.19 ps, 10 ps by 0.65 ps and a 20 ps ceiling with trtol=1 by 1.0 ps.
- The lock band's 16 ns settle cannot be shortened. At 16 ns the frequency of ff_cold sample 1 still moves by about 1 MHz in each nanosecond, and each MHz is about 3.5 mV of lock point there. A skip of 1 ns instead of 1.5 ns after each vtune step moved the point gains by up to 0.8 % and would save 4 % of the deck.
- Each filter run spends about a fifth of its Newton iterations on its operating point, where dynamic gmin stepping fails and true gmin or source stepping follows. `.option noopiter` in the deck changed none of that. `.option klu` in the deck moved the static errors by 0.005 ps through a different operating point and gave no clear gain in CPU time.
- The window deck steps at its 20 ns ceiling through 625 us of ramp, since the thresholds must stay within 1 mV. It is shared with the model and oscillator benches and was left alone.
