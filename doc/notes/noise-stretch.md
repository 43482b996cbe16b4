# Noise stretch

## 1. Purpose and result

The stretch row asks for an SSB noise estimate of at most 12 dB at tt, on the schematic, where the specification sets the noise row. signoff runs the noise bench with the core extracted, and the screen below reads both. The estimate read 13.62 dB at commit 37f536a. This note gives the breakdown of that estimate by device class, the screen of the levers of section 8.2 of "ilmix architecture", the point chosen and its confirmation on transistors.

The chosen point, commit fb696bd, reads 11.93 dB with the core extracted and 13.39 dB on the schematic. It widens the pair to 320 um, shortens the degeneration to 2.5 um, adds 10 tail units that all go to the quad, halves the bleed's width at 1.5 um of length, and shortens the loads to 19.3 um so that the gain stays where it was. Every locked row that was run stays met. The compression at the worst corner, ss_cold, moves from -10.26 to -10.18 dBm, and it rises at ss_hot and ff_wcs_cold, but it falls by 0.6 to 0.9 dB at tt, ff_hot and ff_cold, and at ff_cold from -8.35 to -9.21 dBm, below the compression stretch of -9 dBm, which that corner met before (section 6).

## 2. Method

Every simulated figure comes from `signoff sim` at one corner, and names its tree. Trees named "commit 37f536a with" a change are scratch copies of that commit with the netlists and the SIZE table of layout/ilmix_core.py changed as listed, the core drawn again (`make layout`) and matched by `signoff extract signoff/ilmix_core.toml ilmix_core`. A figure marked extracted simulates the core's extracted netlist, and one marked schematic adds `--schematic`. The noise figures come from `signoff sim signoff/ilmix.toml noise --corner tt`, the model's figures from `signoff sim signoff/ilmix.toml model --corner CORNER` with the core extracted, and the breakdown from `python3 -m measure.noise_breakdown RUN_FOLDER` on the noise bench's run folder, which sums the noise power of the RF run (noise_rf.txt) by device class, the classes taken from each device's nets in run.sp. At most two ngspice runs went at once.

## 3. Breakdown at commit 37f536a

The estimate is the noise factor of the held RF stage times pi^2/4, plus the IF side's factor. The parts of the factor are given in the next table.

| Part | Extracted | Schematic |
|---|---|---|
| SSB estimate | 13.62 dB | 14.53 dB |
| Held RF stage factor | 8.26 | 10.45 |
| RF stage after the switching loss | 20.38 | 25.78 |
| IF side | 2.62 | 2.56 |

The shares of the held RF stage's output noise power at the quad drains are given in the next table. The excess is the noise of every class but the 50 ohm source.

| Class | Extracted, of the whole | Extracted, of the excess | Schematic, of the excess |
|---|---|---|---|
| Pair, two devices | 47.3 % | 54.0 % | 64.0 % |
| Degeneration rsil | 16.1 % | 18.4 % | 13.8 % |
| Bleed sources | 13.8 % | 15.8 % | 13.7 % |
| 50 ohm source | 12.5 % | | |
| Loads | 7.1 % | 8.1 % | 6.1 % |
| Quad, held | 2.4 % | 2.7 % | 1.6 % |
| Followers, tail, gate bias, capacitors and bias block | 0.8 % | 0.9 % | 0.8 % |

Of the extracted pair's noise, channel noise makes 79.8 %, induced gate noise 13.6 %, gate resistance 4.7 %, well and bulk resistance 0.7 % each and flicker noise 0.5 %. On the schematic the channel makes 51.3 % and the gate, well and bulk resistances 39.7 %, because the kit's model takes each 16-finger device as one instance (note "Noise estimate after extraction").

The stretch needs the held factor's excess cut from 7.26 to about 4.4, by 40 %, if the gain and the IF side stay. The pair's and the degeneration's noise, referred to the input, fall as the pair's gm rises and as the degeneration's ohms fall, and the bleed's and the loads' fall as the square of gm_eff. So every lever below raises gm_eff, and the loads are then shortened to bring the gain back, because the model's runs in section 4 show the input IIP3 and the compression at ss_cold falling dB for dB as the gain rises.

