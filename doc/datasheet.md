# ilmix datasheet

## 1. Description

ilmix is a double-balanced Gilbert down-conversion mixer IP for zero-IF receivers of frequency-hopped BFSK sensor nodes in the 863 to 870 MHz band. It is built on the 3.3 V sg13_hv MOS devices of IHP SG13G2 with the kit's rsil, rppd and cap_cmim passives, and it runs from 3.0 to 3.6 V over -40 to 85 C.

The RF input is single-ended and AC-coupled, and the other gate of the transconductor pair is held at AC ground by a cap_cmim, so no balun is needed between the LNA and the mixer. PMOS bleed sources supply 39 % of each pair device's current. The pair then runs at 1.78 mA a side for its transconductance while the quad and its 1.0 kohm rppd loads carry 1.08 mA a side, which keeps 1.1 V of load drop within the supply. Without the bleed, the same loads at the pair's full current would need 1.8 V.

The Gilbert core (transconductor, bleed sources, quad and loads) is drawn from the kit's PCells, and the LO buffer, bias and followers stay schematic. This datasheet describes the design of commit d386a24, with the noise stretch's core (note "Noise stretch"), the quad gate shift of 0.3 V (note "Compression stretch") and the divider's tails of 52 units (note "Drive of the I/Q pair"). Its netlists are those of commit de3655e, and commit d386a24 changed only the model's forced deck (section 10). Figures marked extracted, the margins of section 4 and the figures of sections 8 to 11 come from the CI run of commit d386a24, in which every bench of the whole mixer simulates the core's extracted netlist (capacitance only), with the read windows of section 8. In that run all four configurations ended SIGNOFF PASS, every row that gates was met and all five planted faults were caught. Only the stretch of -9 dBm compression, which gates nothing, was missed there. The noise stretch, met there with the core extracted, is missed on the schematic, where the specification sets it (section 3.1). Figures marked schematic come from the whole `signoff run` of each configuration on commit 4d1c76f, with 30 fF of estimated wiring on each quad-source node, on the netlists before the noise stretch and the quad gate shift, and they were not run again on this design. The records of section 2 were also made on earlier netlists. A section that names another run says so.

## 2. Pins

The pins of the top-level subcircuit ilmix are listed in the next table, in port order.

| Pin | Direction | Function |
|---|---|---|
| vdd | supply | 3.0 to 3.6 V |
| vss | supply | ground and substrate |
| rf | input | single-ended RF from a 50 ohm source, AC-coupled inside |
| lo_p, lo_n | input | differential LO at 866.5 MHz, -3 dBm a side from 50 ohm, AC-coupled inside |
| if_p, if_n | output | differential IF, DC-coupled, for 2 pF a side |
| iref | input | 50 uA reference current sunk by the bias block |

### 2.1 LO drive range

The LO level was swept at ff_hot, the corner of least gain, with the conversion and compression benches on the schematic, whose runs take about a quarter of the time of extracted ones. The level is the available power of each 50 ohm LO source, set through the peak EMF by the bench parameter lo_amplitude, and each run was checked to carry its level at the source. The figures were made by `make lo-drive` on the netlists and benches of commit ea045a8, with the two lowest levels run after it with the conversion bench alone. The next table is the record of the netlists of commit ea045a8, not of this design.

| LO a side | Conversion gain | Largest IF harmonic at -30 dBm | Input 1 dB compression |
|---|---|---|---|
| Limit | at least 10 dB | at most -30 dBc | at least -12 dBm |
| -12 dBm | 7.95 dB, fails | -83.3 dBc | not run |
| -10.5 dBm | 9.50 dB, fails | -77.5 dBc | not run |
| -9 dBm | 10.51 dB | -81.8 dBc | -7.29 dBm |
| -6 dBm | 11.53 dB | -82.9 dBc | -7.03 dBm |
| -3 dBm | 12.01 dB | -75.7 dBc | -7.09 dBm |
| 0 dBm | 12.24 dB | -78.1 dBc | -7.11 dBm |
| +3 dBm | 12.35 dB | -83.3 dBc | -7.14 dBm |

On the design of commit d386a24 the gain at ff_hot fails the 10 dB of the gain row with the LO at -9 dBm a side, on the schematic and with the core extracted, so the lower edge of the LO drive lies above -9 dBm (`signoff sim signoff/ilmix.toml conversion --corner ff_hot --at lo_amplitude=0.2244`, with and without `--schematic`, on commit 475452f, whose netlists differ from those of commit d386a24 only in comments). The case is that of the conversion bench, with the RF at 868.5 MHz and -30 dBm from 50 ohm, the LO at 866.5 MHz from two antiphase 50 ohm sources, iref at 50 uA and 2 pF on each IF pin. The edge moved with the noise stretch's core and the quad gate shift of 0.3 V. On the netlists of commit ea045a8 the gain set the lower edge and no upper edge was reached.

The sweep was not run again on this design, so neither edge is located on it. The LO buffer's input coupling is 0.6 pF, as in the record (note "Drive of the I/Q pair", section 4).

### 2.2 Reference current range

The reference current was swept with the conversion bench at ff_hot, the corner of least gain, and at tt, and with the compression bench at ss_cold, the corner of least compression, all on the schematic. The current is set by the bench parameter iref_current, and each run was checked to carry its value at the source. The figures were made by `make iref-range` (40 to 60 uA) on the netlists and benches of commit ea045a8, with 30, 35 and 57.5 uA run after it to find the edges. The next table is the record of the netlists of commit ea045a8, not of this design. The largest IF harmonic stays below -71 dBc at every value of the record.

| iref | Gain at ff_hot | Gain at tt | Input 1 dB compression at ss_cold |
|---|---|---|---|
| Limit | at least 10 dB | at least 12 dB | at least -12 dBm |
| 30 uA | 9.68 dB, fails | 11.73 dB, fails | -9.95 dBm |
| 35 uA | 10.47 dB | 12.46 dB | -9.40 dBm |
| 40 uA | 11.10 dB | 13.05 dB | -8.95 dBm |
| 45 uA | 11.60 dB | 13.54 dB | -9.04 dBm |
| 50 uA | 12.01 dB | 13.94 dB | -10.05 dBm |
| 55 uA | 12.29 dB | 14.26 dB | -11.84 dBm |
| 57.5 uA | not run | not run | -12.51 dBm, fails |
| 60 uA | 12.37 dB | 14.45 dB | -13.11 dBm, fails |

On the design of commit d386a24 the gain at ff_hot fails the 10 dB of the gain row at 35 uA, with the LO at -3 dBm a side, on the schematic and with the core extracted, so the lower edge of the reference current lies above 35 uA, less than 30 % below the nominal 50 uA (`signoff sim signoff/ilmix.toml conversion --corner ff_hot --at iref_current=35u`, with and without `--schematic`, on commit 475452f). On the netlists of commit ea045a8 the compression at ss_cold set the upper edge near 55.6 uA, only 11 % above the nominal, and it was best at 40 to 45 uA and fell by 1.8 dB from 50 to 55 uA.

The sweep was not run again on this design, so neither edge is located on it. The quad gate shift follows iref through its rppd, so the upper edge set by the compression at ss_cold may lie elsewhere on this design.

### 2.3 Input impedances

The input impedances of rf, lo_p and lo_n at 868 MHz come from an .ac run of the whole mixer with the core extracted, at the operating point with the LO at rest, so the quad sits at its crossing. Each pin in turn takes a test current while every source keeps its 50 ohm, which the post script then takes out. The figures were made by `make ports` on the netlists and benches of commit ea045a8 and are given in the next table, as series parts, as a resistance in parallel with a capacitance, and as a reflection coefficient against 50 ohm.

| Pin and figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| rf, series (ohm) | 12.5 - j695 | 11.4 - j702 | 9.5 - j707 | 15.3 - j677 | 14.5 - j673 |
| rf, parallel R (kohm) | 38.7 | 43.0 | 52.6 | 29.9 | 31.3 |
| rf, parallel C (fF) | 263.7 | 261.3 | 259.2 | 270.6 | 272.5 |
| rf, reflection coefficient | 0.9974 at -8.23 deg | 0.9977 at -8.15 deg | 0.9981 at -8.09 deg | 0.9967 at -8.44 deg | 0.9968 at -8.50 deg |
| lo_p, series (ohm) | 2354 - j4522 | 2245 - j4543 | 2284 - j4743 | 2396 - j4279 | 2374 - j4392 |
| lo_p, parallel R (kohm) | 11.0 | 11.4 | 12.1 | 10.0 | 10.5 |
| lo_p, parallel C (fF) | 31.9 | 32.4 | 31.4 | 32.6 | 32.3 |
| lo_p, reflection coefficient | 0.9910 at -1.00 deg | 0.9913 at -1.01 deg | 0.9918 at -0.98 deg | 0.9901 at -1.02 deg | 0.9905 at -1.01 deg |

The lo_n pin matches lo_p within 0.1 kohm and 0.1 fF at every corner. Every pin is a high impedance, with a return loss below 0.1 dB against 50 ohm, so an LNA sees the rf pin as about 0.27 pF, and each LO pin sees nearly the whole peak EMF of its source. The LO pins' impedance with the LO running is a large-signal figure, which this small-signal run does not give.

These records were made on the netlists of commit ea045a8, before the noise stretch and the quad gate shift of 0.3 V, and were not run again on the design of commit d386a24. The pair of 320 um, twice the width of those netlists, loads the rf pin with more gate capacitance than the table gives.

### 2.4 IF outputs

The IF outputs are DC-coupled, so a channel filter after the mixer must accept their common mode and their output impedance. The common mode is the mean of if_p and if_n over 173 whole LO periods of a transient with the LO running and no RF. The differential output impedance comes from .ac runs at 20 kHz, in the BFSK signal band, and at 2 MHz, with the two 2 pF loads taken out. Both come from the core extracted, by `make if-port` on the netlists and benches of commit ea045a8, and are given in the next table.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Supply and temperature | 3.3 V, 27 C | 3.0 V, -40 C | 3.0 V, 85 C | 3.6 V, -40 C | 3.0 V, 85 C |
| Common mode of if_p and if_n (V) | 1.097 | 0.711 | 0.693 | 1.512 | 0.986 |
| Differential output resistance at 20 kHz (ohm) | 654 | 607 | 742 | 570 | 709 |
| Differential output resistance at 2 MHz (ohm) | 654 | 607 | 742 | 570 | 709 |
| Differential output reactance at 2 MHz (ohm) | 0.61 | 0.61 | 0.60 | 0.57 | 0.55 |

