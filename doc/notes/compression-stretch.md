# Compression stretch

The stretch asks for an input 1 dB compression of at least -9 dBm at tt, ss_cold, ss_hot, ff_cold and ff_hot with the core extracted, while every locked row and every row of the project's own configurations stays met. The CI run of commit 37f536a gave -7.38, -10.26, -9.50, -8.35 and -7.06 dBm at those corners, -10.86 dBm at the crossing ff_wcs_cold and -7.04 dBm at ss_bcs_hot. This note records the diagnosis at the three short cases, the analysis of a drop held against the resistor corner (design review R25), the screen of the other levers with the model bench, the attempts, and the confirmation on transistors. Sections 1 to 6 were run on the core as it was before the noise stretch. The design landed at commit de3655e, and with the model mended at commit d386a24, takes the noise stretch's core (note "Noise stretch") with the quad gate shift of 0.30 V and without the bleed step, and section 7 gives the screen and the figures of that design.

Every run named here was made with `signoff sim` outside CI, and its folder lies under /work/runs/compression of the machine that made it, outside the project. The model runs for the screen use scratch configurations of kind models in that folder, each with the corners of signoff/ilmix.limits.toml and signoff/crossings.toml, the library of signoff/ilmix.toml with its schematics taken from a copy of the netlists that holds the change of its point, the drawn core, the spice options and the model bench. Those runs were made on the tree of commit 8426bee (its model and bench additions, then uncommitted, on the netlists of commit 37f536a).

## 1. Diagnosis

The model bench now prints the least quad-half current and the least quad V_DS of its solution at its own 1 dB input (least_quad_half_1db_ma, least_quad_vds_1db_v), and the diagnostic bench takes the RF level as the parameter rf_dbm, -30 dBm by default. The model's least V_DS is taken over all four devices and the whole LO period, so a negative figure means that a drain falls below its source somewhere in the period. The diagnostic bench reads V_DS less the saturation voltage at the LO crossings, which is the saturation margin itself.

The figures at the three short cases, with ff_cold beside them as the case that the starvation alone sets, are given in the next table. The row is that of the CI run of commit 37f536a. The model figures are from `signoff sim screen_base.toml model --corner ss_cold,ss_hot,ff_wcs_cold,ss_bcs_hot,ff_hot,ff_cold -j 3`, core extracted, and the same with `--at vdd=3.3` at the first three. The floors are from `signoff sim signoff/margins.toml diagnostic starvation -j 3` on commit 37f536a, schematic.

| Case | Row (dBm) | Model at 3.0 V or 3.6 V (dBm) | Model at 3.3 V (dBm) | Model least quad-half at 1 dB (mA) | Model least quad V_DS at 1 dB (V) | Quad floor at -30 and -15 dBm (mA) |
|---|---|---|---|---|---|---|
| ss_cold | -10.26 | -10.07 | -8.72 | 0.0000 | -0.294 | 0.243, 0.0066 |
| ss_hot | -9.50 | -8.76 | -7.15 | 0.0004 | -0.251 | 0.389, 0.119 |
| ff_wcs_cold | -10.86 | -10.62 | -9.09 | 0.0000 | -0.303 | 0.218, 0.0024 |
| ff_cold | -8.35 | -8.47 | not run | 0.0000 | +0.427 | 0.299, 0.015 |

The saturation margins on the schematic near the 1 dB input are given in the next table, from `signoff sim signoff/margins.toml diagnostic --corner ss_cold,ss_hot,ff_wcs_cold --at rf_dbm=-10,-9 -j 3` on the same tree. At -30 dBm the same three margins are 0.596, 0.235 and 0.460 V at ss_cold, 0.422, 0.177 and 0.412 V at ss_hot, and 0.581, 0.244 and 0.554 V at ff_wcs_cold.

| Case and level | Quad at the crossings (V) | Pair (V) | Follower sink (V) |
|---|---|---|---|
| ss_cold, -10 dBm | -0.066 | +0.025 | +0.001 |
| ss_cold, -9 dBm | -0.207 | +0.002 | -0.039 |
| ss_hot, -10 dBm | -0.023 | -0.026 | +0.078 |
| ss_hot, -9 dBm | -0.070 | -0.049 | +0.046 |
| ff_wcs_cold, -10 dBm | -0.131 | +0.037 | +0.072 |
| ff_wcs_cold, -9 dBm | -0.280 | +0.014 | +0.029 |