## 4. Screen

### 4.1 Single levers

The noise estimate at tt of each lever alone is given in the next table, with the noise bench's conversion gain (noise_gain_db, 14.41 dB at commit 37f536a with the core extracted). Each row is commit 37f536a with the change listed.

| Change | Estimate, extracted | Estimate, schematic | Noise bench gain, extracted |
|---|---|---|---|
| none | 13.62 dB | 14.53 dB | 14.41 dB |
| tail 72 units, bleed reference 5 units (I_Q kept) | 13.47 dB | 14.41 dB | 14.76 dB |
| pair 240 um (24 fingers) | 13.19 dB | 14.26 dB | 15.07 dB |
| pair 320 um (32 fingers) | 13.02 dB | 14.19 dB | 15.34 dB |
| degeneration 7.5 um | 13.36 dB | 14.32 dB | 14.76 dB |
| degeneration 5 um | 13.09 dB | 14.11 dB | 15.14 dB |
| pair 240 um, degeneration 7.5 um | 12.91 dB | 14.04 dB | 15.46 dB |
| pair 240 um, degeneration 5 um | 12.61 dB | 13.82 dB | 15.87 dB |
| pair 320 um, degeneration 5 um | 12.41 dB | 13.74 dB | 16.19 dB |
| pair 400 um, degeneration 5 um | 12.33 dB | 13.75 dB | 16.30 dB |
| bleed 110 um by 3 um | 13.63 dB | 14.53 dB | 14.39 dB |
| bleed 110 um by 4 um | 13.68 dB | 14.59 dB | 14.37 dB |
| bleed 77 um by 2 um | 13.50 dB | 14.42 dB | 14.43 dB |
| bleed 55 um by 1.5 um | 13.46 dB | 14.39 dB | 14.45 dB |
| bleed degenerated by 1 kohm of rppd, not drawn | | 14.55 dB | 14.51 dB, schematic |
| bleed degenerated by 2 kohm of rppd, not drawn | | 14.53 dB | 14.47 dB, schematic |

The bleed's own degeneration buys nothing at 868.5 MHz. The bleed's gate-source capacitance, about 0.3 pF for 110 um by 2 um, shunts a source resistor of 1 kohm at the RF, so the channel noise is not degenerated there, and the resistor adds its own noise. The 2 kohm trial also drops 1.3 V, beyond the bleed's margin. Longer bleeds read higher for the same reason, since their capacitance grows with their area. A narrower, shorter bleed at a higher overdrive lowers its gm and its capacitance together, and it was the only bleed change that helped. The degeneration trials were screened on the schematic only and are not built.

### 4.2 Model figures of the screened points

The points that reached the model are given in the next table, with the model's figures at the corners that bound each row and the core extracted. A blank cell was not run. The compression here is the model's 1 dB point, which at commit 37f536a reads -10.07 dBm at ss_cold against the compression bench's -10.26 dBm, and -8.47 dBm at ff_cold against -8.35 dBm. The gain at ff_hot of point a2 is the model bench's own transient of the whole mixer (transistor_cg_db). The power is counted from the tail and reference units, 0.156 mW a unit at tt, except where a power run is named.

| Point | Estimate, extracted | Gain at ff_hot | IIP3 at ss_cold | Compression at ss_cold | Compression at ff_cold | Power at tt |
|---|---|---|---|---|---|---|
| commit 37f536a | 13.62 dB | 11.79 dB, conversion bench | -1.34 dBm | -10.07 dBm | -8.47 dBm | 18.22 mW, power bench |
| pair 320 um, degeneration 5 um | 12.41 dB | | -3.40 dBm | -12.54 dBm | | 18.22 mW |
| a2 | 12.28 dB | 11.80 dB | -1.78 dBm | -10.33 dBm | -9.32 dBm | 19.47 mW |
| c1 | 12.18 dB | | -1.76 dBm | -10.38 dBm | | 19.78 mW |
| c2 | 12.07 dB | | -1.83 dBm | -10.52 dBm | | 19.78 mW |
| c3 | 11.93 dB | 11.88 dB, conversion bench | -1.95 dBm | -10.55 dBm | -9.63 dBm | 19.78 mW, power bench |
| e2 | 11.87 dB | | -1.55 dBm | -10.76 dBm | -9.17 dBm | 19.78 mW |
| g1 | 12.04 dB | | -1.22 dBm | -10.73 dBm | -8.69 dBm | 19.78 mW |
| g2 | 12.18 dB | | -1.33 dBm | -10.65 dBm | -8.69 dBm | 19.78 mW |
| h1 | 12.14 dB | | -1.22 dBm | -10.05 dBm | -9.22 dBm | 19.78 mW |
| k1 | 12.37 dB | | -0.87 dBm | -10.26 dBm | -8.51 dBm | 19.78 mW |

