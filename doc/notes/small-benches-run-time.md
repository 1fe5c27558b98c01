# Pump, divider and tank-load benches: run time

The pump deck runs 66 times in `make test` (nominal and ten seeds at three corners, in the specification rows and again in the pump_cascode_gate fault), the divider bench runs at three corners and three more times in the tspc_weak_latch_pullup fault, and the monitor_tank deck runs once a corner. We cut the CPU time of all three without changing a circuit or a corner. Against the runs before the cuts we held the pump's mismatch to 0.02 points, its margins to 1 mV, its floors and lowest outputs to 0.5 mV and its leakage to 5 %. We held the divider's counts exactly, its delays to 2 ps, its swing to 5 mV, its loads to 0.2 fF, its powers to 0.5 % and the first-stage search to 1 %, and the tank deck's headroom to 0.005 pF and its other figures to 1 %.

Every figure here comes from the schematic. Each CPU time is user plus system seconds of the ngspice runs on a machine shared with four other workers (load average 7 to 10), so two runs of the same deck can differ by 20 %. Where a time is compared, both runs were made close together, and where they ran side by side we say so. The scratch runs are in build/work/scratch, and each took its corner's header from the last clean-clone CI run with the present cells.

## Pump deck

A run of the present deck at tt took 59.6 s on a quiet machine (build/work/pump_base_tt). Under load (build/work/scratch/base_t) the time went into these analyses.

| Analysis | Points | CPU (s) |
|---|---|---|
| up, down and disabled sweeps, 0.5 to 1.3 V in 20 mV | 3 x 41 | 6.8, 7.5, 2.3 |
| floor sweep, 0.35 to 0.55 V in 2 mV | 101 | 18.0 |
| lost reference, 1 us | | 4.2 |
| enabled with the feedback early, 1 us | about 15 000 time points | 19.9 |

Newton's method fails from the previous point at nearly every point of every sweep, so each point is found again by source stepping (about 370 iterations a point). This happens even with 2 mV steps. Raising itl2 to 400 made the floor sweep take 33 s in place of 18 s, and `rshunt=1e14`, a 1 Ohm output resistor in place of 1 mOhm and dropping the `.ic` line changed nothing, so all were dropped (build/work/scratch/c_t, s1, s6, s7). We did not find the node that stops Newton. A later trial on the tt deck of the fresh-clone run at b794a0f narrowed it down. With the pump replaced by a diode load, the bias block and its loads swept without any stepping. With the pump and without the filter every point still needed source stepping, and so did a sweep in 1 mV steps and one at reltol=1e-3, so the cause lies inside the pump and is neither the step nor the tolerance. The pump has no node without a DC path.

Two changes were kept.

- The floor is now found by a 20 mV sweep over 0.35 to 0.55 V and then a 2 mV sweep over the interval that holds the crossing, with one point either side (24 points in place of 101). The fine points lie on the grid of the full 2 mV sweep, so the floor reads the same, and without a crossing the fine sweep covers the whole span and no figure is printed, as before. The floor moved by 0.2 uV at most over the five runs below.
- The enable case now takes steps of up to 0.2 ns in place of 0.1 ns. Alone at tt the case took 21.0 s in place of 27.7 s (build/work/scratch/e1, e2). Over every corner and seed its lowest output moved by 0.45 mV at most (ss_hot nominal, the table below).

Device bypass was tried and reverted. In the sweeps it raised the tt mismatch from 0.344 to 0.742 % (build/work/scratch/p1), and in the enable case it moved the lowest output by 4.8 mV at ss_hot and 31.7 mV at ff_cold (build/work/scratch/e2ball). Steps of up to 0.4 ns moved the enable case by 0.42 mV at tt alone, and 0.15 ns moved it by 0.76 mV in ss_hot seed 7 and 0.54 mV in ff_cold seed 2 (build/work/scratch/e15all). The enable figure therefore carries about half a millivolt of step noise whatever the step, and 0.2 ns happened to stay within 0.5 mV at every seed.

| Case | CPU before (s) | CPU after (s) |
|---|---|---|
| tt | 68.5 | 43.0 |
| ss_hot | 58.3 | 31.8 |
| ff_cold | 91.3 | 57.2 |
| ss_hot seed 7 | 56.3 | 28.3 |
| ff_cold seed 2 | 78.9 | 51.0 |