The common mode is the supply less the load drop and the followers' VGS, so it spans 0.69 to 1.51 V over the corners, and the two outputs differ by 0.13 mV or less without mismatch. Each output is a source follower, so each side drives the filter from about half the differential figure, 285 to 371 ohm.

These records were made on the netlists of commit ea045a8, before the noise stretch and the quad gate shift of 0.3 V, and were not run again on the design of commit d386a24. The load drop is now 0.97 to 1.22 V over the corners (section 4), so the common mode differs from the table.

## 3. Characteristics

The rows of the specification are given in the next table with the extracted figure at each corner and the schematic figure below it. The corners are tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C), ss_hot (3.0 V, 85 C), ff_cold (3.6 V, -40 C) and ff_hot (3.0 V, 85 C), with the slow or fast resistor and capacitor corners beside the slow or fast MOS. The extracted figures come from the CI run of commit d386a24, and the schematic figures from the earlier netlists of commit 4d1c76f.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Conversion gain, extracted (dB) | 12 at tt, 10 elsewhere | 13.93 | 15.63 | 13.05 | 14.49 | 11.71 |
| Conversion gain, schematic of commit 4d1c76f (dB) | | 13.87 | 15.37 | 12.53 | 14.75 | 11.93 |
| Largest IF harmonic at -30 dBm, extracted (dBc) | at most -30 | -74.8 | -72.9 | -76.7 | -78.6 | -77.5 |
| Largest IF harmonic at -30 dBm, schematic of commit 4d1c76f (dBc) | | -73.6 | -77.6 | -66.7 | -71.9 | -77.3 |
| Input 1 dB compression, extracted (dBm) | at least -12 | -8.44 | -9.85 | -8.92 | -9.29 | -8.00 |
| Input 1 dB compression, schematic of commit 4d1c76f (dBm) | | -7.39 | -10.33 | -9.65 | -8.28 | -7.20 |
| IIP3 from the model, extracted (dBm) | at least -3 | -0.07 | -1.63 | 0.60 | -1.03 | 1.22 |
| Model conversion gain less the transistors', extracted (dB) | within 0.5 | -0.235 | -0.242 | -0.270 | -0.237 | -0.281 |

The schematic rows were not run again on this design, so they do not measure what extraction costs here. On the netlists of commit 847fea1 extraction cost 0.10 to 0.16 dB of gain at every corner, mostly through the 64 fF of wiring on each quad-source node against the 30 fF that the schematic estimated, and the drawn core of this design carries 70 fF there (section 6). The extracted compression figures come from the compression bench at a 4 MHz IF (section 8), and the schematic ones from the earlier runs at 2 MHz.

The same rows at the crossings of the ranges are given in the next table. The gain at ss_bcs_hot and the compression at ff_wcs_cold are rows of signoff/crossings.toml with the core extracted, since the crossings hold the least gain and the worst compression of any case run, and the harmonic at ss_bcs_hot comes from the same conversion run, all in the CI run of commit d386a24. The other figures of the table are schematic, from the earlier netlists of commit 4d1c76f. The I/Q pair's rows at the crossings are given in section 11.5.

| Figure | Limit | ss_bcs_hot | ff_wcs_cold | ss_bcs_cold |
|---|---|---|---|---|
| Supply and temperature | | 3.0 V, 85 C | 3.0 V, -40 C | 3.6 V, -40 C |
| Conversion gain, extracted (dB) | 10 | 11.02 | | |
| Conversion gain, schematic of commit 4d1c76f (dB) | | 11.28 | 15.96 | 14.15 |
| Largest IF harmonic at -30 dBm, extracted (dBc) | | -78.0 | | |
| Largest IF harmonic at -30 dBm, schematic of commit 4d1c76f (dBc) | | -75.5 | -69.6 | -75.3 |
| Input 1 dB compression, extracted (dBm) | -12 | | -10.14 | |
| Input 1 dB compression, schematic of commit 4d1c76f (dBm) | | -7.04 | -10.96 | -7.96 |

The typical-only rows are given in the next table.

| Figure | Limit | Extracted | Schematic of commit 4d1c76f |
|---|---|---|---|
| SSB noise figure estimate at a 2 MHz IF | at most 15 dB | 11.97 dB | 14.55 dB |
| IF offset, 3 sigma of 30 mismatch samples | at most 30 mV | 12.86 mV | 20.3 mV |
| Supply power with the LO running, iref included | at most 20 mW | 19.73 mW | 18.22 mW |

The noise estimate reads its IF side at 2 MHz (section 9). Inside the zero-IF channel the followers' flicker noise raises the figure by several dB, as section 10.4 gives from the model.

On the same netlists, extraction lowers the noise estimate and the offset. The kit's models give a multi-finger schematic device more gate and bulk resistance noise than its fingers drawn apart, and they draw the length mismatch once an instance, so a schematic device takes one draw for all its fingers and the extracted core one a finger. The specification sets both rows on the schematic. The noise estimate on the schematic of this design is 13.43 dB (`signoff sim signoff/ilmix.toml noise --corner tt --schematic` on commit d386a24), 1.57 dB inside the limit, and the offset was not run on the schematic of this design. Outside CI, `make offset-200` with the core extracted gave 12.95 mV at 3 sigma of 200 samples on the netlists of commit 0070fda, and the quad's length mismatch leads the change (doc/notes/offset-after-extraction.md). It was not run again on this design.

The two model rows come from the model bench of section 10. Both are met at all five corners in the CI run of commit d386a24.

The gain against the RF level at each corner is plotted below. The dashed line marks the -12 dBm limit.

![Conversion gain against RF level](plots/compression.png)

The least current of either quad half over each level's read window is plotted below for the corners and the crossings (dashed). It comes from the starvation bench, which steps the RF through -30, -15 and -12 dBm on the schematic, since it reads the core's devices. It shows where the bleed starts to starve the quad, from -15 dBm at the cold corners, about 5 dB below the 1 dB point, because a half that is off for part of each RF period still carries the rest.

![Least quad-half current against RF level](plots/quad_current.png)

Both plots were drawn by doc/plots.py (`make plots`) from the CI run of commit d386a24.

### 3.1 Stretch rows

The two stretch rows gate nothing, and signoff prints them. The noise stretch asks for an SSB noise estimate of at most 12 dB at tt on the schematic, where the specification sets the noise row, and the compression stretch for an input 1 dB compression of at least -9 dBm at the five corners with the core extracted. On the schematic of this design the estimate reads 13.43 dB (section 3), so the noise stretch is missed. It is met only with the core extracted, at 11.97 dB in the CI run of commit d386a24. The compression stretch is missed at ss_cold, at -9.85 dBm, and at ff_cold, at -9.29 dBm, and it holds at tt, ss_hot and ff_hot.

The two stretches pull the core apart. At a fixed gain the load drop I_Q R_L goes as I_Q over gm_eff, and the compression at ss_cold, set by the stack's headroom at the IF trough, falls as that ratio rises. The starvation edge at ff_cold goes as the quad current left after the charging of the quad-source nodes, over gm_eff, so the compression there falls as the ratio falls (note "Noise stretch", section 6). The noise stretch needs gm_eff about 40 % higher, and the power row left room for 10 tail units, which raised the quad current by 0.24 mA a side, less than that ratio needs.

The best point found for each stretch is given in the next table, with the other stretch's figure and the supply power. No point run meets both stretches.

| Point | Noise estimate at tt | Worst input 1 dB compression | Supply power at tt | Run |
|---|---|---|---|---|
| Stretch | at most 12 dB | at least -9 dBm | | |
| Before the stretches, commit 37f536a | 13.62 dB | -10.26 dBm at ss_cold | 18.22 mW | CI runs of commits 847fea1 (noise and power) and d2c7c8b (compression) |
| Best compression with the noise stretch met with the core extracted, this design, commit d386a24 | 11.97 dB | -9.85 dBm at ss_cold, -9.29 dBm at ff_cold | 19.73 mW | CI run of commit d386a24 |
| Best noise estimate with the compression nearest its stretch, the core before the noise stretch with the quad gate shift of 0.3 V and the bleed 10 % up, commit 2b21330 | 13.68 dB | -9.37 dBm at ss_cold | 18.18 mW | `signoff sim` outside CI (note "Compression stretch", section 5) |

The noise stretch spends 10 tail units, all of them on the quad, about 0.47 mA or 1.5 mW at 3.3 V, and the supply power at tt rose from 18.22 to 19.73 mW, 0.27 mW inside the 20 mW row. The quad gate shift costs no power, since it shortens the shift's rppd at the same 50 uA. The bleed step of the compression point moves current from the bleed to the quad and draws no more from the supply. The I/Q pair's divider carries tails of 52 units in place of 44 for the pair's gain at ss_bcs_hot (section 11.3), which cost the pair about 0.8 mA, 2.6 mW at 3.3 V (note "Drive of the I/Q pair", section 4).

The trade of the compression levers is plotted below, as the least gain of ss_bcs_hot and ff_hot against the least 1 dB point of ss_cold and ff_cold, one curve a lever. Both figures come from the model bench with the core extracted, and its gain is that of the bench's own conversion transient. The gain is the single mixer's. On this design the I/Q pair's weaker path lies 0.116 dB below the single mixer at ss_bcs_hot and above it at ff_hot (section 11.5), so the lower of the two lies at most 0.12 dB under the curve of this core. On the core before the noise stretch, with the divider's tails of 44 units, the pair lay 0.53 dB under the single mixer at ss_bcs_hot, and the curves of that core do not show it. In the CI run of commit d386a24 the model reads -10.30 dBm at ss_cold against the compression bench's -9.85 dBm. doc/compression_stretch_plot.py draws the plot (`make compression-stretch-plot`) from its table doc/notes/compression-stretch.csv, which names the runs of each point. The curves shift, bleed, bleed at shift 0.35 V, bleed at shift 0.30 V and bleed finger are on the core before the noise stretch, from the runs model_base, model_shift350, model_shift300 with model_shift300_hot, model_bleed110, model_shift350_bleed110, model_shift300_bleed110 with model_shift300_bleed110_hot, model_shift300_bleed120, model_base_schematic and model_finger7_schematic on the tree of commit 8426bee (note "Compression stretch", section 3). The curve shift at the noise point is on the core of this design, from the runs model_base, model_shift350 and model_shift300 at ss_cold, ff_cold, ss_bcs_hot and ss_hot on the tree of commit de3655e with the forced deck's seven levels (same note, section 7), and its point at 0.30 V is this design, where that model read -10.22 dBm at ss_cold. The bleed at 0.90 and 0.95 of its current on this core (runs model_shift300_bleed90 and model_shift300_bleed95 at ss_cold and ff_cold) has no gain figure, so it is in the table and not in the plot. Every run of the plot is a `signoff sim` of a scratch configuration outside CI.