The points a2 to c3 are defined in section 4.3, and e2 to k1 in section 6. The single levers of section 4.1 were screened by the noise bench alone, since each moved the estimate by 0.6 dB or less. The power of the single levers is that of commit 37f536a except the tail of 72 units with a reference of 5 units, 19.47 mW by the unit count.

Raising gm_eff without shortening the loads raised the gain by 1.8 dB at 320 um and 5 um, and the model's IIP3 at ss_cold fell by 2.1 dB to -3.40 dBm and its compression there by 2.5 dB to -12.54 dBm, both beyond their locked limits. Both follow the gain, because the quad and the loads set them, not the pair. Every later point therefore shortens the loads to hold the noise bench's gain within 0.25 dB of 14.41 dB.

### 4.3 Combined points

The combined points are given in the next table, each commit 37f536a with the change listed.

| Point | Pair | Degeneration | Tail units | Bleed | Loads | Estimate, extracted | Estimate, schematic | Noise bench gain |
|---|---|---|---|---|---|---|---|---|
| a1 | 320 um | 5 um | 73 | 110 um by 2 um | 20.5 um | 12.40 dB | 13.73 dB | 14.45 dB |
| a2 | 320 um | 5 um | 73 | 55 um by 1.5 um | 20.5 um | 12.28 dB | 13.64 dB | 14.50 dB |
| a3 | 240 um | 5 um | 73 | 110 um by 2 um | 21.5 um | 12.56 dB | 13.78 dB | 14.49 dB |
| a4 | 240 um | 7.5 um | 73 | 110 um by 2 um | 22.5 um | 12.83 dB | 13.98 dB | 14.42 dB |
| b1 | 400 um | 5 um | 76 | 55 um by 1.5 um | 19.5 um | 12.17 dB | | 14.40 dB |
| c1 | 400 um | 5 um | 75 | 55 um by 1.5 um | 19.8 um | 12.18 dB | | 14.47 dB |
| c2 | 320 um | 3.5 um | 75 | 55 um by 1.5 um | 19.5 um | 12.07 dB | | 14.50 dB |
| c3 | 320 um | 2.5 um | 75 | 55 um by 1.5 um | 19.3 um | 11.93 dB | 13.39 dB | 14.62 dB |
| c4 | 360 um | 2.5 um | 75 | 55 um by 1.5 um | 19.0 um | 11.89 dB | | 14.59 dB |
| e1 | c3 with 10 bleed fingers | | | 50 um by 1.5 um | | 11.90 dB | 13.37 dB | 14.64 dB |
| e2 | c3 with 9 bleed fingers | | | 45 um by 1.5 um | | 11.87 dB | 13.35 dB | 14.65 dB |

The bleed reference keeps 4 units in every point, so the 8 to 11 added tail units all raise I_Q, by 0.19 to 0.26 mA a side, and the loads are shortened in proportion, which holds I_Q RL near 1.08 V. Point b1 was left because its 11 added units would take 1.72 of the 1.78 mW of room. Point c3 was chosen as the first that meets 12 dB with the IIP3 and the compression at ss_cold inside their limits. Point c4 reads 0.04 dB lower for 40 um more of pair and its drain capacitance, and it did not reach the model.

## 5. Confirmation of point c3

