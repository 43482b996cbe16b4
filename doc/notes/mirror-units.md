# Mirrors built from whole units

The bias block mixed finger widths. The bleed diode was one finger of 12.7 um against bleed sources of 10 um fingers, the tail replica had three fingers of 10.8 um against the tail's 20 um fingers, and the reference diode and the follower sinks had 10 um fingers. A mirror between fingers of different widths carries the narrow-width and edge effects of each, so its ratio drifts from the drawn one over process and temperature, and a drawn core with its own fingers would not match the schematic's ratios.

Every mirror device, diode and tail replica in the bias block, the LO buffer tail and the follower sinks is now a whole number of one unit per device type, taken from the core's own fingers. The NMOS unit is one finger of 20 um by 1 um (the tail's), and the PMOS unit one finger of 10 um by 2 um (the bleed's). The devices that changed are listed in the next table.

| Device | Before | After |
|---|---|---|
| Reference diode xmd | 20 um in 2 fingers | 1 NMOS unit |
| PMOS reference feed xmn1 | 20 um in 2 fingers | 1 NMOS unit |
| Bleed tail replica xmtr | 32.5 um in 3 fingers, 75 uA | 4 NMOS units, 185 uA |
| Bleed diode xmbd | 12.7 um in 1 finger | 3 PMOS units |
| Quad gate bias sink xmsk | 50 um in 5 fingers, 125 uA | 2 NMOS units, 100 uA |
| Follower sinks xms1, xms2 | 100 um in 10 fingers | 5 NMOS units |

The bleed ratio is now 11 bleed units over 3 diode units fed by 4 of the tail's 65 units, which gives the bleed 0.68 mA a side against 0.667 mA before (45 % of the pair current, against 44 %). The pair replica and the degeneration replica of the bleed branch were scaled to the new 185 uA (two pair-replica fingers, 160 ohm of rsil), so the replica still sits at the tail's own drain voltage. With 100 uA in the quad gate bias sink, the follower that copies the pair's source carries 50 uA and was narrowed to keep the pair's W/L density.

The pair and quad replicas (xmrf, xmpb, xmsf, xmqr) are not mirror devices. They copy a gate-source voltage of a device with another length, so they keep the length and density of the device that they copy.

The diagnostic bench of signoff/margins.toml, run on the final netlists, gives a bleed current of 0.698 mA and a quad-half current of 0.842 mA at tt. Over the five corners and the three crossings the quad-half current lies between 0.827 and 0.851 mA, a spread of 2.9 % against 3.7 % over the five corners before. The offset bench at tt reads 20.3 mV at 3 sigma of 30 samples, against 24.0 mV before.
