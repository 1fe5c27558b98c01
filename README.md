# Rumelo

Rumelo is a 4.80 GHz integer-N charge-pump PLL on SKY130. It is the sampling clock of the high-speed ADC on our mixed-signal chip, and multiplies a 150 MHz reference by a fixed 32 with a nominal loop bandwidth of 2 MHz, from one 1.8 V supply over -40 to 125 °C.

The oscillator has no varactor and no MIM capacitor in its tank. Every farad of tank capacitance comes from MOS devices: a cross-coupled nfet_01v8_lvt pair with a tail source, two pairs of tuning transistors across the tank for the fine range (0.5 to 1.3 V on vtune), and a thermometer bank of 15 switched LVT units for the coarse steps. The coil, 1.16 nH a half, is a pi model with a Q of 10 at 27 °C and sits outside the tank.

```
 ref 150 MHz ─► kit buffer ─► PFD ─up/dn─► charge pump ─► loop filter ─ vtune ─┬─► tank + coil ─► cml_out ─► ADC (100 fF a side)
                               ▲                                              │        │
                               │                 tune_preset (preset) ──────► │        └─► vco_buf ─► tspc ÷2 ÷2 ÷2 ─► div4 ─┐
                               │                 tune_monitor ─► vt_hi, vt_lo │                                             │
                               └──────────────────────── fb 150 MHz ◄─────────┼─────────────────────────────────────────────┘
 band[3:0] ─► bank_driver ─► 15 unit lines ─► tank
 bias (beta multiplier and Vgs/R) ─► tail, buffers, pump, monitor, bank driver
```

## Results

All figures below come from the schematic, with estimated wire loads, at the corners tt (27 °C, 1.8 V), ss_hot (125 °C, 1.71 V, high R and C) and ff_cold (-40 °C, 1.89 V, low R and C). The tank is not drawn yet, so no figure comes from an extracted layout. Model figures come from the behavioural loop that the model bench fits to the blocks at the same corner. Every figure in the tables is from a run of `make test` on a clean clone with an empty HOME on 2026-12-22, of the circuits and benches as committed here, the same run that gives the run times below, and `make test` reruns and judges them all. An earlier clean-clone run that day, before the rule for a frequency that has come to rest moved into `benches/measure.py` (which changed no reading), printed the same figures in every row of both tables, and the plots in `doc/plots/` were drawn from its vco and loop runs.

| Loop figure | tt | ss_hot | ff_cold | Specification | Run |
|---|---|---|---|---|---|
| Bandwidth, least and greatest over the bands that hold lock and the tracking window | 1.98 to 2.70 MHz | 1.87 to 2.43 MHz | 1.86 to 2.94 MHz | at 1.2 to 3 MHz | model bench (model) |
| Phase margin, least | 64.8° | 63.5° | 66.1° | at least 55° | model bench (model) |
| Largest difference of the model's correction from the transistors', of the transistors' at the tenth edge | 0.32 % | 0.76 % | 0.51 % | at most 20 % | loop bench: ten-cycle runs (transistors) against the model |
| Settling time after a 1 ns feedback error, to within 50 ps | 1.30 us | 1.54 us | 0.64 us | at most 5 us | loop bench: settling run (transistor detector, pump, filter, bias, preset and monitor; behavioural oscillator and dividers) |
| Phase error held over the last 1 us | 7.3 ps | 5.9 ps | 3.6 ps | at most 25 ps | settling run |
| Lowest vtune after the pump is enabled | 0.86 V | 0.84 V | 0.92 V | our own row, at least 0.5 V | settling run |
| Oscillator cycles in each of ten feedback cycles | 32, all ten | 32, all ten | 32, all ten | exactly 32 | ten-cycle run, every block as transistors |
| Twin difference at the tenth reference edge over the first | 0.347 | 0.441 | 0.277 | 0 to 0.9 | ten-cycle run |
| Drift of the nominal twin over the ten cycles | 4.13 ps | 3.13 ps | 4.59 ps | our own row, at most 6 ps | ten-cycle run |
| Supply power in lock | 13.0 mW | 12.3 mW | 14.4 mW | at most 36 mW (tt) | ten-cycle run |