![Gain against compression over the compression stretch levers](plots/compression_stretch.png)

The levers left are a gain flatter over temperature and a quad gate shift and load drop held against the resistor corner, which need a steady voltage that only a new bandgap block would give here, and more quad current at ff_cold, for which the power row leaves 0.27 mW at tt (note "Compression stretch", sections 6 and 7).

## 4. Operating point

The branch currents, averaged over the read window, and the least margins of drain-source voltage over saturation voltage are given in the next table. They come from the diagnostic bench of signoff/margins.toml, which runs on the schematic at -30 dBm, reads the saturation voltage of each device at every time point of the transient, and takes the least margin over the read window of 0.3 to 0.8 us. The quad's and the LO buffer pair's margins are taken at the crossings of their own drive, since a switch may enter triode at its peak. The load drop is the mean of vdd less the quad drains, and the load resistance that drop over the quad-half current. The figures come from signoff/margins.toml in the CI run of commit d386a24, and `make diagnostic` prints them. The core's schematic there carries no wiring estimate on the quad-source nodes.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Tail current (mA) | 3.55 | 3.49 | 3.57 | 3.54 | 3.59 |
| Bleed current a side (mA) | 0.696 | 0.682 | 0.696 | 0.696 | 0.703 |
| Quad-half current (mA) | 1.080 | 1.062 | 1.087 | 1.073 | 1.092 |
| Load drop (V) | 1.096 | 1.174 | 1.224 | 0.973 | 1.010 |
| Load resistance (ohm) | 1015 | 1105 | 1127 | 907 | 924 |
| LO peak at a quad gate (V) | 0.56 | 0.61 | 0.56 | 0.54 | 0.50 |
| Tail margin (V) | 0.147 | 0.126 | 0.142 | 0.157 | 0.143 |
| Pair margin (V) | 0.121 | 0.154 | 0.096 | 0.145 | 0.054 |
| Quad margin at the LO crossing (V) | 1.153 | 0.820 | 0.664 | 1.631 | 0.955 |
| Bleed margin (V) | 1.477 | 1.247 | 1.073 | 1.915 | 1.204 |
| Follower sink margin (V) | 0.912 | 0.541 | 0.496 | 1.339 | 0.786 |
| LO buffer tail margin (V) | 0.383 | 0.378 | 0.365 | 0.403 | 0.323 |
| LO buffer pair margin at its crossing (V) | 1.353 | 1.028 | 0.885 | 1.825 | 1.154 |
| Driven half's share of the RF current | 0.572 | 0.569 | 0.579 | 0.565 | 0.578 |

The same figures at the crossings of the ranges are given in the next table. The slow MOS with fast passives is named ss_bcs, and the fast MOS with slow passives ff_wcs.

| Figure | ss_bcs_hot | ff_wcs_cold | ss_bcs_cold |
|---|---|---|---|
| Tail current (mA) | 3.56 | 3.52 | 3.51 |
| Bleed current a side (mA) | 0.697 | 0.689 | 0.689 |
| Quad-half current (mA) | 1.085 | 1.070 | 1.065 |
| Load drop (V) | 1.003 | 1.182 | 0.966 |
| Load resistance (ohm) | 924 | 1105 | 907 |
| LO peak at a quad gate (V) | 0.48 | 0.62 | 0.53 |
| Tail margin (V) | 0.141 | 0.128 | 0.154 |
| Pair margin (V) | 0.047 | 0.164 | 0.137 |
| Quad margin at the LO crossing (V) | 0.955 | 0.809 | 1.640 |
| Bleed margin (V) | 1.202 | 1.245 | 1.915 |
| Follower sink margin (V) | 0.685 | 0.637 | 1.233 |
| LO buffer tail margin (V) | 0.309 | 0.395 | 0.386 |
| LO buffer pair margin at its crossing (V) | 1.164 | 1.009 | 1.841 |
| Driven half's share of the RF current | 0.581 | 0.566 | 0.568 |

The bleed reference is a replica of the tail at the tail's own drain voltage, so the tail and the bleed share one mirror error. The quad-half current, the difference of the two, moves by 2.8 % over the corners and the crossings. The load drop follows the rppd corner, from 0.97 V at ss_bcs_cold to 1.22 V at ss_hot, since the quad current holds and the loads do not.

The quad gate shift of 0.3 V gives the quad 0.1 V more room than the 0.4 V before it and takes the same from the pair's drain, so the least pair margin, at ss_bcs_hot, is 0.047 V, against 0.127 V with the shift of 0.4 V on the same core (note "Noise stretch", section 5). The shift also lowers vb_lobuf, the LO buffer's input bias, and with it the buffer's tail margin, whose least is 0.309 V at ss_bcs_hot.

The driven half of the pair carries about 0.57 of the differential RF current, not 0.5, because the tail node is loaded by the tail's drain and the pair's sources. The compression row includes this imbalance.

## 5. Bias

The bias block derives every bias from iref. Every mirror device, diode and tail replica is a whole number of one unit per device type. The NMOS unit is one finger of 20 um by 1 um, the tail's own. The PMOS unit of the mirrors is one finger of 10 um by 2 um, which was the bleed's finger before the noise stretch and is kept in the mirrors, while the bleed diode takes the bleed's own fingers of 5 um by 1.5 um. A reference diode of one unit sets vb_tail, which biases the tail (75 units), the LO buffer tail (28 units), the follower sinks (5 units each) and the replicas, and in the I/Q pair the divider's tails (52 units each). A PMOS diode of two units, fed by one NMOS unit, mirrors 25 uA a unit into the stacks.

The first stack sets vb_rf. It carries 75 uA through a pair replica at the pair's current density and a replica of the degeneration, 20 times its squares, into the node rft, which copies the tail's drain. A tail replica of two units sinks at rft, and a follower of one unit holds rft at the gate-source voltage of six units in series carrying 50 uA, less its own. The stack runs at about six times the unit's density, so rft sits a share of the overdrive above the tail's saturation voltage. It follows the tail over MOS corner and temperature, and no resistor corner enters it. The pair's gate sits one replica VGS and one degeneration drop above rft.

The bleed reference is a tail replica of 4 units, held at the tail's own drain voltage by a replica of three pair fingers and a degeneration replica from vb_rf. It feeds 185 uA into a PMOS diode of 3 of the bleed's fingers, 15 um by 1.5 um, and the bleed sources of 11 such fingers carry 11/3 of that, 0.68 mA a side by the ratio and 0.70 mA at tt in section 4. The 10 tail units that the noise stretch added are not mirrored into the bleed, so they all go to the quad.

vb_lo is a level shift with no loop. A pair replica follows vb_rf down to the pair's source voltage, 0.3 V of rppd drop is added (6 kohm at 50 uA), and a quad replica at the crossing current density adds the quad's VGS. The quad's sources therefore sit 0.3 V above the pair's sources at the LO crossing over process and temperature. The shift was 0.4 V before the compression stretch, and the 0.1 V taken from it gives the quad room at the IF trough at 3.0 V (same note, section 7). The shift is a mirror of iref through an rppd, so it follows the resistor corner, 9 % larger at wcs and 10 % smaller at bcs, which is the wrong way for both the quad and the pair (note "Compression stretch", section 2). vb_lobuf is vb_lo through a 10 kohm filter.

## 6. Layout

The Gilbert core, ilmix_core, is drawn by layout/ilmix_core.py from the kit's PCells (sg13_hv_nmos, sg13_hv_pmos, rsil, rppd, cmim, ptap1 and ntap1), with its wiring typed out in the script. `make layout` writes build/layout/ilmix_core.gds, and the GDS is never committed. The core measures 227.7 um by 132.4 um (30,135 um2, the area that the ilmix_core configuration reports in the CI run of commit d386a24). Before the noise stretch it measured 217.4 um by 152.6 um (33,169 um2). Its arrangement is given in the next table, from the bottom of the cell upwards.

| Part | Arrangement |
|---|---|
| Tail | one row of 75 fingers on the core's axis, between two substrate strips |
| Pair and degeneration | mirrored about the axis, each device of 32 fingers with its rsil under it |
| Bleed sources | one row in one NWell over a 1 um ntap1 strip, x_p and x_n fingers alternating, a dummy tied to vdd at each end |
| Quad | two rows about a shared x_p and x_n source channel, each device in two halves of two fingers, ordered 1 2 3 4 and 4 3 2 1, a dummy tied to vss at each end of a row |
| Loads | each rppd in two parallel strips of 2.5 um, ordered out_p, out_n, out_n, out_p |
| Capacitors and gate bias | the RF coupling and AC-ground cmim, the gate bias rppd and the IF cmim in two side columns, mirrored |

Every port is labelled on metal in the top cell, vss on Metal3, rf on TopMetal1 and the others on Metal2. The extraction (capacitance only) gives 735 fF of wiring, of which each quad-source node carries 70 fF, each IF output 36 to 38 fF and each pair gate 51 to 65 fF, counted on the extracted netlist of the CI run of commit d386a24. The extracted netlist has one device a finger, 163 NMOS, 24 PMOS, 6 rppd, 2 rsil and 4 cmim, and LVS matches it to the schematic's 19 devices after parallel fingers are merged and the shorted dummies dropped. The drawing is shown below, as rendered by doc/layout_plot.py (`make layout-plot`) from the layout script of commit de3655e, which commit d386a24 keeps.

![ilmix_core layout](plots/layout.png)

## 7. Changes from the original design

The architecture was simulated before in a 0.35 um, 3 V process. The changes made for SG13G2 are listed in the next table.

| Original | ilmix | Reason |
|---|---|---|
| 0.35 um CMOS, 3 V | sg13_hv MOS, 3.0 to 3.6 V | the thick-oxide devices carry 3.3 V |
| inductive degeneration | about 5 ohm of rsil a side, 4 um by 2.5 um | an on-chip coil at 868 MHz has a Q of 2 to 3, and the kit has no inductor model |
| ideal load resistors | 1.0 kohm rppd, 5 um by 19.3 um | low temperature coefficient and good matching |
| differential RF drive | one RF pin, the other gate AC-grounded by 3 pF of cap_cmim | no balun between LNA and mixer |
| ideal LO and bias | CML LO buffer and a mirror bias from iref | no ideal element inside the IP |
| unloaded IF | followers into 2 pF a side | the channel filter's input |