The before column is build/work/scratch/base and the after column build/work/scratch/final, both two runs at a time about 45 minutes apart. Every figure other than the enable case's lowest output printed the same digits in both, except the floor at ff_cold (0.4616479 V before, 0.4616477 V after). The deck is still well over 25 s a run, because the sweeps need about 16 s of source stepping and the enable case about 20 s.

| Case | Floor (V) | Lost reference, lowest (V) | Enable, lowest before (V) | Enable, lowest after (V) |
|---|---|---|---|---|
| tt | 0.45959 | 0.45696 | 0.46973 | 0.46971 |
| ss_hot | 0.46351 | 0.46136 | 0.46703 | 0.46658 |
| ff_cold | 0.46165 | 0.45842 | 0.47619 | 0.47578 |
| ss_hot seed 7 | 0.45959 | 0.45746 | 0.47322 | 0.47291 |
| ff_cold seed 2 | 0.41573 | 0.41266 | 0.46904 | 0.46943 |

The other 28 seeds were checked with the enable case alone, before and after (build/work/scratch/seeds_e1, seeds_e2). Their lowest outputs moved by 0.41 mV at most (ss_hot seed 4, from 0.46519 to 0.46478 V), and the case took 462 CPU seconds over the 28 seeds in place of 579. In the whole-bench runs with the final deck at ss_hot and tt (build/work/pump_cut_ss_hot and pump_cut_tt, 358 and 396 CPU seconds for 11 runs each, one run at a time) every sweep figure of the twenty seeds printed the same digits as the last clean-clone CI run, and the floor moved by 0.6 uV at most.

With tests/faults/pump_cascode_gate.patch applied to a copy of the branch, the deck at tt gave a mismatch of 5.19 % against the 3 % limit, with the up source's margin at 4.8 mV.

## Divider bench

At tt the bench took 73.2 s (build/work/div_base_tt). The nominal run took 20.9 s, the 6.6 GHz run 20.2 s and the ten runs of the first-stage search 2.8 to 3.1 s each. The first-stage runs now last 40 input cycles in place of 60, and every run uses device bypass. The bench then took 44.1 s at tt (build/work/div_d2_tt), with 13.1 s for the nominal run, 14.8 s for the 6.6 GHz run and 1.1 to 1.6 s for each search run. It took 39.0 s at ss_hot and 36.6 s at ff_cold (build/work/div_d2_ss, build/work/div_cut_ff_cold), where we have no earlier time on the same machine.

| Figure | tt before | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after |
|---|---|---|---|---|---|---|
| ratio, top_ratio (cycles) | 32, 32 | 32, 32 | 32, 32 | 32, 32 | 32, 32 | 32, 32 |
| top_first_ratio | 2.01 | 2.01 | 2.03 | 1.97 | 2.02 | 1.98 |
| first_stage_max_mhz | 10123 | 10186 | 7718 | 7739 | 12000 | 12000 |
| delay_ps | 681.61 | 681.51 | 905.43 | 905.24 | 531.24 | 531.19 |
| cml_swing_v | 1.1403 | 1.1394 | 1.0578 | 1.0577 | 1.1703 | 1.1692 |
| buf_input_ff | 23.58 | 23.58 | 23.69 | 23.69 | 23.05 | 23.05 |
| cml_input_ff | 24.47 | 24.49 | 23.86 | 23.86 | 24.98 | 24.98 |
| power_vco_buf_mw | 1.1467 | 1.1466 | 1.0095 | 1.0094 | 1.5368 | 1.5364 |
| power_cml_out_mw | 6.3858 | 6.3776 | 5.3276 | 5.3173 | 7.6776 | 7.6679 |
| power_dividers_mw | 0.5289 | 0.5289 | 0.4906 | 0.4906 | 0.5727 | 0.5727 |

The before columns at ss_hot and ff_cold are the last clean-clone CI run. Every delay moved by 0.2 ps at most and every block's power by under 0.2 %. The largest moves are the search's frequency at tt (0.6 %) and the output buffer's power at ss_hot (0.19 %).