The settling run's signed held error is -7.3, -5.7 and -3.6 ps at tt, ss_hot and ff_cold, against a zero of -4.7, -3.9 and -1.9 ps in the pfd_pump bench, which holds the pump's output with a source, so the two agree within 2.6 ps. The oscillating tank draws 10, 5 and 17 nA from vtune at the lock point, read once its swing has come to rest. The ten-cycle runs start in lock at every corner. The model runs its twins 6900 to 8500 times faster than the ten-cycle transistor runs (simulated microseconds per minute). A second run of the twins with vtune 5 mV off the pre-run's value (loop_offset bench, tt) moves the correction by 0.31 % of the step, within the 5 % that keeps the comparison with the model meaningful. The detector and pump gain row is judged at the nominal run. Over the ten seeds at ss_hot its error ranges from 5.4 to 15.4 %, so one seed lies just outside 15 %, and the reference spur misses the -45 dBc stretch goal in 7 of its 30 runs over the three corners, at worst -44.2 dBc at tt.

| Block figure | tt | ss_hot | ff_cold | Specification | Run |
|---|---|---|---|---|---|
| Detector and pump gain near lock (+-20 ps), against the DC pump current, worst of the +-20 and +-100 ps fits | 112.7 of 120.0 uA (6.4 %) | 92.7 of 101.4 uA (9.4 %) | 137.2 of 143.7 uA (4.5 %) | our own row, within 15 % | pfd_pump bench |
| Static phase error, worst of 10 seeds | 11.9 ps | 13.6 ps | 8.2 ps | at most 25 ps | pfd_pump bench |
| Reference spur, worst of 10 seeds | -44.2 dBc | -45.4 dBc | -45.1 dBc | at most -40 dBc (-45 stretch) | pfd_pump bench |
| Pump up/down mismatch over 0.5 to 1.3 V, worst of 10 seeds | 1.22 % | 1.31 % | 1.26 % | at most 3 % | pump bench |
| Pump floor with dn held on | 0.436 V | 0.439 V | 0.439 V | our own row, at least 0.4 V | pump bench |
| Lowest and highest band frequency | 4483 to 5927 MHz | 4507 to 5837 MHz | 4444 to 5931 MHz | 4800 MHz inside | vco bench |
| Overlap of adjacent bands, least | 185 % | 191 % | 169 % | at least 30 % of a step | vco bench |
| Oscillator gain at the lock point, for each band that holds lock | 272 MHz/V (band 3), 296 MHz/V (band 4) | 264 MHz/V (band 3), 271 MHz/V (band 4) | 311 MHz/V (band 4), 246 MHz/V (band 5) | | vco bench |
| Least over greatest local gain over 0.7 to 1.2 V, least band | 0.74 | 0.78 | 0.64 | our own row, at least 0.5 | vco bench |
| Peak gate voltage of the tuning devices, with the pump at its floor | 1.75 V | 1.65 V | 1.85 V | our own row, at most 1.95 V | vco bench |
| Start-up margin of the tail | 3.21 | 2.28 | 3.77 | our own row, at least 2 | vco bench |
| Division at 6.6 GHz | 32 | 32 | 32 | our own row, 32 | divider bench |
| Pump current times the filter resistor, deviation from 1.905 V | 0.15 % | 0.74 % | 0.16 % | our own row, at most 10 % | bias bench |

The crossings of the ranges that the corners miss are recorded in `doc/crossings.rst`. Every row that is not met, and every part of the specification that is not built yet (the jitter estimate, the logic and its flow, the drift and hold runs, the drawn tank and the datasheet), stands in `signoff/pending` with its reason.

## Tools