The plan's operating point was changed in the places below, each recorded in doc/notes/ or in doc/design_review.rst. The pair was first widened to 160 um, twice the first cut, to reach the planned gm_eff. The noise stretch then widened it to 320 um, cut the degeneration to a quarter of its length, added 10 tail units whose current all goes to the quad, narrowed the bleed to 55 um by 1.5 um in 11 fingers, and shortened the loads from 27 to 19.3 um to hold the gain (note "Noise stretch"). The tail's saturation voltage is near 0.2 V rather than 0.12 V, which makes the tail 1.5 mm wide for its 3.55 mA. The LO buffer's loads are 1.0 kohm, so the LO reaches 0.48 to 0.62 V peak a side at the quad gates rather than 0.25 V, which buys gain at slow MOS with fast passives, hot. The quad gates sit 0.3 V, not 0.55 V, above the pair's drain need, which buys compression at 3.0 V (note "Compression stretch"). The follower sinks share the tail's unit, so their saturation voltage is 0.21 V rather than 0.13 V, and their least margin is 0.50 V at ss_hot. The followers are 80 um wide, twice the first cut, for noise. The tail's drain is referred to its saturation voltage by a stack of units rather than to an rppd drop, as in section 5.

### 7.1 Published figures beside ilmix's

The architecture follows Thabet and Masmoudi, "Design optimization methodology of CMOS direct down-conversion mixer for wireless sensors" (DTIS 2008), whose third approach is the Gilbert cell with current-reuse bleeding (Section IV.A.3). The paper's figures are simulations of a schematic at one condition, and its text states no corner or temperature. The ilmix figures are those of section 3, from the CI run of commit d386a24 with the core extracted, unless the cell names another run. The worst corner is the worst of the five corners of section 3, and a row that section 3 gives at typical alone has no worst-corner figure. The figures are set side by side in the next table, with each change and its reason.

| Figure | Paper, third approach | ilmix, typical | ilmix, worst corner | Change and reason |
|---|---|---|---|---|
| Process | 0.35 um CMOS, channel length 0.35 um (Section III.B) | sg13_hv MOS of SG13G2 | | The thick-oxide devices of the kit carry the 3.3 V supply. |
| Supply | 3 V (Section III.B) | 3.3 V | 3.0 V | The specification sets a range of 3.0 to 3.6 V, and the worst gain and compression both fall at 3.0 V. |
| Frequencies | LO 866.5 MHz, RF 866.6 MHz, IF 100 kHz (Section III.B) | LO 866.5 MHz, RF 868.5 MHz, IF 2 MHz | as typical | The specification's benches read a 2 MHz IF over whole periods, which keeps each transient short. The stepped compression and starvation benches lower the LO to 864.5 MHz and read a 4 MHz IF, which halves their transients. |
| Conversion gain | 12.5 dB (Section IV.A.3, Tables 5 and 6) | 13.93 dB | 11.71 dB at ff_hot | The loads are 1.0 kohm of rppd in place of 310 ohm, which the bleed's 39 % share of the pair current makes room for. The hot corner with fast resistors, which the paper does not simulate, costs about 2.2 dB. |
| Input 1 dB compression | -10.25 dBm (abstract, Tables 5 and 6) | -8.44 dBm | -9.85 dBm at ss_cold | The quad gate shift of 0.3 V and the bleed's share of the pair current meet the specification's -12 dBm at every corner. The cold corner at 3.0 V with slow resistors loses the stack's headroom at the IF trough first. |
| IIP3 | not given for the paper's mixer, which states only its expression (Eq. 3) and quotes IIP3 only for other published mixers (Table 6) | -0.07 dBm from the model, and 0.90 dBm from a two-tone transient on the netlists of commit 6a5c07e | -1.63 dBm from the model at ss_cold, and -1.20 dBm from a two-tone transient at ss_cold on the netlists of commit 45d7f86 | The specification takes IIP3 from the model of section 10, which solves the transconductor and the quad together. On the earlier netlists it met the two-tone transients of the whole mixer within 0.15 dB, and the transients were not run again on this design. |
| SSB noise figure | 9.7 dB (Section IV.A.3, Table 5), 9.74 dB in the abstract and Table 6 | 11.97 dB, an estimate | not run | ngspice has no periodic noise analysis, so the figure is the estimate of section 9 at typical only. The rsil degeneration, the bleed and the followers add noise that an ideal, unloaded cell does not have. |
| Supply power | 15 mW (Section IV.B, Table 6) | 19.73 mW at 3.3 V and 27 C | not run | The paper's figure is a 5 mA Gilbert cell at 3 V with an ideal LO and no IF load. ilmix's tail carries 3.55 mA (11.7 mW at 3.3 V), and the LO buffer, followers and bias draw the rest. |
| LO drive | not given | -3 dBm a side from 50 ohm | -3 dBm a side | A CML buffer inside the IP drives the quad, so the LO pins take a level from 50 ohm, with the range of section 2.1. |

The paper's own specification (its Table 1) asks for 12.7 dB of gain, 13 dB of noise figure and -9 dBm of input compression, and its third approach misses the last by 1.25 dB. ilmix's specification asks for 12 dB at typical and 10 dB at every corner, a noise estimate of at most 15 dB and -12 dBm at every corner, with -9 dBm and 12 dB as stretch rows. This design's noise estimate meets the 12 dB stretch and the paper's 13 dB, and its compression misses -9 dBm at ss_cold by 0.85 dB (section 3.1).

## 8. Verification

Every bench is a plain ngspice deck in bench/. The sources are a 50 ohm RF source at 868.5 MHz, two antiphase 50 ohm LO sources at 866.5 MHz and -3 dBm each, and a 50 uA reference drawn from vdd, and each IF pin carries 2 pF. The two stepped benches, compression and starvation, set their LO sources to 864.5 MHz, so that their IF is 4 MHz and one IF period reads a level in 0.25 us. The input power is the available power of the source, P = Vs^2 / (8 x 50 ohm) with Vs the peak EMF. The conversion gain is the differential IF amplitude at the IF over the RF amplitude at the rf pin. The benches are listed in the next table.

| Bench | Method | Corners |
|---|---|---|
| conversion | transient of 0.6 us at -30 dBm, tones over one whole IF period after 0.1 us, harmonics 2 to 5 | all |
| compression | one transient at a 4 MHz IF with the RF stepped every 0.28 us through -30, -15, -12, -10, -8 and -6 dBm, each read over one IF period (0.25 us) 30 ns after its change and the first after 0.15 us, 1 dB point interpolated | all |
| noise | .ac and .noise with the quad held by DC, as in section 9 | tt |
| offset | transient of 0.1 us with no RF and the LO running, mean over 43 whole LO periods after 50 ns | tt, 30 samples |
| power | transient of 0.3 us with the LO running, mean supply current over 43 whole LO periods after 0.25 us | tt |
| diagnostic | transient of 0.8 us at -30 dBm on the schematic (another level by its parameter rf_dbm), read over one IF period after 0.3 us, branch currents, load drop, the driven half's share and the saturation margins of section 4 | all and the crossings |
| starvation | the compression bench's RF steps through -30, -15 and -12 dBm on the schematic, least current of either quad half over each read window | all and the crossings |
| model | a Python command that runs five decks of its own and computes the model's figures, as in section 10 | all |
| iq_conversion | transient of the I/Q pair of 0.6 us at -30 dBm, I and Q tones over one whole IF period after 0.1 us, as in section 11 | all, ss_bcs_hot and ff_wcs_cold |
| divider | transient of the divider, its bias and both LO buffers with their quads, 52 LO periods from a 1 mV seed | all and ss_bcs_hot |
| iq_mismatch | transient of the I/Q pair with schematic cores at a 17.33 MHz IF, one IF period after 30 ns | tt, 30 samples |

The benches of the whole mixer share bench/mixer.inc (the netlists, supply, reference, LO sources, source impedance and IF loads), and the two stepped benches share bench/rf_steps.inc. The row benches (conversion, compression, offset and power) read only ports and nets of the top level, so they run on the extracted core. The diagnostic and starvation benches read nets and devices inside the core, so signoff/margins.toml, which lists no layout, runs them on the schematic. signoff/crossings.toml holds the gain at slow MOS with fast passives (85 C, 3.0 V) and the compression at fast MOS with slow passives (-40 C, 3.0 V) to the specification's limits with the core extracted, with limits of the project's own. It also holds the I/Q pair's weaker path's gain (at least 10 dB) and image rejection (at least 30 dB) at both crossings, and the divider's least swing (at least 0.67 V) at ss_bcs_hot, where the LO buffer's gain is least. signoff/ilmix.toml holds the same swing row, divider_swing, at every corner.

The drawn core is signed off in signoff/ilmix_core.toml, which requires zero DRC errors in the kit's KLayout deck, an LVS match, and the core's conversion gain at four corners with the core extracted. The project's own script (`make rules`, run in CI) measures two of the kit's rules on the same GDS as worded, LU.b (every part of an N+ area outside NWell within 20 um of a substrate tie) and the spaces beside wide lines on Metal1 to Metal5 and TopMetal2, because the kit's deck misses a space between two wide lines and passes an N+ area that is only partly near a tie. On the drawn core the farthest N+ point lies 12.1 um from a tie, and no rule is violated, in the CI run of commit d386a24.

The measurements on the waveforms are made by the package measure/, whose tests run in CI. Five faults are planted in copies of the project. The bleed diode's width typed as 1.5 um in place of 15 um must fail the typical gain row, the bleed reference's tail replica typed as 8 units in place of 4 must fail the model's IIP3 row at tt, the quad's cross-connection drawn straight in the layout script must fail LVS, the divider's feedback wired straight must fail the divider's start-up row, and the divider's tails typed 2 um long in place of 1 um must fail the divider's swing row (section 11.7). The model's fault is aimed at iip3_model_typical, a row of the project's own that holds the specification's IIP3 limit at tt alone, so that its check runs one model bench and not five, and the locked row still holds every corner. With the second fault, each quad half keeps about 0.43 mA at the model's operating point and starves at small RF levels.

