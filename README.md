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

The tank runs from a 2.2 mA tail, 22 times the 100 uA from the bias block, which keeps each side's swing near 0.45 V so that no thin-oxide device sees more than its 1.95 V rating. A band code k switches the units on lines b0 to b(k-1) off (line at vdd), so the frequency rises with the code and code 0 is the lowest band. A unit that is on has its line near 0.7 V rather than at vss, for the same oxide rating. The bands run from 4.44 to 5.60 GHz at tt in steps of about 62 MHz, and 4.80 GHz falls in band 5 near the middle of the tuning window.

Three choices differ from the architecture as first reviewed, and each has a note in `doc/notes/`. The fine tuning is split between an nfet_01v8 pair with its gates on the tank and a pfet_01v8 pair with its gates on vtune, because either alone puts its C-V centre at an edge of the window at some corner. A thick-oxide nfet_g5v0d10v5 per side supplies 0.17 pF of fixed capacitance, since the MOS parasitics gave too little to centre the bands. The tail runs at 2.2 mA instead of 3 mA. These departures have not yet had a review of their own.

The feedback path is an AC-coupled self-biased buffer, three TSPC toggle stages and a Johnson counter of kit flip-flops, 0.48 to 0.83 ns from the tank crossing to the feedback edge. The pump steers 120 uA with the switches between the mirrors and their cascodes, so the mirror drains stay put whichever way the current goes. Its reference is a quarter PTAT and three quarters Vgs/R through the same res_high_po segments as the 12.7 kOhm filter resistor, which holds Icp times R within 1.2 % over the corners.

The loop bench measures the oscillator's band curve and the divider delay on transistors at the corner, picks the band by a search on the frequency at the preset voltage, and fits the Verilog-A oscillator to them. The settling run then closes the loop with that oscillator and divider around the transistor detector, pump, filter, bias, preset and monitor, starting from the preset with the feedback edge 1 ns late. The ten-cycle run has every block as transistors with a 1 ps step. It starts in lock from a free-running pre-run and runs twice on one netlist, with a 100 ps step of the reference and without, so that the correction is the difference of the two and a residual frequency offset cancels.

## Layout of the repository

| Folder | Contents |
|---|---|
| `blocks/` | One SPICE subcircuit per leaf block, plus `oscillator.spice` and `rumelo.spice`, the levels above them, which benches include |
| `benches/` | ngspice decks and the command benches named after the locked figures (vco, pump, pfd_pump, loop), plus divider, bias and monitor |
| `model/` | Verilog-A oscillator and filter for OpenVAF, and the behavioural detector and divider |
| `sizing/` | gm/ID and inverter delay tables built from ngspice sweeps, which the sizes in `blocks/` cite |
| `signoff/` | The sign-off configuration, the copied lock of the specification's limits, and the pending list |
| `tests/` | pytest tests of the measurement code, and the deliberate test bugs in `tests/faults/` |
| `doc/` | `design_review.rst`, a note per design failure in `notes/`, and the plots |