The project needs `signoff`, the sign-off command installed on our machines, to judge what it builds. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is listed in `signoff/pending`. It also needs ngspice 45, OpenVAF, GNU make and the sky130A PDK under `$PDK_ROOT`. The Python packages are pinned in `requirements.txt` and installed into `build/venv` by the Makefile.

## Running it

On a fresh machine these commands do everything, including the set-up:

```
make lock        # the oscillator bench at every corner and the loop at tt, with doc/plots/tuning_curves.png and doc/plots/lock_transient.png
make test        # the unit tests, then signoff run on every configuration in signoff/
make crossings   # the benches at the four crossings of doc/crossings.rst, outside CI
```

`make test` took 79 minutes on a clean clone with an empty HOME on 8 cores, on 2026-12-22: 62 minutes for `signoff run` of the specification's rows and 17 for the three faults, each of which reruns the bench that it aims at. `signoff run` simulates eight runs side by side, and the model and loop benches start up to three ngspice runs each. The time of each bench's run at each corner in that run, with the machine fully loaded, was:

| Bench | tt | ss_hot | ff_cold |
|---|---|---|---|
| vco | 12.9 | 12.6 | 13.6 |
| pfd_pump, longest of its runs | 4.8 | 5.7 | 6.8 |
| pump, longest of its runs | 1.9 | 1.1 | 6.7 |
| bias | 0.0 | 0.0 | 0.0 |
| divider | 1.6 | 1.1 | 0.9 |
| monitor | 12.7 | 13.6 | 13.4 |
| model | 11.0 | 11.3 | 11.1 |
| loop | 32.5 | 32.4 | 32.8 |
| loop_offset | 37.4 | | |

The times are minutes, from the first to the last file that each run wrote. Three figures are over what we aim at, and stand in `signoff/pending` as ci_time: the loop bench takes about 33 minutes a corner against 20, mostly for its settling run with 5 ps steps through the judged microsecond; the model bench 11 minutes against 10, on a fully loaded machine; and the whole run 79 minutes against 30.

`make lock` and `make crossings` report the rows that a bench leaves open and go on, since their purpose is the record. While designing, one bench at one corner is run with `signoff sim signoff/rumelo.toml BENCH --corner tt`; its runs land in `build/signoff/rumelo.sim.BENCH/`.

## Design notes

The tank's tail is an amplitude loop. A peak detector on both tank sides compares the swing with a replica at zero swing, and the set point is a 20 uA bias current through four segments of the bias resistor's own geometry, which holds within a few percent over the corners because the bias current follows 1/R of the same resistor. An error amplifier drives the tail gate, so the tail runs at whatever current holds the swing: about 1.84 mA at tt, 2.41 mA at ss_hot and 1.46 mA at ff_cold. A clamp on the tail gate lets it start with two to seven times that current. A band code k switches the units on lines b0 to b(k-1) off (line at vdd), so the frequency rises with the code and code 0 is the lowest band. A unit that is on has its line near 0.7 V rather than at vss, for the oxide rating, and that on level is decoupled with 3.6 pF because it tunes the tank as vtune does. The coil is a differential pi model of 1.16 nH a half with oxide and substrate branches, and its series resistance follows aluminium's temperature coefficient, so its Q at 4.8 GHz is 10 at 27 C, 12.9 at -40 C and 7.5 at 125 C.

The fine tuning is split between an nfet_01v8 pair with its gates on the tank and a pfet_01v8 pair with its gates on vtune. Their C-V centres sit towards the two edges of the window, so the local gain over 0.7 to 1.2 V stays within a ratio of 0.64 to 0.78 of its greatest value in every band that can hold lock. The tank has no fixed capacitor. The thick-oxide one of the first build is gone, and the coil grew from 1 to 1.16 nH a half instead, which puts 4.80 GHz in bands 3 to 5 with room for the wiring that the drawn tank will add.