In the CI run of commit d386a24 signoff's fault check caught all five. The bleed diode's fault gave -106.08 dB of gain at tt. The bleed reference's fault gave a model IIP3 of -3.77 dBm at tt, below the row's -3 dBm, with 0.43 mA a quad half at the model's operating point and a least quad-half current of 6.6 uA at -30 dBm (build/signoff/ilmix/faults/bleed_reference_units/run/spec/model/tt/command.log of that run). The quad's fault failed LVS, the divider's straight feedback gave a start-up of 1e6 ns at every corner, and the short divider tails gave a least swing of 0.356 V at ff_hot. In the CI run of commit 847fea1 the held-cubic model's IIP3 under this fault fell to between -10.61 and -4.85 dBm at the five corners (doc/notes/model-fault.md), and in that of commit d2c7c8b the quad in time gave -6.48 dBm at tt.

## 9. Noise estimate

ngspice has no periodic noise analysis and its devices are silent in transient, so the SSB noise figure is an estimate. The noise bench holds the quad with its gates at vb_lo plus and minus 0.5 V. A .noise run at 868.5 MHz with the output at the quad drains gives the input-referred noise of the source, the transconductor, the bleed, the held quad and the loads. Its noise factor is multiplied by pi^2/4 (3.9 dB), the switching loss of an ideal commutating mixer, which converts the signal with 2/pi and folds the noise of every odd LO sideband.

A second .noise run at 2 MHz with the output at the IF pins gives the IF-side noise. Only the quad, its loads, the followers and their sinks are counted there, because the transconductor's low-frequency noise is commutated to the LO harmonics. Extraction renames and splits the core's devices, so the post script finds these devices by the nets of their terminals, and it fails unless each class has the schematic's number of fingers and total width. That noise is referred to the input through a conversion gain of 2/pi times the held gain, corrected by the ratio of the IF and RF transimpedances from a test current at the quad drains.

The estimate at typical is 11.97 dB with the core extracted in the CI run of commit d386a24, against the 15 dB limit and the 12 dB stretch, which it meets only with the core extracted. Its noise factor of 15.74 is the held RF stage's 5.48 times pi^2/4, 13.53, plus 2.21 from the IF side. Before the noise stretch the two parts were 20.38 and 2.62 and the estimate 13.62 dB (note "Noise stretch", section 3). The shares of the held RF stage's output noise power at the quad drains are given in the next table, from `python3 -m measure.noise_breakdown` on the noise bench's run folder of the same CI run. The excess is the noise of every class but the 50 ohm source.

| Class | Of the whole | Of the excess |
|---|---|---|
| Pair, two devices | 54.8 % | 67.4 % |
| Degeneration rsil | 8.7 % | 10.8 % |
| Loads | 7.4 % | 9.1 % |
| Bleed sources | 7.0 % | 8.6 % |
| Quad, held | 2.5 % | 3.0 % |
| Followers, tail, gate bias, capacitors and bias block | 1.0 % | 1.1 % |
| 50 ohm source | 18.8 % | |

Of the pair's noise, channel noise makes 81.5 %, induced gate noise 13.9 % and gate resistance 3.1 %. The pair leads, so a further cut of the estimate needs more gm_eff, which the compression at the cold corners and the power row both limit (section 3.1).

On the schematic of this design, where the specification sets the row and its stretch, the estimate reads 13.43 dB (`signoff sim signoff/ilmix.toml noise --corner tt --schematic` on commit d386a24), 1.46 dB above the extracted one, so the 12 dB stretch is missed. It read 14.55 dB on the netlists of commit 4d1c76f, against 13.62 dB extracted on those of commit 847fea1, and 13.39 dB on the noise stretch's core with the quad gate shift of 0.4 V (commit fb696bd), against 11.93 dB extracted (note "Noise stretch", section 5). The kit's models give the multi-finger pair and bleed more gate, bulk and well resistance noise as one schematic instance each than as the single fingers of the extracted core, which accounts for the difference. The estimate leaves out the quad's own noise during the LO transitions, which the model's Terrovitis-Meyer figure of section 10.4 adds.

## 10. Model

The model in model/ is Python that predicts the mixer's figures from block runs at each corner ("ilmix architecture", sections 5 and 5.1). Its bench, model, runs in every whole run of signoff/ilmix.toml at the five corners. It runs its own decks through the kit header and the cells that signoff gives it, with the core extracted, and solves the quad in time from their tables. The figures of this section come from the model bench in the CI run of commit d386a24 unless a paragraph names another run, and section 3 gives the model's rows from that run.

The first CI run of this design, that of commit de3655e, stopped at the model bench at tt, because the quad gate shift of 0.3 V put the held quad-source nodes near the pair's triode edge, between two of the forced deck's seven levels, and the model's held gain there missed the held core's .ac gain by -0.103 dB, beyond the bench's 0.1 dB check (design review R18). Commit d386a24 mended it with two more forced levels, -0.75 and -0.45 V from vb_lo (note "Model's forced levels at the pair's triode edge"), and the held gain then read -0.027 dB at tt, -0.048 dB at ss_cold, -0.051 dB at ss_hot, -0.023 dB at ff_cold and -0.043 dB at ff_hot. The decks are listed in the next table.

| Deck | Circuit | Gives |
|---|---|---|
| model_held.sp | bias, core and followers, quad held by DC with one pair on | the operating point, the held gain and rf port at 868.5 MHz (.ac), the transimpedances from the quad drains, and .noise at 868.5 MHz and from 1 kHz to 10 MHz |
| model_forced.sp | the same, with both quad-source nodes forced at nine levels from vb_lo less 1.4 V to vb_lo plus 0.6 V | the current that the pair and bleed draw out of each node against the EMF, from the RF stepped every two RF periods through -40 to -3 dBm with the quad off, the nodes' admittance at 1.733 GHz with the gates held and at the crossing, the admittance with the quad off at 868.5 MHz, and the followers' DC transfer |
| model_device.sp | one kit device of the quad's size, bulk at ground | I_D over V_GS, V_S and V_DS |
| model_lo.sp | whole mixer, no RF, 42 ns | the LO at the quad gates over 10 LO periods after 30 ns |
| model_conversion.sp | whole mixer at -30 dBm with the RF at 874.5 MHz, read over one period of the 8 MHz IF after 30 ns | the transistors' conversion gain beside the model's |

### 10.1 Parameters

The transconductor is the current that the pair and the bleed draw out of each quad-source node, a polynomial of order 7 in the source EMF, taken one period after its own delay, at each forced level. c_1 and c_3 come from the six small steps, as I/A = c_1 + (3/4) c_3 A^2, c_2 from their DC shift, and the higher orders from the five large steps. Each coefficient follows V_x along a cubic spline through the levels, so the pair's headroom at a low x is in the table. The pair side's admittance with the quad off, a conductance from the pair's drain and from the Miller feedback through its gate, and a capacitance, loads each node beside the transconductor. The quad device is a tensor-product cubic spline through its DC table, the drains are states with the load and the capacitance that the held core's load pole gives, and the followers pass their DC transfer and the held core's IF response (note "Block tables of the quad solver"). The parameters at each corner, at the held core's operating point, are given in the next table.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Transconductor, half the difference of the sides' c_1 (mS) | 5.789 | 6.432 | 5.094 | 6.619 | 5.206 |
| Pair side's conductance a node (mS) | 0.372 | 0.380 | 0.325 | 0.447 | 0.387 |
| Pair side's capacitance a node (fF) | 253.0 | 257.7 | 258.4 | 249.5 | 252.1 |
| C_x with the gates held (fF) | 280.5 | 284.8 | 285.6 | 277.7 | 280.6 |
| C_x at the crossing (fF) | 272.3 | 274.4 | 288.6 | 259.2 | 277.3 |
| Model's held gain less the held .ac gain (dB) | -0.027 | -0.048 | -0.051 | -0.023 | -0.043 |
| Driven half's share of the RF current | 0.549 | 0.547 | 0.554 | 0.546 | 0.553 |
| rf pin share of the source EMF (dB) | -0.100 | -0.099 | -0.100 | -0.101 | -0.103 |
| Quad-half current (mA) | 1.090 | 1.074 | 1.104 | 1.082 | 1.104 |
| LO at the quad gates, gate to gate (V peak) | 1.097 | 1.191 | 1.089 | 1.060 | 0.971 |
| Largest LO slope, gate to gate (V/ns) | 6.44 | 7.44 | 6.07 | 6.53 | 5.22 |
| Load, single-ended (ohm) | 1004 | 1091 | 1107 | 898 | 914 |
| Load pole (MHz) | 75.1 | 63.1 | 61.8 | 92.8 | 90.8 |
| Drain capacitance (pF) | 2.11 | 2.31 | 2.32 | 1.91 | 1.92 |
| Follower gain at 1 kHz (dB) | -1.545 | -1.662 | -1.767 | -1.386 | -1.586 |

The bench fails if its held gain, the same tables with the gates held at vb_lo plus and minus 0.5 V, misses the held core's .ac gain by more than 0.1 dB (design review R18). The plan aims at 0.05 dB, which ss_hot misses by 0.001 dB in the CI run of commit d386a24 (signoff/pending). Against the netlists before the noise stretch, the pair of 320 um nearly doubles the pair side's conductance and C_x grows by 55 to 57 fF. The check read -0.020 to -0.062 dB on those netlists, -0.040 to -0.103 dB on this design with the forced deck's seven levels in the CI run of commit de3655e, and -0.023 to -0.051 dB with its nine levels.

### 10.2 Conversion gain

At each of 16 phases of the RF against the LO, the RF is frozen in phase over one LO period and the periodic state of the quad's two source nodes and two drains over that period is found by shooting, 64 steps a period. The drains' mean over the period, passed through the followers, gives the IF as a function of the phase, and the IF response of the held core's loads and followers turns it into the IF at the pins. The gain at -30 dBm is held against the bench's own transient of the whole mixer at the same 8 MHz IF in the row of the model's agreement, which is met at all five corners. The figures at each corner are given in the next table.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Model at 8 MHz (dB) | 13.659 | 15.331 | 12.717 | 14.236 | 11.403 |
| Transistors, the bench's own conversion run at 8 MHz (dB) | 13.894 | 15.573 | 12.987 | 14.473 | 11.684 |
| Model less transistors (dB) | -0.235 | -0.242 | -0.270 | -0.237 | -0.281 |
| Model at 2 MHz (dB) | 13.736 | 15.426 | 12.820 | 14.303 | 11.472 |
| Commutation coefficient, over the held core's a1 | 0.5719 | 0.5801 | 0.5508 | 0.5831 | 0.5468 |
| Least quad-half current at -30 dBm (mA) | 0.380 | 0.274 | 0.450 | 0.359 | 0.506 |
| Least quad V_DS at -30 dBm (V) | 1.071 | 0.672 | 0.648 | 1.523 | 0.969 |