Headroom at the IF trough sets the 1 dB point at all three cases. Each quad half is starved for part of every RF period from -15 dBm on at every cold case, ff_cold included, and at ff_cold, where the quad keeps 0.43 V of V_DS at the 1 dB input, the starvation alone puts the point at -8.35 dBm. At ss_cold and ff_wcs_cold the quad leaves saturation at the crossings 1 to 2 dB below the point, and the follower sinks reach their edge at the same level. At ss_hot the pair leaves saturation at its RF peak as early as the quad does. With the supply raised from 3.0 to 3.3 V, which gives the whole 0.3 V to the stack and leaves the starvation as it is, the model's point rises by 1.35 dB at ss_cold, 1.61 dB at ss_hot and 1.53 dB at ff_wcs_cold, so the stack, not the starvation, is short at these cases.

## 2. Drop held against the resistor corner

The lever would make I_Q go as V / R_replica with an rppd replica, so that I_Q R_L goes as V alone. The diagnostic bench now prints the load drop (the mean of vdd less the quad drains, which is I_Q R_L), the load resistance as that drop over the quad-half current, and the gate-source voltages of the two reference diodes. The figures at the eight cases are given in the next table, from `signoff sim signoff/margins.toml diagnostic -j 3` on the same tree at -30 dBm. The last three columns give each candidate V against its value at tt, which is what I_Q R_L would do if I_Q were V / R_replica.

| Case | I_Q (mA) | R_L (ohm) | I_Q R_L today (V) | Today against tt | NMOS reference V_GS | Bleed diode V_SG | Supply |
|---|---|---|---|---|---|---|---|
| tt | 0.841 | 1414 | 1.190 | 0.0 % | 0.836 V, 0.0 % | 1.611 V, 0.0 % | 0.0 % |
| ss_cold | 0.827 | 1540 | 1.274 | +7.1 % | +9.3 % | +0.8 % | -9.1 % |
| ss_hot | 0.846 | 1571 | 1.330 | +11.7 % | +2.7 % | +7.3 % | -9.1 % |
| ff_cold | 0.836 | 1263 | 1.055 | -11.3 % | -2.9 % | -7.6 % | +9.1 % |
| ff_hot | 0.851 | 1288 | 1.096 | -7.9 % | -9.4 % | -1.8 % | -9.1 % |
| ss_bcs_hot | 0.845 | 1288 | 1.089 | -8.5 % | +2.7 % | +7.3 % | -9.1 % |
| ff_wcs_cold | 0.834 | 1540 | 1.284 | +7.9 % | -2.9 % | -7.8 % | -9.1 % |
| ss_bcs_cold | 0.829 | 1263 | 1.047 | -12.0 % | +9.3 % | +1.0 % | +9.1 % |

I_Q holds within 2 % over the cases, so today's I_Q R_L follows the rppd, from -12.0 to +11.7 % of its typical value. No voltage available here holds it within 3 %. iref through an rppd gives V / R_replica = iref, which is today's design. The NMOS reference's V_GS spans -9.4 to +9.3 % and rises at ss_cold, the case short of headroom. The bleed diode's V_SG spans -7.8 to +7.3 %. A fraction of the supply spans plus and minus 9.1 %, by the specification's range. A beta-multiplier current goes as 1 / (mu C_ox R^2), so I_Q R_L would go as 1 / (mu R) and fall by about 30 % at ss_cold (design review R25). A mix of the two V_GS cancels neither the temperature nor the process part, since the two move apart at ss_hot and ss_cold. An HBT bandgap voltage would hold, but it is a new self-biased block with its own start-up row, and it was not built in this first cut.

The lever would also fall short of the stretch if it were built. Held at its typical value, the drop would give back 0.084 V at ss_cold and 0.140 V at ss_hot. The bleed step of section 3 gave 0.32 dB at ss_cold for about 0.10 V less drop (0.11 V at ss_hot on the diagnostic bench), so a held drop is worth about 0.3 dB at ss_cold and 0.5 dB at ss_hot, against 1.26 and 0.50 dB short.