Point c3 is commit fb696bd, and the commit after it changes only the comments beside four devices. Its core was drawn by `make layout`, and `signoff extract signoff/ilmix_core.toml ilmix_core` ended in "Circuits match uniquely". Its figures are given in the next table against those of commit 37f536a, which come from the CI run of commit d2c7c8b as the README gives them, except the noise run of this note.

| Figure | Limit | Command and corner | Commit 37f536a | Commit fb696bd |
|---|---|---|---|---|
| SSB noise estimate, extracted | 15 dB, stretch 12 dB | `signoff sim signoff/ilmix.toml noise --corner tt` | 13.62 dB | 11.93 dB |
| SSB noise estimate, schematic | | the same with `--schematic` | 14.53 dB | 13.39 dB |
| Conversion gain, extracted | 12 dB | `signoff sim signoff/ilmix.toml conversion --corner tt` | 13.75 dB | 14.02 dB |
| Conversion gain, extracted | 10 dB | the same at ff_hot | 11.79 dB | 11.88 dB |
| Conversion gain at ss_bcs_hot, extracted | 10 dB | `signoff sim signoff/crossings.toml conversion --corner ss_bcs_hot` | 11.11 dB | 11.22 dB |
| I/Q pair's gain of the weaker path, extracted | 10 dB | `signoff sim signoff/ilmix.toml iq_conversion --corner ff_hot` | 11.61 dB | 11.56 dB |
| Largest IF harmonic at -30 dBm, extracted | -30 dBc | the conversion runs at tt | -75.4 dBc | -75.0 dBc |
| Largest IF harmonic at -30 dBm, extracted | -30 dBc | the conversion runs at ff_hot | -78.8 dBc | -78.5 dBc |
| Input 1 dB compression, extracted | -12 dBm, stretch -9 dBm | `signoff sim signoff/ilmix.toml compression --corner ss_cold` | -10.26 dBm | -10.18 dBm |
| Input 1 dB compression, extracted | -12 dBm, stretch -9 dBm | the same at ff_cold | -8.35 dBm | -9.21 dBm |
| Input 1 dB compression, extracted | -12 dBm, stretch -9 dBm | the same at ss_hot | -9.50 dBm | -9.19 dBm |
| Input 1 dB compression, extracted | -12 dBm, stretch -9 dBm | the same at tt | -7.38 dBm | -8.25 dBm |
| Input 1 dB compression, extracted | -12 dBm, stretch -9 dBm | the same at ff_hot | -7.06 dBm | -7.68 dBm |
| Input 1 dB compression at ff_wcs_cold, extracted | -12 dBm | `signoff sim signoff/crossings.toml compression --corner ff_wcs_cold` | -10.86 dBm | -10.67 dBm |
| IIP3 from the model, extracted | -3 dBm | `signoff sim signoff/ilmix.toml model --corner ss_cold` | -1.34 dBm | -1.95 dBm |
| Model gain less the transistors', extracted | within 0.5 dB | the same | -0.227 dB | -0.275 dB |
| Supply power | 20 mW | `signoff sim signoff/ilmix.toml power --corner tt` | 18.22 mW | 19.78 mW |
| Least tail margin, schematic | 0.1 V | `signoff sim signoff/margins.toml diagnostic --corner ss_cold` | 0.130 V | 0.128 V |
| Least pair margin, schematic | 0 V | the same at ss_bcs_hot | 0.111 V | 0.127 V |
| Bleed margin, schematic | 0 V | the same at ss_hot | 1.034 V | 0.968 V |
| Quad margin at the LO crossing, schematic | 0 V | the same at ss_hot | 0.422 V | 0.557 V |
| Least quad-half current at -30 dBm, schematic | 0.1 mA | `signoff sim signoff/margins.toml starvation --corner ff_wcs_cold` | 0.218 mA | 0.251 mA |