The model reads 0.235 to 0.281 dB below the transistors at the five corners, within the row's 0.5 dB and short of the plan's aim of 0.2 dB, which signoff/pending lists as missed. On the netlists before the noise stretch it read 0.20 to 0.27 dB below. One solve through 2 us in time at tt gave the gain of the two time scales within 0.0003 dB on the netlists before the noise stretch (`make model-check`, note "Model gain against the transistors", section 4.3). The commutation deck that measured the coefficient under the LO until commit 45d7f86 read it 0.21 to 0.28 dB above this prediction, and the point-by-point steering curve before it 0.28 to 0.62 dB above the transistors (same note, sections 1 and 4.1).

The starvation bench reads the least quad-half current on the schematic core. On the netlists before the noise stretch the model, run on the schematic outside CI, met it within 0.03 mA at tt, ss_hot and ff_cold and read 0.055 and 0.033 mA low at ss_cold and ff_hot (same note, section 4.4), and that comparison was not run again on this design. With the core extracted each source node carries its 70 fF of wiring, and the figures of the table lie 0.007 to 0.031 mA below those of the schematic starvation bench in the same CI run.

### 10.3 Linearity

The IIP3 comes from two equal tones on an 8 by 8 grid of their phases, each point one solution of the quad in time, and the products at the lower and upper sides from the grid's Fourier terms. Each side at -30 and at -21 dBm a tone gives an intercept, and the model's IIP3 is the mean of the four, as the two-tone record is the mean of eight. The model's IIP3 on this design is given in the next table beside that of the CI run of commit d2c7c8b and the two-tone transients of the whole mixer with the core extracted. The transients were made on the netlists before the noise stretch and were not run again on this design, so they are held against the model of the same netlists.

| Corner | Model, CI run of commit d386a24 (dBm) | Model, CI run of commit d2c7c8b (dBm) | Two-tone transient (dBm) | Model of commit d2c7c8b less transient (dB) | Run of the transient |
|---|---|---|---|---|---|
| tt | -0.07 | 0.94 | 0.90 | +0.04 | `make two-tone` on commit 6a5c07e |
| ss_cold | -1.63 | -1.34 | -1.20 | -0.14 | `make two-tone CORNER=ss_cold` on commit 45d7f86 with the target's corner argument |
| ss_hot | 0.60 | 0.51 | | | |
| ff_cold | -1.03 | -0.48 | | | |
| ff_hot | 1.22 | 2.18 | | | |

On the earlier netlists the model met both records within 0.15 dB, against the plan's 1 dB (note "Two-tone intercept", sections 2, 4 and 5). On this design the mean of its four intercepts spans 0.13 to 0.27 dB over the two levels at each corner, as the fifth-order terms grow. The earlier model took IIP3 from a cubic fitted with the quad held and read 4.1 and 5.3 dB above the records. The IIP3 at each corner is plotted below as the CI run of commit d386a24 gave it.

![IIP3 from the model at each corner](plots/iip3.png)

The input 1 dB compression comes from single tones at eight phases and at levels from -21 to -3 dBm in steps of 3 dB, then at four levels inside the step that crosses 1 dB. The pair's headroom at the LO crossing is in the forced table, and the quad's starvation in the device table and the source nodes' charging. The 1 dB point is set beside the compression row, whose bench reads a 4 MHz IF, in the next table.

| Corner | Model (dBm) | Compression row (dBm) | Model less row (dB) | Run |
|---|---|---|---|---|
| tt | -7.46 | -7.38 | -0.08 | CI run of commit d2c7c8b, earlier netlists |
| tt | -8.94 | -8.44 | -0.51 | CI run of commit d386a24 |
| ss_cold | -10.30 | -9.85 | -0.46 | CI run of commit d386a24 |
| ss_hot | -8.79 | -8.92 | +0.13 | CI run of commit d386a24 |
| ff_cold | -9.78 | -9.29 | -0.49 | CI run of commit d386a24 |
| ff_hot | -8.21 | -8.00 | -0.21 | CI run of commit d386a24 |

The model meets the row within 1 dB at every corner, against 0.75 dB below to 3.82 dB above with the earlier model, which left out the pair's headroom. On this design it reads 0.21 to 0.51 dB below the row at tt, ss_cold, ff_cold and ff_hot, where it read -0.13 to +0.19 dB from the row on the earlier netlists, so the curve of the noise point in the trade plot of section 3.1 lies about 0.4 dB below what the compression bench gives. doc/notes/model-against-transistors.md is generated by `make model-records` from the CI run of commit d386a24.

The model leaves out RF that reaches the quad gates, so self-mixing is not in it, and it leaves out the second-order limit (model_iip2 in signoff/pending). Its quad devices carry DC currents from their table and one gate-source capacitance each, taken from the source nodes' admittance, so the devices' other charges are not in it.

### 10.4 Noise

The SSB noise figure follows Terrovitis and Meyer, "Noise in current-commutating CMOS mixers" (IEEE Journal of Solid-State Circuits, 1999). The RF-side and source densities at the quad input are folded from every odd LO harmonic's two sidebands by the switching function's mean square, the quad pairs add their channel noise during the transitions (gamma of 2/3), and the loads, followers and sinks add their densities at the IF from .noise, so that flicker noise inside a zero-IF channel is counted. The switching function is a trapezoid whose transition gives the predicted commutation coefficient of section 10.2. The DSB figure is 3 dB lower, since a zero-IF channel takes the signal from both sidebands. The switches' own flicker noise during the transitions is not modelled. The figures at each corner are given in the next table. Its SSB figure at 2 MHz at tt, 11.33 dB, lies 0.64 dB below the held estimate of the noise row (11.97 dB) in the same CI run. The held estimate multiplies all RF-side noise by pi^2/4, while the model folds it by the trapezoid's mean square against the square of the same coefficient that sets its gain, and adds the switching pairs' noise, which at 2 MHz is a tenth of the transconductor's.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| SSB noise figure at 2 MHz (dB) | 11.33 | 9.75 | 12.72 | 9.85 | 12.97 |
| DSB noise figure at 2 MHz (dB) | 8.32 | 6.74 | 9.71 | 6.83 | 9.96 |
| DSB noise figure averaged over 1 to 40 kHz (dB) | 17.59 | 15.23 | 19.36 | 15.75 | 20.03 |
| Flicker corner (kHz) | 81.2 | 65.7 | 89.4 | 73.4 | 99.6 |

The flicker corner is the IF frequency where the noise factor falls to twice its value at 10 MHz. Below it the followers' flicker noise leads, ahead of the sinks' and the loads', so the channel average over 1 to 40 kHz is 8.5 to 10.1 dB above the DSB figure at 2 MHz. Against the CI run of commit d2c7c8b this design lowers the figure at 2 MHz by 1.3 to 1.9 dB at the five corners and moves the channel average by -0.6 to +0.1 dB, since the followers' and sinks' flicker noise, which the noise stretch left as it was, leads inside the channel. The flicker corner rose with it.

The figures against IF frequency are plotted below, with the flicker corner marked, as the CI run of commit d386a24 gave them.

![Noise figure against IF frequency](plots/noise_figure.png)

### 10.5 Offset

The model's IF offset is the kit's local variation times the sensitivities of the model's runs, summed in quadrature. The loads' mismatch follows the rppd card's sheet, width and length coefficients, the quad's threshold mismatch moves each pair's crossings by dV over the LO slope, and the followers pass their threshold difference. The sinks' mismatch, the pair and bleed mismatch that the quad commutates, and LO self-mixing are not modelled.

The model's offset at each corner is given in the next table. It lies between 7.42 and 8.77 mV at 3 sigma over the five corners and reads 8.03 mV at tt, against 12.86 mV from the 30 transistor samples of the offset row at tt in the same CI run, so the mechanisms left out carry about as much as those counted. On the earlier netlists the model gave 8.45 mV at tt, against 13.96 mV from 30 samples and 12.95 mV from 200 samples (commit 0070fda).

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| IF offset, 3 sigma (mV) | 8.03 | 7.97 | 8.77 | 7.42 | 8.17 |
| Loads (mV) | 5.28 | 5.57 | 5.74 | 4.77 | 4.84 |
| Quad duty (mV) | 4.88 | 4.46 | 5.64 | 4.35 | 5.53 |
| Followers (mV) | 3.59 | 3.54 | 3.50 | 3.65 | 3.57 |

### 10.6 Dynamic range of a BFSK channel

The dynamic range is defined here for a 20 kb/s non-coherent BFSK channel of 80 kHz at zero IF. Its floor is the sensitivity, the thermal floor of -174 dBm/Hz plus the DSB noise figure averaged over 1 to 40 kHz plus 10 log of the bit rate plus the Eb/N0 of 10.9 dB that non-coherent BFSK needs for a bit error rate of 1e-3. Its top is the lowest of three blocker levels. The first is one blocker 2 MHz away that compresses a wanted signal of -40 dBm by 1 dB in the model's solution of the quad in time, on a grid of eight phases of the blocker and three of the wanted signal. The second is two equal blockers at 2 and 4 MHz whose third-order product falls in the channel at its noise power, (2 IIP3 + N) / 3. The third, one blocker whose second-order product lands at DC, is not modelled, because no IIP2 is taken from the mismatch samples yet. The figures at each corner are given in the next table. The two blockers' third-order product sets the top at every corner, 23.0 to 24.4 dB below the single blocker's 1 dB level.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Sensitivity (dBm) | -102.4 | -104.8 | -100.7 | -104.3 | -100.0 |
| Noise power in 80 kHz (dBm) | -107.4 | -109.7 | -105.6 | -109.2 | -104.9 |
| One blocker for 1 dB desensitisation (dBm) | -11.90 | -13.26 | -11.79 | -12.76 | -11.20 |
| Two blockers whose product meets the noise (dBm) | -35.8 | -37.7 | -34.8 | -37.1 | -34.2 |
| Dynamic range (dB) | 66.6 | 67.1 | 65.9 | 67.2 | 65.8 |

The range against the level of two blockers is plotted below, with the interference of the third-order product added to the noise as a power.

In that curve the wanted signal's top is the single blocker's 1 dB level and its floor the sensitivity raised by the blockers' interference, so the range falls by 3 dB for each dB of blocker level once the product passes the noise.

![Dynamic range against blocker level](plots/dynamic_range.png)