The detector is a NAND tri-state detector of its own transistors with a reset delay of about 0.4 ns (three inverters at L = 0.25 um and a driver), so the reset follows the later edge and both pump switches are fully on before it fires. Each output drives its pump switch with matched complementary edges, a pass gate against an inverter, and a weak cross-coupled pair ties each output to its complement so that the two edges cross together at every corner. A MIM dummy on the reference input matches the feedback input's load, so both flip-flops see the same edge rate. The pump steers about 120 uA between its mirrors and their cascodes. Long-channel keepers hold a few microamperes in each output cascode so that its source never floats while its switch is off, and half-size dummy switches cancel the charge that the switches release. As a result the detector and pump deliver 0.91 to 0.99 times the DC current per unit of phase near lock (pfd_pump and model benches). The up cascodes' gates are biased from a diode at the cascodes' own length and current density, so the up stack keeps headroom at 1.71 V from fast and hot to slow with low resistance. The output cascodes stay off until the pump's bias is ready, about 0.2 us after en, and a clamp holds the output at 0.44 V or above, so that vtune can't be pulled to a level where a tuning device would see vdd plus the swing. The reference enters the detector through a sky130_fd_sc_hd__buf_4.

The filter is R = 15.9 kOhm (five res_high_po segments of the geometry that the bias block's pump reference shares, so Icp times R holds within 1 % over the corners), C1 = 37 pF and C2 = 0.58 pF of cap_mim_m3_1. These values come from the measured gains. With the detector gain that the pfd_pump bench measures and the oscillator gains of every band that can hold lock, they give a bandwidth of about 2 MHz at the geometric mean of each band's least and greatest gain, and C1 stays 30 or more times C2 plus the measured load of the oscillating tank and the pump on vtune.

The feedback path is an AC-coupled self-biased buffer, three TSPC toggle stages and a Johnson counter of kit flip-flops, 0.53 to 0.94 ns from the tank crossing to the feedback edge.

The model bench (`benches/model.py`) measures the blocks on transistors at the corner: the band search at the preset, the band curve of every band that can hold lock with the current the tank draws from vtune, the detector and pump charge against phase over -160 to +120 ps, the divider and reference-buffer delays, and the filter's R, C1 and C2 from an AC run. It reads bandwidth and phase margin from the loop gain, with half a reference period of sampling delay and the divider delay, at the lock point and at the least and greatest gain of each such band. The behavioural loop of `benches/loop_model.py` is then run from those figures: a Verilog-A oscillator and filter, XSPICE flip-flops for the detector with their measured delays, and a pump that delivers the measured charge curve. As the loop bench the same script goes on to the settling run (transistor detector, pump, filter, bias, preset and monitor, with the fitted behavioural oscillator and divider) and the ten-cycle runs with every block as transistors. The ten-cycle runs start in lock from a free-running pre-run with every filter node at its oscillating mean, and run twice on one netlist, with a 100 ps step of the reference and without, so that the correction is the difference of the two. The model runs the same twins from the same band and vtune, and loop.model_error_pct compares the two corrections.

## Layout of the repository

| Folder | Contents |
|---|---|
| `blocks/` | One SPICE subcircuit per leaf block, plus `oscillator.spice` and `rumelo.spice`, the levels above them, which benches include |
| `benches/` | ngspice decks and the command benches named after the locked figures (vco, pump, pfd_pump, model and loop in `model.py`), plus divider, bias and monitor, the shared measurements in `measure.py`, the behavioural loop in `loop_model.py`, and the crossings' corners |
| `model/` | Verilog-A oscillator and filter for OpenVAF, and the behavioural detector |
| `sizing/` | gm/ID and inverter delay tables built from ngspice sweeps, which the sizes in `blocks/` cite |
| `signoff/` | The sign-off configuration, the copied lock of the specification's limits, and the pending list |
| `tests/` | pytest tests of the measurement code, and the deliberate test bugs in `tests/faults/` |
| `doc/` | `design_review.rst`, a note per design failure in `notes/`, and the plots |
