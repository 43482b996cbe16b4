# Shorter windows of the conversion, compression and starvation benches

## 1. Purpose

The conversion bench simulated 1.5 us and read its tones over two IF periods after 0.5 us. The compression bench stepped the RF every 0.6 us and read each level over one IF period after 0.1 us, the first level after 0.4 us of start-up, in 4.6 us. The starvation bench shares those steps and stopped after the -12 dBm step at 2.2 us. The core is simulated extracted at about 2.7 ms of CPU a time point, so these windows set much of the CI time. The windows were shortened where the figures move by less than the bounds set for this change, which are 0.02 dB of conversion gain, 0.05 dB of input 1 dB compression, and a largest IF harmonic still far below its -30 dBc limit.

## 2. Method

Every run was made with `signoff sim` at one corner, with the core extracted for the conversion and compression benches and on the schematic for the starvation bench, as in CI. The runs of the old windows are on commit 60216e3. The new conversion deck is on commit 840a29d, and the new compression and starvation decks are on commit c965f51, whose decks and scripts the later commits of this change keep. The time points are the data rows of each run's log. The elapsed seconds are the time from the deck being written to the last line of the log, on a machine shared with up to three other simulations, so they vary with the load, and the time points are the fairer measure of CPU.

The settling was read from the waveforms of the old runs with the functions of the spectrum module, as the gain over one IF period starting at several times. For the conversion bench the reference is the bench's own figure, two IF periods after 0.5 us. For the compression bench each later level is read from several offsets after its change, and compared with the read from 100 ns, the old settle. The first level is read from several starts and compared with the read that ends where the level ends.

## 3. Conversion bench

The gain and the largest harmonic read over one IF period from each start are given in the next table, as differences from the two-period read after 0.5 us.

| Start | Gain at tt | Harmonic at tt | Gain at ss_cold | Harmonic at ss_cold |
|---|---|---|---|---|
| 0.05 us | +0.0008 dB | -2.80 dB | +0.0000 dB | -1.86 dB |
| 0.10 us | +0.0006 dB | -1.08 dB | +0.0001 dB | -1.61 dB |
| 0.15 us | +0.0005 dB | +0.74 dB | +0.0000 dB | +0.49 dB |
| 0.20 us | +0.0002 dB | +0.68 dB | -0.0002 dB | +0.24 dB |
| 0.25 us | +0.0000 dB | -0.18 dB | -0.0002 dB | +0.15 dB |
| 0.50 us | -0.0000 dB | -0.01 dB | -0.0000 dB | +0.07 dB |
| 1.00 us | +0.0000 dB | +0.01 dB | +0.0001 dB | -0.07 dB |

The gain has settled to within 0.001 dB from 0.05 us at both corners. The harmonic lies between -77 and -71 dBc at every start and wanders by up to 3 dB, which is the floor of the read rather than a settling tail, more than 40 dB below its limit. The bench now simulates 0.75 us and reads one IF period after 0.25 us, as the model's own conversion deck does, which leaves five times the settling that either corner needed.

## 4. Compression bench

After each level change the gain settles within about 20 ns at tt, ss_cold and ff_hot, with a time constant near 3 ns. The read from the change itself is up to 0.12 dB low, from 10 ns it is within 0.007 dB, and from 20 ns on it agrees with the read from 100 ns to 0.0006 dB or better at every level. The 1 dB point computed with every level read from one offset is given in the next table, from the old runs.

| Offset after each change | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0 ns | -7.4029 dBm | -10.2903 dBm | -7.0796 dBm |
| 10 ns | -7.3696 dBm | -10.2230 dBm | -7.0581 dBm |
| 20 ns | -7.3686 dBm | -10.2196 dBm | -7.0579 dBm |
| 50 ns | -7.3689 dBm | -10.2195 dBm | -7.0581 dBm |
| 100 ns | -7.3692 dBm | -10.2194 dBm | -7.0583 dBm |

The first level, read from 0.05 us to 0.5 us of start-up, stays within 0.0008 dB of its last read at tt and within 0.0002 dB at ss_cold. The steps now come every 0.55 us and each is read over one IF period after 50 ns, the first from 0.25 us, so the run ends at 4.05 us in place of 4.6 us. A settle of 50 ns leaves more than twice the 20 ns that the gain needs, at a cost of 30 ns a step over the least that would do.

The -4 dBm step stays. Without it the sweep would end at -6 dBm, where ff_hot has fallen 1.28 dB, so its 1 dB point at -7.06 dBm would lie only 1.06 dB below the end of the sweep. The first compression sweep failed in just this way, with ff_hot 0.03 dB short of the 1 dB fall at its last level, and the -4 dBm step was added to fix it, as the note "Compression sweep ended below the knee at ff_hot" records. The measurement refuses a sweep that ends before the gain falls 1 dB, so a later design whose knee rose above -6 dBm would fail the row rather than pass it. Dropping the step would therefore never hide a failure, but a design that gains linearity at the corners, which the -9 dBm stretch row asks for, would stop CI until the sweep was extended. Removing it would shorten the run by a further 0.55 us, about 24,000 time points at each corner. The figure does not depend on the step, since every corner's 1 dB point is interpolated between the -8 and -6 dBm steps, or below them.

