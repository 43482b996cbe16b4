# Run time of the model bench

## 1. Aim and result

The model bench ran five decks with 2.6 us of transient circuit time on the extracted core at each corner, and took about 270 to 280 s of CPU a corner on the machine of these trials. The aim was at most 180 s of CPU a corner at every corner, with the figures held to the bounds of section 4 against a baseline run at the same corner. The bench now simulates 1.625 us a corner and took 145 to 170 s of CPU at tt, ss_cold and ss_hot. Every bounded figure stayed within its bound, and the planted fault bleed_reference_units still fails the IIP3 row.

The brief quoted 6.2 to 8.4 CPU minutes a corner for the old bench on the machine that it was measured on, against about 4.6 minutes here. The new bench costs 0.52 to 0.61 of the old one here, so on a machine as slow as that one it would take about 3.3 to 5 minutes a corner. The 180 s holds on the machine of these trials only.

## 2. Method

Each run was one command of the form `signoff sim signoff/ilmix.toml model --corner CORNER --out build/trials/NAME`, one corner a run, timed by /usr/bin/time (user and system seconds, which include every ngspice run and the Python). The baselines at tt and ss_cold were not run under /usr/bin/time, so their seconds are the wall time from the start of the first deck to the end of the Python, an upper bound of their CPU time, since the bench runs one thread at a time. Each deck's seconds come from the time stamps of its files in the run folder, and from its own line "Total elapsed time (seconds)" once the decks print it (commit da563bf on). Up to two benches ran at once, beside the other helpers' runs, so the seconds carry about 10 % of spread from the load of the machine.

Before the trials, the windows were screened on the baseline waveforms themselves: each read was repeated with a shorter settle or a shorter window inside the old run, and the figures were recomputed. The screens chose the settles and windows of the trials, and each choice was then run in full, since a shorter step also changes what the next step starts from.

The screens on the baseline waveforms that chose the windows are given in the next table, as the move of each figure against the baseline's own read at the same corner.

| Screened read | tt | ss_cold |
|---|---|---|
| Conversion gain, one IF period after 50 ns in place of 0.25 us | +0.0008 dB | below 0.003 dB |
| Commutation IF at the quad drains, one IF period after 30 ns in place of 0.25 us | below 0.0001 dB | not screened |
| IIP3, held levels read over 9 RF periods after 18 ns | -0.004 dB | +0.024 dB |
| IIP3, held levels read over 17 RF periods after 18 ns | -0.012 dB | +0.007 dB |
| IIP3, held levels read over 8 RF periods after 15 ns | +0.006 dB | below 0.003 dB |
| IIP3, held levels read over 8 RF periods after 14 ns | -0.045 dB | -0.125 dB |
| LO amplitude, 20 LO periods after 30 ns | +0.14 % | +0.15 % |
| Starvation edge, 20 LO periods after 30 ns | -0.02 dB | -0.02 dB |

## 3. Changes

The changes to the decks are given in the next table, with the CPU seconds of each deck at tt before (baseline at commit 60216e3) and after (commit cc009bd).

| Deck | Before | After | tt before (s) | tt after (s) |
|---|---|---|---|---|
| model_held.sp | ten levels of 80 ns, each read over 43 RF periods after 30 ns, 800 ns in all | ten levels of 29 ns, each read over 9 RF periods after 18 ns, 290 ns in all | 74.1 | 26.4 |
| model_switch.sp | ramp of 100 ns each way, 200 ns | unchanged | 17.3 | 15.3 |
| model_lo.sp | 100 ns, LO read over 40 periods after 50 ns | 55 ns, LO read over 20 periods after 30 ns | 9.5 | 5.2 |
| model_commutation.sp | 0.75 us, one IF period read after 0.25 us | 0.53 us, one IF period read after 30 ns | 66.2 | 45.8 |
| model_conversion.sp | 0.75 us, one IF period read after 0.25 us | 0.55 us, one IF period read after 50 ns | 70.6 | 50.8 |
| Python | every noise table read once for each class | every noise table read once | 31.2 | 0.9 |

