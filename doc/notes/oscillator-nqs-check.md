# Oscillator: tank capacitors with their channel loss

The kit's MOS models run with trnqsmod = 0 and acnqsmod = 0, so a MOS capacitor has no channel resistance in simulation and a tank built only of MOS devices looks lossless apart from the coil. The vco bench has a variant for this (bench vco_nqs, `python3 benches/vco.py --nqs`). At run time it copies the kit's nfet_01v8, nfet_01v8_lvt and pfet_01v8 subcircuits from the model file that the corner's header includes under PDK_ROOT, switches both NQS flags on in every model card and renames them nqs_*. It then writes a tank_nqs in which every MOS device with its drain tied to its source (the tuning pairs and the thirty bank units) uses those copies, and an oscillator_nqs around it. The cross-coupled pair keeps the kit's model, so the start-up margin still adds back the gm that the operating point reports. Nothing of the kit is committed. The copies sit in the run folder as nqs_models.spice and nqs_cells.spice.

The variant reads the start-up margin at bands 0, 5, 10 and 15 and at every 0.1 V of vtune from 0.5 to 1.3 V, and prints the least of the 36 points with its band and vtune. Swing and oxide stress come from the same four bands held at 0.5, 0.9 and 1.3 V, and from the pump holding vtune at its floor.

## Where the tank loses most

On one pfet_01v8 of the tuning pair (W = 24 um, L = 0.35 um, tank at 1.8 V) an AC run at tt with the NQS copy reads a Q of 115 without NQS and 9.8 with it at vtune 0.5 V. Near the centre of its C-V curve (0.9 to 1.0 V) the Q falls to about 2. The nfet_01v8 of the pair keeps a Q near 95 with NQS on. At minimum length the same pfet gate area would keep a Q of 7 to 12 there, but it swings only 2:1 in capacitance against 3.3:1, so the tank keeps L = 0.35 um and the loss is judged here instead.

Over the whole tank the loss grows by less than that suggests, because the pfet pair is a small share of the tank's capacitance. The least margin moves from band 0 at 0.5 V to band 0 at 0.8 to 0.9 V, where the pfet's channel is weakest.

| Corner | Least start-up margin (band, vtune) | Without NQS, band 0 at 0.5 V | Least and greatest swing | Unit, tuning and pair stress |
|---|---|---|---|---|
| tt | 3.00 (band 0, 0.8 V) | 3.21 | 0.81 to 0.93 V | 1.53, 1.75 and 1.03 V |
| ss_hot | 2.13 (band 0, 0.9 V) | 2.28 | 0.79 to 0.92 V | 1.46, 1.62 and 1.10 V |
| ff_cold | 3.52 (band 0, 0.8 V) | 3.77 | 0.81 to 0.90 V | 1.58, 1.82 and 0.96 V |

Every figure comes from the schematic with the estimated wire loads. The NQS rows at ss_hot and ff_cold are from `signoff sim` runs of vco_nqs (build/work/vco/nqs_ss_hot and nqs_ff_cold2) on the circuits with the tail's ready and the lines' capacitors on vdd. The tt row ran before that change (build/work/vco/nqs1), with the tail starting from the operating point and the lines' capacitors on vss. The margins without NQS are the vco bench's at tt (build/work/vco/new_tt) and, at ss_hot and ff_cold, those of the clean-clone run of make test of 2026-12-22 in the README. Every NQS row holds at the three corners. The least margin, 2.13 at ss_hot, is 7 % below the figure without NQS and leaves little room for the drawn tank's wiring.

## A printed line split by a note

The first ff_cold run of the variant stopped with gm_p_15_120 not printed, although the start-up deck had run. ngspice writes its notes (here on gmin stepping in the operating points of band 15) unbuffered to stderr, and with both streams in one log a note landed inside the printed line. The bench now keeps each deck's notes and errors in a file of its own (NAME.err) and still checks both files for errors.