## 5. Starvation bench

The starvation bench includes the same step source and reads its windows through the compression script's schedule, so it now stops at 1.85 us, after the -12 dBm step. Its least quad-half currents moved by less than 0.1 uA at tt and ss_cold.

## 6. Trials

Every run of this change is listed in the next table. The old runs are on commit 60216e3, the new conversion runs on commit 840a29d and the new compression and starvation runs on commit c965f51.

| Bench and corner | Window | Time points | Elapsed | Figure | Difference |
|---|---|---|---|---|---|
| conversion, tt | 1.5 us, old | 65,227 | 140 s | cg_db 13.7451 dB, if_hd_dbc -74.33 dBc | |
| conversion, tt | 0.75 us, new | 32,618 | 74 s | cg_db 13.7451 dB, if_hd_dbc -74.51 dBc | 0.0000 dB, -0.18 dB |
| conversion, ss_cold | 1.5 us, old | 65,701 | 143 s | cg_db 15.2584 dB, if_hd_dbc -72.01 dBc | |
| conversion, ss_cold | 0.75 us, new | 32,856 | 74 s | cg_db 15.2581 dB, if_hd_dbc -71.85 dBc | -0.0003 dB, +0.15 dB |
| compression, tt | 4.6 us, old | 202,279 | 426 s | icp1db_dbm -7.3692 dBm | |
| compression, tt | 4.05 us, new | 178,208 | 415 s | icp1db_dbm -7.3690 dBm | +0.0002 dB |
| compression, ss_cold | 4.6 us, old | 205,983 | 465 s | icp1db_dbm -10.2194 dBm | |
| compression, ss_cold | 4.05 us, new | 181,544 | 446 s | icp1db_dbm -10.2180 dBm | +0.0014 dB |
| compression, ff_hot | 4.6 us, old | 200,493 | 440 s | icp1db_dbm -7.0583 dBm | |
| compression, ff_hot | 4.05 us, new | 176,567 | 400 s | icp1db_dbm -7.0586 dBm | -0.0003 dB |
| starvation, tt | 2.2 us, old | 115,412 | 72 s | quad_least 0.33096, 0.05284, 0.00237 mA | |
| starvation, tt | 1.85 us, new | 97,244 | 53 s | quad_least 0.33095, 0.05283, 0.00237 mA | under 0.02 uA |
| starvation, ss_cold | 2.2 us, old | 121,399 | 77 s | quad_least 0.24274, 0.00663, 0.0000066 mA | |
| starvation, ss_cold | 1.85 us, new | 102,280 | 62 s | quad_least 0.24265, 0.00663, 0.0000066 mA | under 0.1 uA |

The time points fall by half for the conversion bench, by 12 % for the compression bench and by 16 % for the starvation bench. The elapsed seconds of the compression runs fell by only 3 to 9 %, because the cost of a time point varied from run to run on the shared machine, between 2.1 and 2.5 ms. The gain of every compression step agrees between the old and new runs to 0.0003 dB.

## 7. Not tried

The new windows were not run at ss_hot, ff_cold or the crossings, and the conversion bench was not run at ff_hot. No longer trial schedule was run, because every level had settled within 20 ns of the 100 ns that the old schedule allowed, and the first level was flat from 0.05 us. Settles shorter than 50 ns and a start-up shorter than 0.25 us were not run, nor was the compression sweep without its -4 dBm step. CPU seconds were not measured apart from the elapsed seconds above.

## 8. Second cut, after the first whole CI

The first whole CI of this change, on commit 9f703c7, took 125 CPU minutes, under the 130 of the issue, with little room. Since every read of section 3 had settled to 0.001 dB from 0.05 us, and the first compression level to 0.0008 dB from 0.05 us, both start-ups were cut further. The conversion bench now simulates 0.6 us and reads one IF period after 0.1 us. The compression bench reads its first level after 0.1 us, so each step comes 0.15 us earlier and the run ends at 3.9 us. The starvation bench, which shares the steps, now stops at 1.7 us. A read from 0.1 us still leaves twice the 0.05 us that section 3 found settled.

The runs of the second cut are given in the next table, against the decks of commit 9f703c7 (section 6). Each was one `signoff sim` at one corner, the conversion and compression runs side by side.

| Bench and corner | Window | Time points | Elapsed | Figure | Difference |
|---|---|---|---|---|---|
| conversion, tt | 0.75 us, first cut | 32,618 | 74 s | cg_db 13.7451 dB, if_hd_dbc -74.51 dBc | |
| conversion, tt | 0.6 us, second cut | 26,096 | 77 s | cg_db 13.7457 dB, if_hd_dbc -75.41 dBc | +0.0006 dB, -0.90 dB |
| compression, ss_cold | 4.05 us, first cut | 181,544 | 446 s | icp1db_dbm -10.2180 dBm | |
| compression, ss_cold | 3.9 us, second cut | 174,975 | 534 s | icp1db_dbm -10.2203 dBm | -0.0023 dB |
| starvation, tt | 1.85 us, first cut | 97,244 | 53 s | quad_least 0.33095, 0.05283, 0.00237 mA | |
| starvation, tt | 1.7 us, second cut | 89,815 | 66 s | quad_least 0.32972, 0.05283, 0.00237 mA | -1.23 uA at -30 dBm |