Three of these need a word. The held levels ring for about 15 ns after each step at 1e-4 of the output, and the IIP3 rests on the two highest cubic levels to about 1e-5, so the settle could not go below 18 ns. The IIP3 also moves by up to 0.04 dB from one read window to the next, because the 23 ps step slips against the RF period once in about 17 periods and the reads sample that slip differently, and the baseline's own figure carries that spread as well. The Python spent 31 s a corner reading the 18 noise tables, since measure.noise reads a table in a time that grows with the square of its vector count and was called once for each of the four IF classes of each table. The model now reads each table once, and measure.noise now finds a device's parts by looking up the prefixes of its name, in linear time, with the same checks and the same result to rounding. The noise bench of the noise row shares that reader.

## 4. Bounds and figures

The bounds against the baseline at the same corner were 0.02 dB on the conversion gains and their difference, 0.05 dB on IIP3 and the input 1 dB point, 0.02 dB on the noise figures, and 1 % on every other figure unless its move is explained. The bench's own checks, the fitted a1 against the held .ac gain within 0.1 dB and the fit's step checks, were left as they were. The figures before (commit 60216e3) and after (commit cc009bd) at each corner are given in the next table.

| Figure | tt before | tt after | ss_cold before | ss_cold after | ss_hot before | ss_hot after |
|---|---|---|---|---|---|---|
| cg_db | 13.7367 | 13.7367 | 15.2392 | 15.2396 | 12.3597 | 12.3612 |
| transistor_cg_db | 13.7451 | 13.7459 | 15.2581 | 15.2584 | 12.3733 | 12.3721 |
| cg_error_db | -0.00844665 | -0.00914274 | -0.0189184 | -0.0187355 | -0.0135597 | -0.0109305 |
| quasi_static_cg_db | 14.105 | 14.1059 | 15.6674 | 15.6679 | 12.9844 | 12.9849 |
| iip3_dbm | 4.99826 | 4.98354 | 4.09837 | 4.10757 | 6.03701 | 6.04004 |
| large_fit_residual | 0.00467284 | 0.00452853 | 0.0115884 | 0.0114181 | 0.000157563 | 0.000183463 |
| icp1db_dbm | -7.30212 | -7.28918 | -8.66394 | -8.64465 | -5.6886 | -5.6825 |
| cubic_icp1db_dbm | -4.63748 | -4.6522 | -5.53737 | -5.52817 | -3.59873 | -3.5957 |
| starvation_edge_dbm | -15.9546 | -15.9761 | -21.3845 | -21.4061 | -12.6435 | -12.6313 |
| blocker_1db_dbm | -10.2452 | -10.2347 | -11.7543 | -11.7155 | -8.54016 | -8.56946 |
| nf_ssb_db | 12.9367 | 12.9365 | 11.3573 | 11.3572 | 14.5647 | 14.5643 |
| nf_dsb_db | 9.92644 | 9.92616 | 8.34702 | 8.34686 | 11.5544 | 11.554 |
| nf_channel_dsb_db | 17.6263 | 17.6264 | 15.3958 | 15.3956 | 19.723 | 19.7218 |
| flicker_corner_khz | 53.347 | 53.3532 | 43.8823 | 43.8808 | 60.3782 | 60.3653 |
| offset_3sigma_mv | 8.45516 | 8.45238 | 8.42331 | 8.42123 | 9.24566 | 9.24476 |
| offset_loads_3sigma_mv | 5.71428 | 5.71431 | 6.0272 | 6.02724 | 6.21105 | 6.21108 |
| offset_quad_3sigma_mv | 5.1013 | 5.09667 | 4.7096 | 4.70584 | 5.89792 | 5.89648 |
| offset_followers_3sigma_mv | 3.57958 | 3.57958 | 3.52771 | 3.52771 | 3.48131 | 3.48131 |
| sensitivity_dbm | -102.394 | -102.394 | -104.625 | -104.625 | -100.297 | -100.299 |
| dynamic_range_db | 69.9537 | 69.9438 | 70.8407 | 70.847 | 69.2484 | 69.2512 |
| a1_ms | 3.51892 | 3.51905 | 3.89998 | 3.90001 | 2.96204 | 2.96204 |
| a3_ma_per_v3 | -3.71075 | -3.72349 | -5.05946 | -5.04879 | -2.45905 | -2.45734 |
| fit_residual | 2.47625e-05 | 4.72824e-05 | 3.4508e-05 | 4.57603e-05 | 1.96618e-05 | 3.96628e-05 |
| fit_ac_error_db | -0.0494762 | -0.0491593 | -0.0492407 | -0.0491768 | -0.0504441 | -0.0504293 |
| conversion_coefficient | 0.590205 | 0.590187 | 0.593133 | 0.593157 | 0.565788 | 0.565885 |
| quasi_static_coefficient | 0.615769 | 0.615809 | 0.623102 | 0.623138 | 0.607979 | 0.60801 |
| steering_width_v | 0.451679 | 0.451679 | 0.408949 | 0.408949 | 0.524536 | 0.524536 |
| lo_amplitude_v | 1.11689 | 1.11846 | 1.21054 | 1.2124 | 1.10113 | 1.10185 |
| lo_slope_v_per_ns | 6.67439 | 6.68049 | 7.62541 | 7.63155 | 6.27476 | 6.27632 |
| load_ohm | 1398.98 | 1398.98 | 1517.53 | 1517.53 | 1527.21 | 1527.21 |
| load_pole_mhz | 53.8913 | 53.8913 | 45.2924 | 45.2924 | 44.5229 | 44.5229 |
| follower_gain_db | -1.56598 | -1.56598 | -1.69271 | -1.69271 | -1.80784 | -1.80784 |
| quad_current_ma | 0.849419 | 0.849422 | 0.838086 | 0.838091 | 0.869611 | 0.869614 |
| source_capacitance_ff | 138.87 | 138.87 | 139.182 | 139.182 | 125.317 | 125.317 |
| driven_share | 0.558113 | 0.558113 | 0.556169 | 0.556169 | 0.565054 | 0.565054 |
| rf_pin_share_db | -0.038521 | -0.038521 | -0.03738 | -0.03738 | -0.0371272 | -0.0371272 |