top_first_ratio is the first stage's period, in input periods, farthest from 2 over the 6.6 GHz run. The first stage's periods alternate between two values that lie almost exactly either side of 2 (1.9712 and 2.0288 at ss_hot before, 1.9711 and 2.0287 after, 1.9765 and 2.0235 at ff_cold both times), so the figure flips between them on a change of 0.0001. Its distance from 2 did not move.

Sampling the nominal and 6.6 GHz runs at 25 points a period in place of 50 was tried and reverted. It moved the tt delay by 1.2 ps and the ss_hot delay by 1.0 ps, within the 2 ps allowed but with little to spare (build/work/div_d1_tt, div_d1_ss). Bypass cut nearly as much and moved the delays by 0.2 ps at most.

With tests/faults/tspc_weak_latch_pullup.patch applied to a copy of the branch, the bench at tt gave a 6.6 GHz ratio of 0, and the divider_top_band row was missed.

## Tank-load deck

At tt the deck took 139 s (build/work/mt_base_tt). The two AC runs each spent about 7 s on an operating point, where dynamic gmin stepping failed and true gmin stepping took about 3000 iterations. The transient took the rest, at its 3.5 ps limit for 46 ns (about 13 000 time points).

The deck now sets `gminsteps=0`, so the operating points go straight to source stepping (about 1 and 3 s in place of about 7 s each, build/work/scratch/mt_acpart, mt_acpart_o1), and `klu`, which saved about a third of the factor and solve time in a 12 ns slice (build/work/scratch/mt_short_klu). The filter's C1, C2 and R agree to 1e-7 with the earlier extraction. In pairs of runs side by side the deck took 124 s against 165 s at tt (build/work/scratch/mt_f1, mt_b2) and 114 s against 131 s at ss_hot (build/work/scratch/mt_pair_after, mt_pair_before), cuts of 25 % and 13 %, short of a third. The whole-bench run at tt (build/work/mt_cut_tt) took 83 s against 139 s for build/work/mt_base_tt an hour earlier, but the machine's load differed between the two.

| Figure | tt before | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after |
|---|---|---|---|---|---|---|
| osc_swing_v | 0.82150 | 0.82150 | 0.82437 | 0.82437 | 0.87408 | 0.87408 |
| tank_load_070_pf | 0.36861 | 0.36861 | 0.35551 | 0.35551 | 0.29445 | 0.29445 |
| tank_load_095_pf | 0.26009 | 0.26009 | 0.30181 | 0.30181 | 0.29412 | 0.29412 |
| tank_load_120_pf | 0.22600 | 0.22600 | 0.23636 | 0.23636 | 0.21921 | 0.21921 |
| filter_vtune_headroom_pf | 0.13024 | 0.13025 | 0.21339 | 0.21339 | 0.13743 | 0.13743 |

The after columns at ss_hot and ff_cold are build/work/mt_cut_ss_hot and mt_cut_ff_cold, and the before columns there are the last clean-clone CI run. The charge readings behind the loads moved by 3e-19 C at most, which is 0.02 % of the smallest of them.

The two options were taken out again after the fresh-clone run of `.ci/run` on 2026-12-24 at commit b794a0f. In that run, source stepping failed at the first AC run's operating point at tt and ngspice fell back to its transient operating point, which signoff notes as a point where a node may float or be unsettled. Its figures were the same as before, but true gmin stepping had found that point without the fallback, so the deck went back to it for about 10 s a corner.

Three cuts were tried and reverted. A 5 ps step limit took about a tenth off and moved the load at 0.95 V from 0.260 to 0.285 pF (build/work/scratch/mt_t2). Device bypass took about a third off and moved the load at 1.2 V from 0.226 to 0.158 pF and the headroom by 0.019 pF (build/work/scratch/mt_bp). Saving only the two vectors that the transient reads gained nothing that we could measure (build/work/scratch/mt_t3). The filter's part of the deck is powered off during the transient but still holds about a third of its transistors. We tried to leave it out of the transient with `.if` on ac_on, which ngspice reads again on reset. With the kit's header in front, any `.if` in the deck makes ngspice report the parameters of the kit's resistor and capacitor models as undefined, and the run prints no figure (build/work/scratch/mt_m2), so the filter's part stays in.