The gain moved by 0.0006 dB and the 1 dB point by 0.0023 dB, within the bounds of 0.02 and 0.05 dB. The harmonic moved by 0.9 dB, within the scatter of section 3. The elapsed seconds of the compression run rose although its time points fell by 3.6 %, since the cost of a time point on this machine varied from 2.5 to 3.1 ms between the two sessions. The least quad-half current at -30 dBm fell by 1.23 uA, 0.4 %, because the least of a window that starts at 0.1 us catches the end of the bias settle that the gain no longer shows. The row's limit is 0.1 mA against a least figure near 0.22 mA, so a read from 0.1 us errs on the safe side, and it was kept. The starvation run was made alone, after the other two. The whole CI of the second cut, which runs every bench at every corner, is the one that the README's run-time section gives.

## 9. Third cut, after the second whole CI

The second whole CI, on commit 17681bf, took 131.7 CPU minutes, over the 130 of the issue, although the benches were shorter than in the first. The time of a time point moved by 4 to 5 % between the CI runs on this machine, so a budget met by a few minutes is not met. The compression runs, five in signoff/ilmix.toml and one in signoff/crossings.toml, took 53.7 of those minutes, so the sweep was cut again in two ways.

The -4 dBm step, which section 4 kept, was dropped. The sweep now ends at -6 dBm, where every corner's gain has already fallen by more than 1 dB (1.28 dB at ff_hot, the corner of the highest 1 dB point), and every corner's 1 dB point is interpolated below -6 dBm as before. The records of the LO drive and the reference current in the datasheet's pins section put the 1 dB point between -13.1 and -7.0 dBm, also below the end of the sweep. A later design whose knee rose above -6 dBm would make the measurement stop with an error, as section 4 explains, so the cut hides no failure, but it would then need the step back. The architecture allows a small-signal level and at most six levels about the knee, and the sweep now has the small-signal level and five.

The settle after each change fell from 50 ns to 30 ns, which still leaves half as much again as the 20 ns that section 4 found every level to need. So a step is now 0.53 us, the first level is read from 0.1 us as before, and the run ends at 3.25 us in place of 3.9 us. The starvation bench now stops at 1.66 us.

The runs of the third cut are given in the next table against the second CI run, all at one corner each, with the three compression runs and the starvation run side by side.

| Bench and corner | Window | Time points | Elapsed | Figure | Difference |
|---|---|---|---|---|---|
| compression, tt | 3.9 us, CI of 17681bf | 171,663 | | icp1db_dbm -7.3712 dBm | |
| compression, tt | 3.25 us, third cut | 142,546 | 450 s | icp1db_dbm -7.37097 dBm | +0.0002 dB |
| compression, ss_cold | 3.9 us, CI of 17681bf | 174,975 | | icp1db_dbm -10.2203 dBm | |
| compression, ss_cold | 3.25 us, third cut | 145,178 | 464 s | icp1db_dbm -10.2201 dBm | +0.0002 dB |
| compression, ff_hot | 3.9 us, CI of 17681bf | 170,001 | | icp1db_dbm -7.06061 dBm | |
| compression, ff_hot | 3.25 us, third cut | 141,461 | 431 s | icp1db_dbm -7.06058 dBm | +0.00003 dB |
| starvation, ss_cold | 1.7 us, CI of 17681bf | 94,543 | | quad_least 0.242652, 0.00663442, 0.00000664 mA | |
| starvation, ss_cold | 1.66 us, third cut | 92,219 | 88 s | quad_least 0.24265, 0.0066344, 0.0000066441 mA | under 0.01 uA |

The 1 dB point moved by 0.0002 dB at most, and the gain of every remaining level agrees with the CI run to the printed digit of 0.001 dB. The compression runs have 17 % fewer time points. The elapsed seconds of the CI runs are not given, since they ran beside seven other simulations. The whole CI of commit 847fea1, with this cut, took 121.9 CPU minutes, and its five compression runs in signoff/ilmix.toml took 37.5 minutes against 43.9 in the run of 17681bf. Its 1 dB points were those of the table above at tt, ss_cold and ff_hot, -9.5027 dBm at ss_hot and -8.3441 dBm at ff_cold, against -9.5024 and -8.3457 dBm in the run of 15a091c.

## 10. Fourth cut, a 4 MHz IF

The compression and starvation benches now set their LO to 864.5 MHz, so that their IF is 4 MHz and one IF period reads a level in 0.25 us. A step lasts 0.28 us, and each later level is still read from 30 ns after its change. The first level is read from 0.15 us in place of 0.1 us, because over the shorter window the tail of the start-up weighs twice as much. The compression run now ends at 1.80 us in place of 3.25 us, and the starvation run at 0.96 us in place of 1.66 us. The note "Compression and starvation at a 4 MHz IF" records the trials that set this schedule, the figures before and after, and the move of the 1 dB point.