Every bounded figure stayed within its bound. The largest moves are the IIP3 by -0.015 dB at tt and the input 1 dB point by +0.019 dB at ss_cold. Two figures moved by more than 1 %, both residuals of a fit rather than figures of the mixer. The largest share by which a step misses the cubic, fit_residual, rose at every corner, from 2.5e-5 to 4.7e-5 at tt and from 2.0e-5 to 4.0e-5 at ss_hot, because a read of 9 RF periods averages less of the step's slip against the RF than a read of 43. The residual of the large-signal fit, large_fit_residual, fell by 1.5 to 3 % at tt and ss_cold, and rose by 16 % at ss_hot, from 1.58e-4 to 1.83e-4, for the same reason and because the two highest levels still drift by about 1e-3 over the old 80 ns. Both stay far below any level at which the fits would be doubted.

## 5. Trials

Every trial is given in the next table, with its commit, corner, run folder under build/trials, CPU seconds of the whole bench and what it showed.

| Trial | Commit | Corner | Folder | CPU (s) | Outcome |
|---|---|---|---|---|---|
| Baseline | 60216e3 | tt | model-tt-base | 269 (wall) | figures of section 4 |
| Baseline | 60216e3 | ss_cold | model-ss_cold-base | 280 (wall) | figures of section 4 |
| Baseline | 60216e3 | ss_hot | model-ss_hot-base | 280 | figures of section 4 |
| Commutation at a 4 MHz IF, 280 ns | 48119eb | tt | model-tt-t1 | 136 | cg_db +0.011 dB, cg_error_db +0.011 dB, all else within bounds |
| Commutation at a 4 MHz IF, 280 ns | 48119eb | ss_cold | model-ss_cold-t1 | 144 | cg_db +0.015 dB, cg_error_db +0.015 dB |
| Commutation at a 4 MHz IF, 280 ns | da563bf | ss_hot | model-ss_hot-t2 | 140 | cg_db +0.028 dB, cg_error_db +0.029 dB, nf_channel_dsb_db -0.022 dB, all three out of bounds |
| Commutation at the 2 MHz IF, 530 ns | cc009bd | tt | model-tt-t3 | 147 | within bounds |
| Commutation at the 2 MHz IF, 530 ns | cc009bd | ss_hot | model-ss_hot-t3 | 146 | within bounds |
| Commutation at the 2 MHz IF, 530 ns | cc009bd | ss_cold | model-ss_cold-t3 | 170 | within bounds, run beside the fault run |
| Commutation at the 2 MHz IF, 530 ns | cc009bd | ss_cold | model-ss_cold-t3b | 161 | within bounds, figures equal to the run before, run without a second bench of this tree beside it |