The diagnostic run also shows that the quad gate shift follows the resistor corner the wrong way for both of its limits. The shift is the 50 uA of a mirror of iref through an rppd, so it is 9 % larger at wcs, where the quad is short of room, and 10 % smaller at bcs, where the pair's margin is least (0.111 V at ss_bcs_hot against 0.177 V at ss_hot, which differs only in its resistors). A shift held against the resistor corner would give about 0.04 V to the quad at the wcs cases and 0.04 V to the pair at the bcs cases, but it needs the same steady V and was not built.

## 3. Screen

The levers were screened with the model bench at ss_cold, the case of least compression, and at ff_cold, the case that the starvation sets, with the gain of the model bench's own conversion transient (transistor_cg_db, the whole mixer at an 8 MHz IF) at ss_bcs_hot and ff_hot, the cases of least gain. The quad gate shift was set by the length of its rppd (15, 13.125 and 11.25 um for 0.40, 0.35 and 0.30 V). The bleed share was set by the width of the bleed diode, whose current the bleed mirrors, so a factor of 1.10 divides its width by 1.10. The narrower bleed shrank the fingers of the bleed and of its diode together from 10 to 7 um, which raises the overdrive at the same current and cuts the bleed's drain capacitance on the quad-source node by about 30 %. That is a change of the core, so it was screened on the schematic beside a schematic run of the design as it was. The points are given in the next table, in dBm and dB, and are kept in doc/notes/compression-stretch.csv, from which doc/compression_stretch_plot.py draws doc/plots/compression_stretch.png (`make compression-stretch-plot`).

| Lever and setting | Core | ICP1dB ss_cold | ICP1dB ff_cold | Gain ss_bcs_hot | Gain ff_hot | ICP1dB ss_hot | IIP3 ss_cold |
|---|---|---|---|---|---|---|---|
| As it was, shift 0.40 V, bleed 1.00 | extracted | -10.07 | -8.47 | 11.05 | 11.74 | -8.76 | -1.34 |
| Shift 0.35 V | extracted | -9.70 | -8.50 | 10.97 | not run | not run | -0.99 |
| Shift 0.30 V | extracted | -9.39 | -8.54 | 10.85 | 11.57 | -8.01 | -0.64 |
| Bleed 1.10 | extracted | -9.75 | -8.87 | 11.14 | not run | not run | -1.70 |
| Shift 0.35 V, bleed 1.10 | extracted | -9.47 | -8.89 | 11.06 | not run | not run | -1.45 |
| Shift 0.30 V, bleed 1.10 | extracted | -9.24 | -8.92 | 10.95 | 11.65 | -7.79 | -1.15 |
| Shift 0.30 V, bleed 1.20 | extracted | -9.28 | -9.40 | 11.03 | not run | not run | -1.65 |
| Bleed fingers 10 um, as it was | schematic | -9.99 | -8.56 | 11.30 | not run | not run | -0.80 |
| Bleed fingers 7 um | schematic | -9.92 | -8.56 | 11.33 | not run | not run | -0.51 |

Each step of 0.05 V in the shift gives ss_cold 0.31 to 0.37 dB and costs 0.08 to 0.12 dB of gain at ss_bcs_hot, and the two steps together give ss_hot 0.75 dB and leave ff_cold within 0.07 dB. A bleed 10 % up gives ss_cold 0.32 dB and takes 0.40 dB from ff_cold, so on its own it only trades one case for the other, and it raises the gain by 0.09 dB. The narrower bleed raised the model's quad floor at -30 dBm from 0.188 to 0.223 mA at ss_cold on the schematic, but moved neither 1 dB point by more than 0.07 dB, so the charging of the quad-source node does not set the large-signal edge at ff_cold and the lever was not taken. With the shift at 0.30 V, a bleed of 1.20 in place of 1.10 lost 0.48 dB at ff_cold and gained nothing at ss_cold, because another part of the stack, the pair or the follower sinks of section 1, then sets the point there. The model's least quad V_DS at the 1 dB input rose from -0.20 to -0.12 V without moving it. The model's best at ss_cold with these levers lies near -9.24 dBm, and the model read 0.19 dB above the row at ss_cold as it was.