The diagnostic bench ran at all eight corners of signoff/margins.toml, and every margin was met. The least tail margin was that of ss_cold and the least other margin the pair's at ss_bcs_hot, as before, and the quad-half current lay between 1.063 (ss_cold) and 1.094 mA (ff_hot). The run at ss_bcs_hot read a tail current of 3.57 mA, a bleed current of 0.697 mA a side and a quad-half current of 1.086 mA, against 3.09, 0.699 and 0.845 mA at commit 37f536a, so the 10 added tail units went to the quad as planned. The margins of commit 37f536a come from the CI run of commit 847fea1 (the datasheet's section 4), and its compression, gain, power and model figures from the CI run of commit d2c7c8b.

The held RF stage's factor fell from 8.26 to 5.44, and its excess by 39 %. The IF side's factor fell from 2.62 to 2.18, because the shorter loads make less noise at the IF for the same gain. On the extracted core the pair now makes 67.4 % of the excess, the loads 9.0 %, the degeneration 10.8 %, the bleed 8.7 % and the quad 3.0 % (`python3 -m measure.noise_breakdown` on the run above).

The drawn core of commit fb696bd passed DRC and LVS in `signoff run signoff/ilmix_core.toml --only drc,lvs`, which gave an area of 30,135 um2 against the 33,169 um2 of the datasheet's section 6, since the narrower bleed row sets less of the core's width than before. `make rules` found no violation, with every N+ area outside NWell within 12.1 um of a substrate tie (limit 20 um) and the least space beside a wide line 0.83 um on Metal1, 0.50 um on Metal2 and 0.32 um on Metal3. `python3 -m pytest -q tests` passed.

Both planted faults that patch the bleed reference were moved to the new lines and still fail their rows. The bleed diode typed as 1.5u in place of 15u gave -105.98 dB of conversion gain at tt (`signoff sim signoff/ilmix.toml conversion --corner tt` on commit fb696bd with tests/faults/bleed_diode_decimal.patch), and the reference typed as 8 units gave a model IIP3 of -3.72 dBm at tt (`signoff sim signoff/ilmix.toml model --corner tt` on commit fb696bd with tests/faults/bleed_reference_units.patch), against -3 dBm.

## 6. Conflict with the compression stretch

Point c3 meets the noise stretch and every locked row that was run, but its compression at ff_cold falls from -8.35 to -9.21 dBm, below the compression stretch of -9 dBm, which that corner met before. At ss_cold, the worst corner, the compression holds (-10.18 against -10.26 dBm), and at ss_hot and ff_wcs_cold it rises. At tt and ff_hot it falls by 0.87 and 0.62 dB, on the starvation side as at ff_cold, and stays above -9 dBm. The compression stretch, missed before at ss_cold and ss_hot, is then missed at ss_cold, ss_hot and ff_cold, and a lever that lifts ss_cold by raising the quad's headroom must now lift ff_cold by its quad current as well. Four points were then tried to hold the compression of commit 37f536a at both corners, each screened with the noise bench at tt and the model at ss_cold and ff_cold with the core extracted. Each is commit 37f536a with the change listed, 75 tail units and the bleed of 5 um fingers by 1.5 um, and its figures are in the table of section 4.2.

| Point | Pair | Degeneration | Bleed fingers | Loads | Estimate | Model compression, ss_cold and ff_cold |
|---|---|---|---|---|---|---|
| e2 | 320 um | 2.5 um | 9 | 19.3 um | 11.87 dB | -10.76 and -9.17 dBm |
| g1 | 240 um | 2.5 um | 9 | 20.5 um | 12.04 dB | -10.73 and -8.69 dBm |
| h1 | 240 um | 2.5 um | 11 | 19.8 um | 12.14 dB | -10.05 and -9.22 dBm |
| k1 | 240 um | 5 um | 10 | 21.0 um | 12.37 dB | -10.26 and -8.51 dBm |

The first attempt, e2, raised the quad current by two fewer bleed fingers, 0.13 mA a side more than c3. The starvation edge at ff_cold moved back by 0.46 dB on the model, but the load drop I_Q RL rose with the current, and the compression at ss_cold fell by 0.21 dB, since the quad there leaves saturation at the IF trough.