The commutation run was tried at a higher IF, with its RF moved above the LO, because one period of 4 MHz is half of one of 2 MHz. Single runs of the deck at tt, beside the baseline's 2 MHz, read the coefficient high by 0.011 dB at 4 MHz, 0.020 dB at 8 MHz and 0.037 dB at 16 MHz, and by 0.024 dB at 8 MHz and 0.046 dB at 16 MHz with the LO moved below the RF in place of the RF above the LO. The error grows with the IF and with a lower load pole, which points at the load, whose IF transimpedance comes from the held core and not from a quad under the LO. At ss_hot, with the lowest load pole, 4 MHz moved the gain 0.03 dB, so the run keeps the 2 MHz IF.

The steering ramp was tried offline at tt, with the deck alone in a copy of the baseline's folder, against the baseline's steering width of 0.4517 V. Ramps of 50 ns each way moved the width by +5.1 %, +2.8 % and +1.5 % with reads of 4, 3 and 2 RF periods, and ramps of 75 ns by +2.0 %, +0.7 % and -0.5 %. A 75 ns ramp would save about 3.5 s a corner for a move of 0.5 to 0.7 % in the width and its compression figures, so the ramp was kept at 100 ns.

## 6. Planted fault

The patch tests/faults/bleed_reference_units.patch was applied to a scratch worktree of commit cc009bd, and the bench was run at tt. The model's IIP3 was -7.99 dBm against the row's limit of -3 dBm, so the row iip3_model fails as it should, and the bench took 164 s of CPU. The same patch on commit da563bf gave the same -7.99 dBm.

## 7. Not tried

The step bound stayed at 23 ps and the [spice] options were not touched. The following levers were not tried. The LO waveform could be read from the conversion run in place of a run of its own, which would save about 5 s but would read the LO with the RF present. The commutation coefficient could be read at the quad drains of the conversion run itself, which would save the whole commutation run of about 45 s but would take the model's commutation from the very run that it is held against. The held levels could be fewer, or their steps smoothed to ring less. The other corners, ff_cold and ff_hot, were not run.

## 8. In CI

The bench ran in four whole CI runs on this machine after these changes, each on 8 cores with signoff/ilmix.toml on six of them and two other configurations beside it. The run of commit 9f703c7 gave 17.7 minutes for its five corners, and its logs were not kept. The seconds of each corner's run in the other three, from the creation of its log to its last write, are given in the next table for the row's runs and for the runs of the planted fault.

| Corner | 15a091c, row | 15a091c, fault | 17681bf, row | 17681bf, fault | 847fea1, row | 847fea1, fault |
|---|---|---|---|---|---|---|
| tt | 201 | 214 | 204 | 230 | 224 | 222 |
| ss_cold | 217 | 218 | 226 | 221 | 246 | 214 |
| ss_hot | 195 | 212 | 230 | 218 | 231 | 211 |
| ff_cold | 219 | 199 | 258 | 226 | 233 | 210 |
| ff_hot | 209 | 191 | 238 | 219 | 226 | 200 |

So the bench took 191 to 258 s a corner in CI, over the aim of 180 s, against 145 to 170 s in the trials of section 5, where at most two benches ran at once. In the run of 847fea1 at tt the decks took 38 s (held), 24 s (switch), 8 s (LO), 65 s (commutation) and 87 s (conversion), and the conversion deck's 23,922 time points cost 3.7 ms each, against 2.1 ms in the trials. The commutation and conversion decks take about two thirds of the bench at every corner, and each is already one IF period after its settle, at the 23 ps step that the gain needs. The aim of 180 s a corner in CI is therefore missed, and the levers of section 7 remain untried.