The gain of the I/Q pair's weaker path at ss_bcs_hot was not run. By the single mixer's change at the chosen point (-0.10 dB on the model bench's transistors), it would move from 10.58 to about 10.48 dB.

## 4. Attempts

The three attempts are given below with the figures that judge them.

1. Shift 0.35 V with the bleed 1.10. The model gave -9.47 dBm at ss_cold and -8.89 dBm at ff_cold, and 11.06 dB of gain at ss_bcs_hot. The compression bench with the core extracted gave -9.56 dBm at ss_cold (section 5). Not taken, since ss_cold stays 0.56 dB short and the lower shift gives 0.19 dB more.
2. Shift 0.30 V with the bleed 1.20. The model gave -9.28 dBm at ss_cold and -9.40 dBm at ff_cold. The compression bench with the core extracted gave -9.37 and -9.44 dBm (section 5). Another part of the stack then sets ss_cold, and ff_cold falls below the stretch. Not taken.
3. Shift 0.30 V with the bleed 1.10, the best point of the screen (model -9.24 dBm at ss_cold, -8.92 dBm at ff_cold, -7.79 dBm at ss_hot, gain 10.95 dB at ss_bcs_hot and 11.65 dB at ff_hot). It is committed in ilmix_bias (commit 2b21330) and confirmed on transistors in section 5.

## 5. Confirmation

The chosen point, the quad gate shift at 0.30 V (xrsh 11.25 um, 6 kohm) and the bleed diode at 27.3 um in three fingers of 9.1 um (0.75 mA a side), was run on commit 2b21330 by the three commands below, the first two with the core extracted and the third on the schematic.

    signoff sim signoff/ilmix.toml compression conversion power -j 3 --corner ss_cold,ss_hot,ff_cold,tt,ff_hot
    signoff sim signoff/crossings.toml compression conversion -j 3
    signoff sim signoff/margins.toml diagnostic starvation -j 3

The crossings' configuration runs each of its rows at its own case, the compression at ff_wcs_cold and the conversion at ss_bcs_hot. The figures are given in the next table against those of the CI run of commit 37f536a, and the margins against the run of section 1 on the netlists of that commit.

| Figure | Case | Before | After | Limit |
|---|---|---|---|---|
| ICP1dB | tt | -7.38 dBm | -7.70 dBm | -9 dBm, stretch |
| ICP1dB | ss_cold | -10.26 dBm | -9.37 dBm | -9 dBm, stretch, missed |
| ICP1dB | ss_hot | -9.50 dBm | -8.17 dBm | -9 dBm, stretch |
| ICP1dB | ff_cold | -8.35 dBm | -8.95 dBm | -9 dBm, stretch |
| ICP1dB | ff_hot | -7.06 dBm | -7.38 dBm | -9 dBm, stretch |
| ICP1dB | ff_wcs_cold | -10.86 dBm | -9.69 dBm | -12 dBm, crossing row |
| Conversion gain | tt | 13.75 dB | 13.70 dB | 12 dB |
| Conversion gain | ff_hot | 11.79 dB | 11.70 dB | 10 dB |
| Conversion gain | ss_bcs_hot | 11.11 dB | 11.01 dB | 10 dB, crossing row |
| Power | tt | 18.22 mW | 18.18 mW | 20 mW |
| Pair margin | least, ss_bcs_hot | 0.111 V | 0.046 V | 0 V |
| Tail margin | least, ss_cold | 0.130 V | 0.128 V | 0.1 V |
| Quad margin | least, ss_hot | 0.422 V | 0.626 V | 0 V |
| Follower sink margin | least, ss_hot | 0.412 V | 0.499 V | 0 V |
| LO buffer tail margin | least, ss_bcs_hot | 0.415 V | 0.330 V | 0 V |
| Quad floor at -30 dBm | least, ff_wcs_cold | 0.218 mA | 0.163 mA | 0.1 mA |

The conversion gain after the change is 15.30, 12.57 and 14.60 dB at ss_cold, ss_hot and ff_cold, and every harmonic row holds by more than 40 dB. The bleed and LO buffer pair margins stay above 1.07 and 0.85 V. The supply current does not move, since the bleed's current reaches the tail through the quad-source nodes. Every row that was run, locked or of the project's own configurations, holds, and the stretch holds at every corner but ss_cold, which lacks 0.37 dB. The 1 dB points of tt and ff_hot fell by 0.32 dB. At ff_hot the model's quad keeps 0.15 V of V_DS at its 1 dB input, so the smaller quad current starves sooner there, and tt was not diagnosed. ff_cold keeps only 0.05 dB above the stretch.

The attempts 1 and 2 were also run with the core extracted at the corners that judge them, through copies of signoff/ilmix.toml that take the netlists of their screen variants (`signoff sim attempt_shift350_bleed110.toml compression -j 3 --corner ss_cold,ss_hot,ff_cold` and `signoff sim attempt_shift300_bleed120.toml compression -j 3 --corner ss_cold,ff_cold`, on commit 2b21330 with the variants' netlists). Their figures are given in the next table beside those of the chosen point.

| Attempt | Shift and bleed | ICP1dB ss_cold | ICP1dB ss_hot | ICP1dB ff_cold |
|---|---|---|---|---|
| 1 | 0.35 V, 1.10 | -9.56 dBm | -8.44 dBm | -8.90 dBm |
| 2 | 0.30 V, 1.20 | -9.37 dBm | not run | -9.44 dBm |
| 3, chosen | 0.30 V, 1.10 | -9.37 dBm | -8.17 dBm | -8.95 dBm |

On transistors as on the model, the bleed above 1.10 at a shift of 0.30 V leaves ss_cold where it was, to within 0.002 dB, and takes ff_cold below the stretch.

The runs not made are the I/Q pair's conversion at ss_bcs_hot (about 10.48 dB by the single mixer's change, section 3), the model bench at tt, and the two-tone, divider and mismatch benches. The model's IIP3 at the chosen point is -1.15, -1.03, 1.24 and 1.48 dBm at ss_cold, ff_cold, ss_hot and ff_hot against the limit of -3 dBm. The noise and offset rows were run at tt with the core extracted (`signoff sim signoff/ilmix.toml noise offset -j 3 --corner tt`, commit 2b21330). The noise estimate is 13.68 dB against 13.62 dB in the CI run of commit 847fea1, below the limit of 15 dB and above the noise stretch of 12 dB as before. The offset is 13.38 mV at 3 sigma of 30 samples against the limit of 30 mV.

## 6. Open problems

The stretch misses -9 dBm at ss_cold by 0.37 dB after the three attempts, and its row stays in signoff/pending with the best figure, -9.37 dBm. The open problems are listed below.

1. The stack at ss_cold is short, not the quad current. At the chosen point the quad, the pair and the follower sinks share what is left of 3.0 V at the IF trough, and a further step of either lever moves the point to one of the others (section 3). The cold corners carry the most gain (15.3 dB at ss_cold against 11.0 dB at ss_bcs_hot), so their IF swing at a given input is largest. A gain flatter over temperature, from a load or degeneration whose temperature coefficient cancels that of gm_eff R_L, would cut the swing where the headroom is least and raise the gain where it is least. It is a change of the core and was not screened.
2. The quad gate shift follows the resistor corner the wrong way for both the quad and the pair (section 2). A shift that holds against the resistor corner would give about 0.04 V to each, but it needs a steady voltage, as the held drop does.
3. An HBT bandgap reference, which would give both that voltage and a held drop, is a new self-biased block with its own start-up row, and was not built in this first cut. By section 2 the held drop alone is worth about 0.3 dB at ss_cold.
4. ff_cold keeps 0.05 dB above the stretch and is set by the starvation, and the narrower bleed did not move it on the model. The bleed share cannot rise further without it falling below -9 dBm.
5. The model now reads 0.13 dB above the row at ss_cold and 0.38 dB above it at ss_hot (-7.79 against -8.17 dBm), and 0.03 dB above it at ff_cold.
6. The datasheet, the architecture plan and the note on compression at low supply still give the shift as 0.40 V and the bleed as 0.68 mA a side.

## 7. On the noise stretch's core

The noise stretch (note "Noise stretch", point c3) widened the pair, shortened the degeneration and the loads and added 10 tail units, all of them to the quad, and it met 12 dB. On that core the compression at ff_cold, set by the starvation, fell from -8.35 to -9.21 dBm, and ss_cold stayed near -10.2 dBm. The bleed step of section 5 takes quad current away and so moves ff_cold the wrong way, and the shift gives the quad room at the IF trough without moving the quad current. The shift was therefore screened again on the new core, with the bleed diode at its width and at 0.95 and 0.90 of its current for the shift of 0.30 V. The runs are `signoff sim SCREEN model --corner CORNER` of scratch configurations as in the head of this note, with the netlists of the tree of commit de3655e changed as listed and the core drawn from that tree, in a folder /work/runs/lead of the machine that made them. Their figures are given in the next table, in dBm and dB.

| Shift and bleed | ICP1dB ss_cold | ICP1dB ff_cold | ICP1dB ss_hot | Gain ss_bcs_hot | IIP3 ss_cold |
|---|---|---|---|---|---|
| 0.40 V, bleed 1.00 | -10.55 | -9.63 | -9.12 | 11.19 | -1.95 |
| 0.35 V, bleed 1.00 | -10.36 | -9.66 | -8.92 | 11.11 | -1.72 |
| 0.30 V, bleed 1.00 | -10.22 | -9.73 | -8.79 | 10.99 | -1.42 |
| 0.30 V, bleed 0.95 | -10.20 | -9.63 | not run | not run | -1.26 |
| 0.30 V, bleed 0.90 | -10.20 | -9.52 | not run | not run | -1.12 |
| 0.25 V, bleed 1.00 | no figure | -9.85 | -8.71 | no figure | no figure |

At a shift of 0.25 V the model bench stopped at ss_cold, where its held gain missed the held core's .ac gain by 0.115 dB, and at ss_bcs_hot, where the LO amplitude of 0.937 V no longer reached the pair's steering voltage of 0.958 V. Both mean that the pair's own drain sits too low at those corners, so 0.30 V is the end of the shift's range on this core. The shift of 0.30 V buys 0.32 dB at ss_cold on the model for 0.21 dB of gain at ss_bcs_hot, less than on the old core (0.68 dB), because the wider pair at the higher quad current now shares the stack's shortfall with the quad. Less bleed lifts ff_cold by about 0.1 dB for each 5 % and leaves ss_cold where it is. These points are the last two curves of the trade plot doc/plots/compression_stretch.png, whose table is doc/notes/compression-stretch.csv.

The design of commit de3655e, the noise stretch's core with the shift at 0.30 V, was run on transistors with the core extracted, and the CI run of commit d386a24, whose netlists are the same, gave the same 1 dB points. They are given in the next table beside those of the CI run of commit 37f536a and of the point of section 5.

| Corner | Commit 37f536a | Section 5 point, old core | Commit d386a24 |
|---|---|---|---|
| tt | -7.38 dBm | -7.70 dBm | -8.44 dBm |
| ss_cold | -10.26 dBm | -9.37 dBm | -9.85 dBm |
| ss_hot | -9.50 dBm | -8.17 dBm | -8.92 dBm |
| ff_cold | -8.35 dBm | -8.95 dBm | -9.29 dBm |
| ff_hot | -7.06 dBm | -7.38 dBm | -8.00 dBm |
| ff_wcs_cold, crossing | -10.86 dBm | -9.69 dBm | -10.14 dBm |

The stretch is missed at ss_cold by 0.85 dB and at ff_cold by 0.29 dB on the landed design. The two corners pull the quad current against gm_eff in opposite ways at a fixed gain (note "Noise stretch", section 6), and the noise stretch took gm_eff up by more than the power room could raise the quad current. The best compression found with the noise stretch met is therefore that of commit d386a24, -9.85 dBm at ss_cold, and the best noise estimate found with the compression nearest the stretch is that of the point of section 5, 13.68 dB with -9.37 dBm at ss_cold, which still misses -9 dBm. No point run here meets both stretches.

The attempts on the stretch are the three of section 4 on the old core and the shift and bleed screen of this section on the new core, and each kept every locked row that was run. The levers left are those of section 6: a gain flatter over temperature, a quad gate shift and a load drop held against the resistor corner, which need a steady voltage that only an HBT bandgap reference gives here, a new self-biased block with its own start-up row, and more supply current for the quad at ff_cold, for which the power row leaves 0.27 mW at tt (19.73 mW in the CI run of commit d386a24).

One lever was weighed by hand and not run. A quad current that rises with the supply, from a current of (VDD less a stack of gate-source voltages) over an rppd injected into the bleed diode's node, would give ff_cold, the one corner at 3.6 V, more quad current against its starvation, and ss_cold, at 3.0 V with its high gate-source voltages, less drop. For a 6 % swing of I_Q between 3.3 and 3.6 V it needs about 50 uA at tt and gives ss_cold about 12 % less quad current, worth about 0.4 dB there by the bleed step of section 3, short of the 0.85 dB that ss_cold lacks, and it ties the IF common mode to the supply. It was not built.
