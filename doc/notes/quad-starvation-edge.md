# Quad starvation edge

The starvation bench steps the RF through -30, -15 and -12 dBm on the schematic and prints the least current of either quad half over each read window. It runs at the five corners and the three crossings in signoff/margins.toml. The figures of the CI run of commit acce31a at four of them are given in the next table, in mA.

| Corner | -30 dBm | -15 dBm | -12 dBm |
|---|---|---|---|
| tt | 0.331 | 0.053 | 0.0024 |
| ss_cold | 0.243 | 0.0066 | 0.0000066 |
| ff_cold | 0.299 | 0.015 | 0.000024 |
| ff_wcs_cold | 0.218 | 0.0023 | 0.0000013 |

The quad carries 0.84 mA a side at rest, but its floor at -30 dBm is only 0.22 to 0.45 mA over the corners and crossings, because the quad-source node swings at twice the LO frequency and its capacitance is charged from the quad. The plan's rule of a positive floor at -15 dBm is met at tt and only just at the cold corners, where the quad is starved for part of each RF period from -15 dBm on. The 1 dB point still lies 4 to 5 dB higher (-10.22 dBm at ss_cold and -10.82 dBm at ff_wcs_cold with the core extracted, in the same CI run), because a half that is off for part of each RF period still carries the rest.

signoff/margins.toml holds the floor at -30 dBm, the level of the gain rows, to 0.1 mA, so a change that starves the quad in small signal fails. The higher levels are printed and not judged. The bench reads the quad's devices, so it runs on the schematic only. The compression rows, which run on the extracted core, include whatever starvation the drawn core adds.