The three plots of this section were drawn by doc/model_plots.py (`make model-plots`) from the CI run of commit d386a24.

## 11. I/Q pair

ilmix_iq is the quadrature version of the mixer for the same zero-IF receiver. Two mixers share the rf pin, and a CML divide-by-two, ilmix_div2, turns a differential 2LO at 1726 to 1740 MHz into their two LO drives, 90 degrees apart. Each path keeps its own drawn core, LO buffer and followers, so no LO net is shared between the paths, and one ilmix_bias feeds both paths and the divider. The bias nets that both paths share, vb_lo and vb_lobuf among them, carry only the LO ripple that their 10 kohm feeds and their decoupling leave. The divider is CML on the sg13_hv transistors and is the one circuit that acts as logic during a run, so the IP has no standard-cell logic and no OpenROAD flow. The figures of this section come from the CI run of commit d386a24 unless a paragraph names another run.

### 11.1 Pins

The pins of ilmix_iq are listed in the next table, in port order.

| Pin | Direction | Function |
|---|---|---|
| vdd | supply | 3.0 to 3.6 V |
| vss | supply | ground and substrate |
| rf | input | single-ended RF from a 50 ohm source, shared by both paths, AC-coupled inside each |
| lo2_p, lo2_n | input | differential 2LO at 1726 to 1740 MHz, -3 dBm a side from 50 ohm, AC-coupled inside |
| if_ip, if_in | output | differential I output, DC-coupled, for 2 pF a side |
| if_qp, if_qn | output | differential Q output, DC-coupled, for 2 pF a side |
| iref | input | 50 uA reference current sunk by the shared bias block |

### 11.2 Sign

The output is read as the complex signal I + jQ, with I = if_ip - if_in and Q = if_qp - if_qn, and it turns at +f_IF for an RF above the LO. The master latch changes state on one edge of 2LO and the slave on the other, so the slave lags the master by 90 degrees at the LO. The master drives the I path's LO buffer, and the slave's outputs go crossed into the Q path's (the slave's negative output to lo_p), so the Q LO leads the I LO and, for an RF above the LO, the Q output lags the I output by 90 degrees at the IF. A tone below the LO turns the other way, and a demodulator that takes the wrong sign sees mark and space swapped.

The image rejection is the magnitude of the part of I + jQ at +f_IF over that at -f_IF, taken from the complex Fourier coefficients of I and Q over whole IF periods, so a swapped sign reads negative. Every bench of the pair that carries an RF tone prints the sign, and the divider bench prints the quadrature error of the Q input against a lead of 90 degrees. With the RF at 868.5 MHz the sign is +1 at every corner and at both crossings. Outside CI, the sign run of `make iq-records` (on the tree of commit e4efb23) ran the conversion bench at tt with the RF at 864.5 MHz, 2 MHz below the LO, and read -65.09 dB of image rejection and a sign of -1. That run was made on the netlists before the noise stretch and the divider's tails of 52 units, and was not run again on this design.

### 11.3 Divider

Each latch is a track pair fed by the other latch, a cross-coupled hold pair and a clock pair that steers the tail between them, with rppd loads. The master tracks on lo2_p and the slave on lo2_n, through coupling capacitors and 10 kohm bias resistors to vb_rf, and the slave's outputs return crossed to the master's track pair. The sizes are given in the next table with their reasons.

| Device | Size | Reason |
|---|---|---|
| Track pair | 10 um by 0.45 um | small, since its gates load the other latch's output |
| Hold pair | 30 um by 0.45 um | gm R_L of 1.04 or more at the hot corners, so the ring starts under a weak 2LO |
| Clock pair | 80 um by 0.45 um | steers the tail at -9 dBm a side and holds the tail's drain at 0.35 V or more |
| Tail | 52 units of 20 um by 1 um | about 2.5 mA a latch from vb_tail, a swing that holds the pair's gain at ss_bcs_hot |
| Load | rppd, 437 ohm at tt | R_L C of 97 ps at ss_cold with about 204 fF on the node |
| Input coupling | cap_cmim, 1.35 pF | about seven times the clock gates of a side |

Each output node carries about 200 fF, its own drains, the hold pair's gates, the next latch's track gates, the LO buffer's input under its Miller gain and wiring. The divider draws about 5.0 mA by estimate, 16.5 mW at 3.3 V, against the 2.8 mA that the plan estimated. The hold pair's gain, and not the node's time constant, set its first tails of 44 units, about 4.2 mA (doc/notes/divider-sizing.md), and the pair's gain at ss_bcs_hot set the 8 units more, which add about 0.8 mA (note "Drive of the I/Q pair", section 4).

The divider bench runs the divider with the shared bias and both LO buffers, each loaded by its quad through a core built from its leaf cells on the schematic, for 52 LO periods. The master's outputs are held 1 mV apart while the operating point is solved and released at time zero, since a noiseless transient can hold a symmetric ring at its balanced point for ever. The start-up is the end of the first LO period from which both latches stay within 10 % of their settled swing and the Q input leads the I input by 90 degrees within 5 degrees to the end of the run. Its figures are given in the next table.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | ss_bcs_hot |
|---|---|---|---|---|---|---|---|
| Start-up from the seed (ns) | at most 200 | 2.31 | 2.31 | 2.31 | 2.31 | 2.31 | 2.31 |
| Least swing at the LO buffers' inputs, differential peak (V) | at least 0.67 | 1.179 | 1.294 | 1.254 | 1.106 | 1.017 | 0.981 |

The start-up is read in whole LO periods, and every corner is in full swing and quadrature by the end of the second. The swing row, divider_swing at the five corners and its twin in signoff/crossings.toml at ss_bcs_hot, holds the swing that the pair's gain needs. At ss_bcs_hot, the case of least buffer gain, the pair's gain fell about 2.2 dB for each volt of swing at the LO buffers' inputs and reached 10 dB near 0.53 V with the tails of 44 units, on the netlists before the mend, so the limit of 0.67 V keeps 0.3 dB over that need. The least swing at the five corners is 1.017 V, at ff_hot. The least of every case run, 0.981 V at ss_bcs_hot, keeps 0.31 V above the limit, against 0.794 V with the tails of 44 units (note "Drive of the I/Q pair", section 4).

The divider's range was recorded at tt, ss_cold and ff_hot with the divider netlist of commit 0c63815, by the commands of `make divider-range` run on a scratch configuration that held the divider bench before signoff/ilmix.toml did. It divides at every point from 1.5 to 2.0 GHz at -3 dBm a side and from -9 to +3 dBm a side at 1733 MHz, within three LO periods of the seed, and its least swing is 0.606 V, at -9 dBm at ff_hot. The least swing against both sweeps is plotted below (doc/notes/divider-range.md). The range was recorded with the tails of 44 units, on the netlists before the noise stretch, and was not run again on the design of commit d386a24.

![Divider swing against 2LO frequency and level](plots/divider_range.png)

### 11.4 Bias

One ilmix_bias feeds both paths and the divider. vb_tail sets the two core tails, the two LO buffer tails, the four follower sinks and the divider's two tails, vb_rf sets both pairs' gates and the divider's clock pairs, and vb_bleed, vb_lo and vb_lobuf go to both paths. Every current of both paths therefore follows one reference diode, and the paths' gains differ only through their own mirrors, loads, pairs and degeneration. Two separate references would have added about 0.22 dB of gain imbalance at 3 sigma, as the plan's budget gives.

### 11.5 Characteristics

The pair's rows and its other conversion figures at each corner are given in the next table. The conversion bench runs the whole pair with both cores extracted, the 2LO at 1733 MHz and -3 dBm a side and the RF at -30 dBm and 868.5 MHz, and reads one IF period after 0.1 us of a 0.6 us run.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| I path gain (dB) | | 14.119 | 15.772 | 13.172 | 14.638 | 11.796 |
| Q path gain (dB) | | 14.118 | 15.772 | 13.171 | 14.636 | 11.794 |
| Weaker path's gain (dB) | 12 at tt, 10 elsewhere | 14.118 | 15.772 | 13.171 | 14.636 | 11.794 |
| Gain imbalance, Q over I (dB) | | -0.001 | -0.000 | -0.001 | -0.001 | -0.001 |
| Phase error (degrees) | | -0.072 | -0.080 | -0.024 | -0.110 | -0.064 |
| Image rejection (dB) | at least 30 | 64.0 | 63.1 | 73.1 | 60.4 | 65.0 |
| Sign | +1 | +1 | +1 | +1 | +1 | +1 |
| Single mixer's gain, section 3 (dB) | | 13.932 | 15.627 | 13.052 | 14.492 | 11.712 |
| Weaker path less the single mixer (dB) | | +0.186 | +0.145 | +0.119 | +0.145 | +0.083 |

The same figures at the crossings are given in the next table. They are rows of signoff/crossings.toml, the gain of the weaker path and the image rejection at both crossings and the divider's least swing at ss_bcs_hot, where the LO buffer's gain is least.

| Figure | Limit | ss_bcs_hot | ff_wcs_cold |
|---|---|---|---|
| Supply and temperature | | 3.0 V, 85 C | 3.0 V, -40 C |
| I path gain (dB) | | 10.902 | 16.364 |
| Q path gain (dB) | | 10.900 | 16.363 |
| Weaker path's gain (dB) | at least 10 | 10.900 | 16.363 |
| Gain imbalance, Q over I (dB) | | -0.001 | -0.001 |
| Phase error (degrees) | | -0.057 | -0.095 |
| Image rejection (dB) | at least 30 | 65.9 | 61.6 |
| Sign | +1 | +1 | +1 |
| Divider's least swing at the LO buffers' inputs (V) | at least 0.67 | 0.981 | not run |
| Single mixer's gain (dB) | | 11.016 | 16.218 |
| Weaker path less the single mixer (dB) | | -0.116 | +0.145 |

Nominally the two paths are one netlist driven by one circuit, so the image rejection at each corner comes from the divider's systematic skew and the residue of the read, and it lies far above the limit. The single mixer's gain at ss_bcs_hot is the row of section 3. At ff_wcs_cold no row runs the single mixer's gain, so its figure comes from `signoff sim signoff/crossings.toml conversion --corner ff_wcs_cold` on commit de3655e, whose netlists are those of this design. The weaker path's gain lies 0.08 to 0.19 dB above the single mixer's at the five corners and at ff_wcs_cold, and 0.12 dB below it at ss_bcs_hot, where it keeps 0.90 dB over its 10 dB, so the pair lies within 0.2 dB of the single mixer at every corner and crossing run. With the divider's tails of 52 units the divider's fundamental at the buffers' inputs exceeds the single mixer's sine, which would lift the pair above the single mixer, but the excess at tt was not traced (note "Drive of the I/Q pair", section 9).

