# Drawn core: shorts and notches of the first cut

The first drawing of ilmix_core failed LVS and DRC in three places before it passed. Each is listed with its cause and its fix, and a fourth section records why the core's row was at first not measured.

## 1. x_p shorted to x_n in the quad's source channel

LVS found one net holding the drains of both bleed sources and all six NMOS drains and sources on the x nodes. The two quad rows face a shared channel with the x_p and x_n tracks, and each half-device took its source up or down to its track on a Metal3 riser at the centre of its source bar. Where a row held an x_n half under an x_p half of the other row, the two risers ran at the same x and overlapped between the tracks.

The x_p risers now leave at the left end of the source bar and the x_n risers at the right end, so that they never share an x.

## 2. Metal1 notches at the bar vias

DRC reported eight M1.b errors in the quad rows. The via stacks have a Metal1 pad 0.62 um high, while the source and drain bars of the transistor units were 0.60 um high, so each pad stood 0.01 um proud of its bar and left a notch.

The bars are now 0.70 um high, which covers the pad.

## 3. Load risers on the quad's risers

The common-centroid loads, as parallel halves, first took out_p from the out_p track above the quad. Their risers crossed the out_n track, where the quad's own out_n risers run, and two of them landed within the Metal3 and Via2 spacing of a quad riser.

The loads and IF capacitors now take the outputs from a second pair of tracks above the quad's tracks, which no quad riser reaches. The side risers join each pair of tracks.

## 4. The core's row was not measured

The first whole run of the core's configuration ended open, not passed. The conversion bench still probed the tail node and device currents inside ilmix_core, which the flat extracted netlist does not hold, so ngspice stopped at every corner. signoff also counted the row as not measured while the LO buffer, the bias and the followers were listed cells without a layout, because in an analog configuration a listed cell without a layout is not taken as judged.

The row benches now probe only ports and top-level nets, and they include bench/mixer.inc, which includes every block's netlist. In signoff/ilmix.toml, where every block is listed, signoff drops the deck's own copies and simulates its own. In signoff/ilmix_core.toml only the core and its children are listed, and the three schematic blocks come from those lines. The CI run of commit acce31a then measured the row at its four corners, 11.79 dB at ff_hot the least, and ended SIGNOFF PASS.
