# Rumelo

Rumelo is a 4.80 GHz integer-N charge-pump PLL on SKY130. It is the sampling clock of the high-speed ADC on our mixed-signal chip, and multiplies a 150 MHz reference by a fixed 32 with a nominal loop bandwidth of 2 MHz, from one 1.8 V supply over -40 to 125 °C.

The oscillator has no varactor and no MIM capacitor in its tank. Every farad of tank capacitance comes from MOS devices: a cross-coupled nfet_01v8_lvt pair with a tail source, two pairs of tuning transistors across the tank for the fine range (0.5 to 1.3 V on vtune), and a thermometer bank of 15 switched LVT units for the coarse steps. The 2 nH coil is a pi model with a Q of 10 and sits outside the tank.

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

All figures below come from the schematic, with estimated wire loads, at the corners tt (27 °C, 1.8 V), ss_hot (125 °C, 1.71 V, high R and C) and ff_cold (-40 °C, 1.89 V, low R and C). The tank is not drawn yet, so no figure comes from an extracted layout. The lock figures come from the loop bench at tt, made by `make lock`. The block figures come from `signoff sim signoff/rumelo.toml vco divider pump bias monitor pfd_pump` over all three corners. Every number here is rerun and judged by `make test`.

| Lock figure at tt | Value | Specification | Run |
|---|---|---|---|
| Settling time after a 1 ns feedback error, to within 50 ps | 0.54 us | at most 5 us | settling run (transistor detector, pump, filter, bias, preset and monitor; behavioural oscillator and dividers) |
| Phase error held over the last 1 us | 15.8 ps | at most 25 ps | settling run |
| Oscillator cycles in each of ten feedback cycles | 32, all ten | exactly 32 | ten-cycle run, every block as transistors |
| Twin difference at the tenth reference edge over the first | 0.13 (-100 ps to -13 ps) | 0 to 0.9 | ten-cycle run |
| Supply power in lock | 12.7 mW | at most 36 mW | ten-cycle run |

The same loop bench at ss_hot and ff_cold settles in 2.83 and 0.39 us with 20.8 and 16.0 ps held, and counts 32 in every cycle. Its twin ratio is 0.29 at ss_hot and -0.03 at ff_cold, where the correction overshoots zero just before the tenth edge, so the every-corner row lock_sign is not met yet. A second run of the twins with vtune 5 mV off the pre-run's value (loop_offset bench, tt) moves the correction by 3.3 % of the step, within the 5 % that keeps the comparison with the model meaningful.

| Block figure | Worst of tt, ss_hot, ff_cold | Specification | Run |
|---|---|---|---|
| Lowest band frequency | 4497 MHz (ss_hot) | at most 4800 MHz | vco bench |
| Highest band frequency | 5562 MHz (ss_hot) | at least 4800 MHz | vco bench |
| Overlap of adjacent bands | 237 % of a step (ff_cold) | at least 30 % | vco bench |
| Pump up/down mismatch, 0.5 to 1.3 V, 10 seeds | 1.22 % (ff_cold) | at most 3 % | pump bench |
| Static phase error, 10 seeds | 35.3 ps (ss_hot, one seed of ten), 22.8 ps at tt | at most 25 ps, **not met** | pfd_pump bench |
| Reference spur | not measured yet | at most -40 dBc | pfd_pump bench |
| Pump current times filter resistor | within 1.15 % of 1.524 V | our own row, 10 % | bias bench |
| Peak gate voltage of bank units | 1.68 V (ff_cold) | our own row, 1.95 V | vco bench |
| Division ratio at 1.1 times the top band | 32 | our own row | divider bench |
| Output buffer swing into 100 fF a side | 1.02 V differential peak-to-peak (ff_cold) | our own row, 0.5 V | divider bench |

The loop bandwidth, phase margin, jitter, drift tracking and the logic rows are not built yet and stand in `signoff/pending`, as do the rows above that are not met.

## Tools

The project needs `signoff`, the sign-off command installed on our machines, to judge what it builds. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is listed in `signoff/pending`. It also needs ngspice 45, OpenVAF, GNU make and the sky130A PDK under `$PDK_ROOT`. The Python packages are pinned in `requirements.txt` and installed into `build/venv` by the Makefile.

## Running it

On a fresh machine two commands do everything, including the set-up:

```
make lock    # the oscillator bench at every corner and the loop at tt, with doc/plots/tuning_curves.png and doc/plots/lock_transient.png
make test    # the unit tests, then signoff run on every configuration in signoff/
```

`make lock` took 16 minutes on a clean clone with an empty HOME, about six for the oscillator bench at three corners side by side and ten for the loop at tt on one core. `signoff sim` reports the rows that stay open (model_agreement is not measured yet), and the job succeeds once both plots are written. While designing, one bench at one corner is run with `signoff sim signoff/rumelo.toml BENCH --corner tt`; its runs land in `build/signoff/rumelo.sim.BENCH/`.

## Design notes

The tank's tail is an amplitude loop. A peak detector on both tank sides compares the swing with a replica at zero swing, and the set point is a 20 uA bias current through four segments of the bias resistor's own geometry, which holds within a few percent over the corners because the bias current follows 1/R of the same resistor. An error amplifier drives the tail gate, so the tail runs at whatever current holds the swing: about 1.8 mA at tt, 2.4 mA at ss_hot and 1.5 mA at ff_cold. A clamp on the tail gate lets it start with two to seven times that current. A band code k switches the units on lines b0 to b(k-1) off (line at vdd), so the frequency rises with the code and code 0 is the lowest band. A unit that is on has its line near 0.7 V rather than at vss, for the oxide rating, and that on level is decoupled with 3.6 pF because it tunes the tank as vtune does. The coil is a differential pi model of 1.16 nH a half with oxide and substrate branches, and its series resistance follows aluminium's temperature coefficient, so its Q at 4.8 GHz is 10 at 27 C, 12.9 at -40 C and 7.5 at 125 C.

The fine tuning is split between an nfet_01v8 pair with its gates on the tank and a pfet_01v8 pair with its gates on vtune. Their C-V centres sit towards the two edges of the window, so the local gain over 0.7 to 1.2 V stays within a ratio of 0.64 to 0.78 of its greatest value in every band that can hold lock. The tank has no fixed capacitor. The thick-oxide one of the first build is gone, and the coil grew from 1 to 1.16 nH a half instead, which puts 4.80 GHz in bands 3 to 5 with room for the wiring that the drawn tank will add.

The detector is a NAND tri-state detector of its own transistors with a reset delay of about 0.4 ns (three inverters at L = 0.25 um and a driver), so the reset follows the later edge and both pump switches are fully on before it fires. Each output drives its pump switch with matched complementary edges, a pass gate against an inverter. The pump steers about 120 uA between its mirrors and their cascodes. Long-channel keepers hold a few microamperes in each output cascode so that its source never floats while its switch is off, and half-size dummy switches cancel the charge that the switches release. As a result the detector and pump deliver 0.88 to 0.96 times the DC current per unit of phase. The output cascodes stay off until the pump's bias is ready, about 0.2 us after en, and a clamp holds the output at 0.44 V or above, so that vtune can't be pulled to a level where a tuning device would see vdd plus the swing. The reference enters the detector through a sky130_fd_sc_hd__buf_4.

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