With the 2LO at -9 dBm a side, the weaker path read 10.44 dB at ss_bcs_hot (`signoff sim signoff/crossings.toml iq_conversion --corner ss_bcs_hot --at lo2_amplitude=0.2244`) and 11.54 dB at ff_hot (`signoff sim signoff/ilmix.toml iq_conversion --corner ff_hot --at lo2_amplitude=0.2244`), both outside CI on commit de3655e, whose netlists are those of this design. The pair therefore holds 10 dB from -9 dBm a side at its case of least gain, with 0.44 dB to spare. The other corners and ff_wcs_cold carry at least 1.3 dB more gain than ff_hot at -3 dBm a side and were not run at -9 dBm on this design.

Before the divider's tails were raised, the weaker path read 10.58 dB at ss_bcs_hot against the single mixer's 11.11 dB. The trace of that loss (note "Drive of the I/Q pair", sections 2 and 3, on the netlists of commit 37f536a) put all of it on the divider's drive. The divider gave a near-square wave of 0.786 V differential peak at the buffers' inputs, whose fundamental, 0.730 V, lies 1.7 dB below the single mixer's 0.888 V sine, and it cost the pair 0.52 dB. The pair driven by sine sources read within 0.003 dB of the single mixer, so the rf pin shared by two cores costs nothing, and the single mixer driven by the divider's own waveform read within 0.014 dB of the pair, so the divider's kickback on the shared bias costs nothing either. The tails of 52 units in place of 44 mend the loss. The LO buffer's input coupling was also tried at 1.35 pF, which gave the pair 0.05 dB more at ss_bcs_hot, and it was taken back to 0.6 pF, because it moved the single mixer's compression at ss_cold by 0.06 dB the wrong way (same note, section 4).

The pair's 2LO range by its gain was recorded at ss_bcs_hot, the case of least pair gain, on the netlists of this design, by `signoff sim signoff/crossings.toml iq_conversion --corner ss_bcs_hot --at lo2_amplitude=0.15887,0.18879,0.2244,0.31698,0.447,0.63246,0.89337 -j 7` with the cores extracted, and the swing by the divider bench with the same levels, both outside CI on commit 34067b8. The level is the available power of each 50 ohm 2LO source. The figures are given in the next table, and the sign was +1 at every level.

| 2LO a side | Least swing at the buffers' inputs | Divider start-up | Weaker path's gain | Image rejection |
|---|---|---|---|---|
| -12 dBm | 0.494 V | 4.62 ns | 9.44 dB, below 10 dB | 73.4 dB |
| -10.5 dBm | 0.571 V | 3.46 ns | 10.10 dB | 74.1 dB |
| -9 dBm | 0.650 V | 3.46 ns | 10.44 dB | 73.4 dB |
| -6 dBm | 0.827 V | 3.46 ns | 10.78 dB | 69.9 dB |
| -3 dBm | 0.981 V | 2.31 ns | 10.90 dB | 65.9 dB |
| 0 dBm | 1.091 V | 2.31 ns | 10.94 dB | 62.3 dB |
| +3 dBm | 1.190 V | 2.31 ns | 10.96 dB | 59.3 dB |

The pair holds 10 dB at ss_bcs_hot from about -10.7 dBm a side, by interpolation, to +3 dBm and beyond, so its 2LO range by gain is -10.7 to at least +3 dBm a side, and it holds the -9 dBm that the plan asks with 0.44 dB to spare. The gain sets the lower edge, and no upper edge was reached. The divider's own range, over 2LO frequency and level at tt, ss_cold and ff_hot, is the separate record of section 11.3, and in this sweep the divider started at every level, down to -12 dBm a side. The swing row is judged at -3 dBm a side, and at -9 dBm the swing, 0.650 V, lies under its 0.67 V while the gain keeps 0.44 dB over 10 dB. The same sweep on the netlists of commit 13e80f8, with the LO buffer's input coupling of 1.35 pF on the core before the noise stretch, held 10 dB down to -12 dBm a side (note "Drive of the I/Q pair", section 6).

The image rejection under mismatch comes from the mismatch bench, 30 samples at tt of the whole pair with its cores built from their leaf cells on the schematic and 30 fF of estimated wiring on each quad-source node. It reads one IF period of 17.33 MHz, a fiftieth of the LO, after 30 ns, with the RF at -30 dBm and 883.83 MHz, and needs no seed, since each sample's mismatch starts the divider within two LO periods. At four samples the 17.33 MHz IF agreed with a 2 MHz read within 0.6 dB of rejection (doc/notes/iq-mismatch-window.md). The figures of the 30 samples are given in the next table.

| Figure | Limit | Least | Greatest | 3 sigma |
|---|---|---|---|---|
| Image rejection (dB) | at least 30 for each sample | 40.71 (sample 4) | 63.54 | |
| Gain imbalance (dB) | | -0.066 | +0.059 | 0.096 |
| Phase error (degrees) | | -0.83 | +1.04 | 1.35 |

The phase, not the gain, sets the pair's image rejection under mismatch. The shared reference keeps the gain imbalance under a third of the plan's budget of 0.30 dB, and the phase error lies near the plan's 1.2 degrees.

### 11.6 Power and compression

The records of this section were made with the commands of `make iq-records` on the tree of commit e4efb23, whose netlists and pair benches are those of commit 1f4ecd5, with both cores extracted, and they are not part of CI (doc/notes/iq-records.md). The pair draws 48.88 mW at tt, 3.3 V and 27 C, with the 2LO running and no RF, against 2 x 18.22 mW for two single mixers of the same netlists. The divider's tails take 13.9 mW of it. The input 1 dB compression of each path, from the compression bench's RF steps, is given in the next table beside the single mixer's row of the same netlists.

| Corner | I path | Q path | Single mixer |
|---|---|---|---|
| ss_cold (3.0 V, -40 C) | -10.47 dBm | -10.48 dBm | -10.22 dBm |
| ff_wcs_cold (3.0 V, -40 C, fast MOS with slow passives) | -11.07 dBm | -11.08 dBm | -10.82 dBm |

These records were made on the netlists before the noise stretch, the quad gate shift of 0.3 V and the divider's tails of 52 units, and were not run again on the design of commit d386a24. On this design each path's core carries the 10 tail units that raised the single mixer's power by 1.5 mW, and the divider's tails add about 2.6 mW (note "Drive of the I/Q pair", section 4), so the pair draws about 54.5 mW at tt by estimate. The single mixer's compression on this design is -9.85 dBm at ss_cold and -10.14 dBm at ff_wcs_cold (section 3).

### 11.7 Planted faults

The pair's first planted fault, tests/faults/divider_feedback_straight.patch, feeds the slave's outputs back straight to the master's track pair, a slip of one crossing. The ring then holds no inversion and latches still, so the divider bench prints a start-up of 1e6 ns at every corner and the fault check fails the divider_startup row.

The second, tests/faults/divider_tail_length.patch, types both divider tails with the PMOS units' length of 2 um in place of the NMOS unit's 1 um, so each tail draws about 1.4 mA in place of 2.5 mA (note "Drive of the I/Q pair", section 1). The ring still starts and divides in quadrature at every corner, so the start-up row passes, and the least swing falls to 0.614, 0.748, 0.651, 0.561 and 0.356 V at tt, ss_cold, ss_hot, ff_cold and ff_hot, below 0.67 V at four corners, so the fault check fails the divider_swing row. Both faults were caught in the CI run of commit d386a24.

## 12. Open items

The items below are open, and each has a row in signoff/pending.

| Item | State |
|---|---|
| Noise stretch | missed on the schematic, where the specification sets it, at 13.43 dB against 12 dB (`signoff sim signoff/ilmix.toml noise --corner tt --schematic` on commit d386a24), and met only with the core extracted, at 11.97 dB in the CI run of commit d386a24, sections 3.1 and 9 |
| Compression stretch | missed at ss_cold (-9.85 dBm) and ff_cold (-9.29 dBm) against -9 dBm in the CI run of commit d386a24, section 3.1 |
| The model's gain against the transistors | 0.235 to 0.281 dB low at the five corners in the CI run of commit d386a24, within the 0.5 dB row and short of the plan's aim of 0.2 dB, and its held gain 0.023 to 0.051 dB low, against the plan's aim of 0.05 dB, which ss_hot misses by 0.001 dB |
| The model's least quad-half current | 0.055 mA below the starvation bench at ss_cold and 0.033 mA at ff_hot on the schematic core of the netlists before the noise stretch, against the plan's aim of 0.03 mA, not run again on this design |
| Second-order limit of the BFSK dynamic range | not modelled, because no IIP2 is taken from the mismatch samples yet |
| Model of the pair's image rejection under mismatch | not built, so the 30 transistor samples alone carry the row |
| Kit's DRC deck on spaces between two wide lines and on LU.b | misses them, so the project's own rule script stands in |
| Resistor body capacitance in the extraction | left on floating nodes, 39 fF in all on the drawn core of commit d386a24, worked by hand as negligible on the core before it |

The records below were made on earlier netlists or trees and were not made again on the design of commit d386a24. Where a case of the record was run on this design, its state says what it gave.

| Item | State |
|---|---|
| Schematic rows of section 3 | netlists of commit 4d1c76f, but for the noise estimate, which section 3 also gives on the schematic of this design |
| LO drive range, section 2.1 | sweep on the netlists of commit ea045a8. On this design the gain at ff_hot fails 10 dB with the LO at -9 dBm a side, on the schematic and with the core extracted, so the lower edge lies above -9 dBm |
| Reference current range, section 2.2 | sweep on the netlists of commit ea045a8. On this design the gain at ff_hot fails 10 dB at 35 uA, on the schematic and with the core extracted, so the lower edge lies above 35 uA, less than 30 % below the nominal |
| Input impedances, section 2.3 | netlists of commit ea045a8 |
| IF outputs, section 2.4 | netlists of commit ea045a8 |
| Offset over 200 samples, section 3 | netlists of commit 0070fda |
| Two-tone intercepts, section 10.3 | commits 6a5c07e and 45d7f86 |
| Divider range, section 11.3 | divider of commit 0c63815, tails of 44 units |
| The pair's sign below the LO, power and compression, sections 11.2 and 11.6 | tree of commit e4efb23 |