The figures of the run of 847fea1 at the five corners are given in the next table, beside those of the CI run of commit 22c949f as the datasheet printed them before these changes.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| iip3_dbm, 22c949f | 5.00 | 4.10 | 6.04 | 3.56 | 5.46 |
| iip3_dbm, 847fea1 | 4.98354 | 4.10757 | 6.04004 | 3.55044 | 5.42551 |
| cg_error_db, 22c949f | -0.008 | -0.019 | -0.014 | -0.007 | -0.002 |
| cg_error_db, 847fea1 | -0.00914 | -0.01874 | -0.01093 | -0.00790 | -0.00226 |
| iip3_dbm with the planted fault, 847fea1 | -7.99 | -8.98 | -4.85 | -10.61 | -6.29 |

At ff_cold and ff_hot, which section 5 did not run, the IIP3 moved by about 0.01 and 0.035 dB, within the bound of 0.05 dB, and the gain error by about 0.001 dB. The planted fault fails the IIP3 row at every corner.

## 9. The quad in time

The model bench was rebuilt so that it predicts the quad's commutation ("ilmix architecture", sections 5.1 and 5.3). The switching and commutation decks went, the forced-source and device decks came, the held deck lost its stepped transient, the LO is read over 10 LO periods in place of 20, and the conversion deck runs at an 8 MHz IF for 155 ns in place of 550 ns. The solution in time runs 64 steps an LO period, starts every case from the periodic state of the LO alone, and evaluates the four quad devices in one call of the table at each step. At tt the solution first took 100 s of CPU at 192 steps, 61 s at 96 steps, 24 s with fewer search levels and the faster table, and 25 s at 64 steps with the LO and conversion cuts, which moved the gain by 0.0001 dB, the IIP3 at ss_cold by 0.007 dB and the least quad-half current at ss_cold by 0.0045 mA against 96 steps.

The seconds of each deck, from ngspice's own total, and of the Python solution, from the bench's own print, are given in the next table for `signoff sim signoff/ilmix.toml model -j 5` on commit 333f1f1, with five corners at once and about three other simulations beside them on 8 cores. The span is from the run folder's first file to model.json.

| Corner | model_held.sp (s) | model_forced.sp (s) | model_device.sp (s) | model_lo.sp (s) | model_conversion.sp (s) | Solution (s) | Span (s) |
|---|---|---|---|---|---|---|---|
| tt | 8.3 | 38.5 | 5.1 | 10.2 | 49.5 | 24.8 | 140 |
| ss_cold | 22.1 | 34.1 | 5.1 | 12.2 | 36.8 | 28.7 | 142 |
| ss_hot | 8.0 | 34.7 | 6.3 | 8.9 | 46.2 | 29.0 | 137 |
| ff_cold | 9.2 | 42.2 | 6.6 | 11.0 | 40.1 | 22.8 | 137 |
| ff_hot | 21.6 | 36.1 | 4.7 | 11.2 | 33.8 | 23.5 | 133 |

A run at tt outside signoff, through model.simulate, with the decks of commit fe5f2eb (a conversion deck of 175 ns and an LO read over 20 periods), with two or three other simulations beside it, took 78 s for its decks, so the load of the machine sets much of each span. The CI run's seconds are in the README's run-time table.

In the CI run of commit d2c7c8b, with signoff/ilmix.toml on six cores and two other configurations beside it, the bench's spans were 128 s at tt, 137 s at ss_cold, 142 s at ss_hot, 111 s at ff_cold and 117 s at ff_hot, within the plan's 3 CPU minutes a corner, and 10.6 CPU minutes at five corners in all, against 31.1 in the CI run of commit 9d6417a. Its planted fault, bleed_reference_units, ran the bench at tt in 1.6 minutes and was caught, at -6.48 dBm against the row's -3 dBm.
