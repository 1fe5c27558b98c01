# Oscillator: supply pushing

The centre tap of the coil sits on vdd, so the whole tank moves with the supply. A control that is held against vss then sees every millivolt of supply as a change of its own voltage across the tank's capacitors. With vtune held from vss at the preset band, 25 mV more on vdd reads -537 MHz/V at tt against an oscillator gain of +296 MHz/V. The tuning pairs give about the gain itself, since vtune falls against the tank as vdd rises, and the bank units on their 0.7 V lines give most of the rest.

Above the loop's bandwidth nothing but capacitors holds vtune and the lines. The loop filter's C1 and C2, the line capacitors and the on level's hold therefore all return to vdd, so at 10 MHz vtune, the on level and the lines follow the supply and the tuning and bank terms cancel. Below the bandwidth the loop removes what is left.

## How the bench reads it

Both figures are read at the preset band (the band whose 4.80 GHz point lies nearest the 0.95 V preset).

| Figure | Run |
|---|---|
| pushing_dc_mhz_per_v | two runs from their own operating points, at vdd and at vdd + 25 mV, vtune held at 0.95 V from vss. Each starts from rest, because the on level and the lines settle over microseconds after a step |
| pushing_10mhz_mhz_per_v | a 20 mV peak sine at 10 MHz on vdd with vtune held only by the filter (pump idle, preset off, monitor on vtune), both filter nodes started at the 4.80 GHz lock point. The frequency of each tank period is fitted over 30 to 130 ns with an offset, a drift and the 10 MHz tone, and the tone is divided by that of vdd |
| pushing_ratio | magnitude of the 10 MHz pushing over the gain at the lock point, our own row at most 0.5 |

The fit takes out the slow drift of the tank's start-up and of vtune's own leakage, which is why the window holds a whole ripple period. The sign of the 10 MHz figure is that of the part in phase with the supply.

## Results

| Corner | At DC, vtune at 0.95 V from vss | At 10 MHz, filter only | Gain at the lock point | Ratio |
|---|---|---|---|---|
| tt | -537 MHz/V | +24.6 MHz/V | 295.6 MHz/V (band 4, 0.913 V) | 0.083 |
| ss_hot | -554 MHz/V | +37.6 MHz/V | 270.7 MHz/V (band 4, 0.875 V) | 0.139 |
| ff_cold | -450 MHz/V | +23.9 MHz/V | 311.1 MHz/V (band 4, 1.051 V) | 0.077 |

Both rows come from the schematic. The ss_hot and ff_cold rows are from `signoff sim` of the vco bench (build/work/vco/new_ss_hot and new_ff_cold). The tt row is from the vco bench at tt (build/work/vco/new_tt), with the zero resistor still at 15.9 kOhm. That run reached the bench's time limit on a fully loaded machine before its last snapshot deck had run, so that deck was run by hand in the same folder and the figures were read from the folder's files by the bench's own code.

With C1 and C2 on vdd but the line capacitors and the on level's hold still on vss, an earlier run at tt read -327 MHz/V at 10 MHz (ratio 1.11). Returning those to vdd as well brought it to the figure above. At 10 MHz vtune follows vdd to within about 2 mV of the 20 mV ripple (ripple_vtune_mv, 2.06 mV at tt and 2.04 mV at ss_hot).