The second attempt, g1, kept the quad current of e2 and took a pair of 240 um, so that gm_eff and the pair's drain capacitance on the quad-source nodes rose less. The compression at ff_cold came within 0.22 dB of commit 37f536a on the model, but the loads, set for a gain 0.3 dB above the target, left I_Q RL near 1.29 V by the loads' length, against 1.19 V, and the compression at ss_cold fell by 0.66 dB.

The third attempt, h1, took the pair of g1 with all 11 bleed fingers, so I_Q RL fell back near 1.08 V. The compression at ss_cold held (-10.05 against -10.07 dBm on the model), and that at ff_cold fell by 0.75 dB.

The cause is the same in the three. At a fixed gain, the gain being proportional to gm_eff RL, the load drop I_Q RL is proportional to I_Q / gm_eff, and the compression at ss_cold falls as that ratio rises. The starvation edge at ff_cold is proportional to (I_Q less the current that charges C_x) / gm_eff, so the compression there falls as the ratio falls, and falls further as a wider pair adds drain capacitance. Commit 37f536a sits at the ratio that balances the two corners, so gm_eff may rise only as far as I_Q rises, and I_Q rises only with the tail current, 0.24 mA a side for the 1.56 mW of the 10 added units. The noise stretch needs gm_eff about 40 % higher, which would need about 0.34 mA a side more, 2.2 mW, beyond the 1.78 mW of room.

Point k1 keeps the ratio near that of commit 37f536a with the 10 added units, a pair of 240 um with 5 um of degeneration and 10 bleed fingers. It reads 12.37 dB with the core extracted, and on the model its compression at ss_cold and ff_cold lies within 0.19 and 0.04 dB of commit 37f536a, with the IIP3 at ss_cold at -0.87 dBm. It is the best estimate found with the compression unchanged, on the model alone, and it was not run on transistors.

## 7. Not run

The following were not run on commit fb696bd, and each is open until it is.

- The I/Q pair's conversion at ss_bcs_hot, whose 10.58 dB is the tightest gain of the locked rows. The mixer's gain at that crossing rose by 0.11 dB, but the pair's gain at ff_hot fell by 0.05 dB where the mixer's rose by 0.09 dB, so the pair may lose about 0.1 dB there and keep about 0.5 dB.
- The I/Q pair's other rows (its conversion at tt, ss_cold, ss_hot and ff_cold, image rejection at those corners, divider start-up and mismatch). Its image rejection at ff_hot read 62.3 dB in the run above.
- The harmonic row at ss_cold, ss_hot and ff_cold, and the model at any corner but ss_cold on the commit itself. On the tree of point c3 the model at ff_cold gave an IIP3 of -1.08 dBm.
- The offset row. The loads shrink from 5 um by 27 um to 5 um by 19.3 um, which by the area alone raises their 3-sigma share of the offset budget (section 3.5 of "ilmix architecture") from 7 to about 7.5 mV on the lower drop of 1.08 V.
- The starvation bench at every corner but ff_wcs_cold.
- The bleed's own degeneration was screened on the schematic alone and is not drawn.

The PMOS unit of the bias block is no longer the bleed's finger, since the bleed's fingers are now 5 um by 1.5 um while the mirror devices keep 10 um by 2 um. The bleed diode takes 3 of the bleed's new fingers, so the bleed ratio of 11 / 3 is kept, and the datasheet's section 5 names the old unit.

## 8. The landed design

The design landed at commit d386a24 takes point c3 with the quad gate shift at 0.30 V in place of 0.40 V (note "Compression stretch", section 7), and the model's forced deck at nine levels (note "Model's forced levels at the pair's triode edge"), which changes no netlist. The noise bench of the CI run of commit d386a24 reads 11.97 dB with the core extracted, 0.04 dB above point c3, and `signoff sim signoff/ilmix.toml noise --corner tt --schematic` on the same commit reads 13.43 dB. The stretch of 12 dB is missed on the schematic, where the specification sets it, by 1.43 dB, and met only with the core extracted, by 0.03 dB, since the kit's models give the schematic more gate, well and bulk resistance noise (section 3). It stays in signoff/pending. Every other row of the CI run is met. The compression at ff_cold on the landed design is -9.29 dBm, below the compression stretch, as section 6 explains.
