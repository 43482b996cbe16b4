# Compression and starvation at a 4 MHz IF

## 1. Purpose

The CI run of commit 9d6417a took 218.3 CPU minutes against an aim of 180. The compression bench took 63.2 of them at five corners with the core extracted, the crossings configuration ran it once more for 15.2, and the starvation bench took 15.3 at eight corners on the schematic. Each of these benches stepped the RF level every 0.53 us and read each level over one period of the 2 MHz IF. At a 4 MHz IF one period lasts 0.25 us, so each step can be about half as long. This note records the trials that set the new schedule, the figures before and after, and why the 1 dB point moves by a few hundredths of a dB.

## 2. Schedule

The two stepped benches, and the I/Q pair's compression record, now lower the LO by 2 MHz and keep the RF at 868.5 MHz, inside the band. bench/sources.inc takes the LO frequency as the parameter lo_frequency, 866.5 MHz by default, and the stepped decks set it to 864.5 MHz after the include, since the last .param wins. The pair's deck sets lo2_frequency to 1729 MHz in the same way. The levels stay -30, -15, -12, -10, -8 and -6 dBm. The old and new schedules are given in the next table.

| Item | Old | New |
|---|---|---|
| LO | 866.5 MHz | 864.5 MHz |
| IF and read window | 2 MHz, 0.5 us | 4 MHz, 0.25 us |
| Step | 0.53 us | 0.28 us |
| Read of each later level | from 30 ns after its change | from 30 ns after its change |
| Read of the first level | from 0.1 us | from 0.15 us |
| Compression run | 3.25 us | 1.80 us |
| Starvation run | 1.66 us | 0.96 us |

## 3. Method

Every run was one `signoff sim` at one corner, with the core extracted for the compression bench (`signoff sim signoff/ilmix.toml compression --corner CORNER`) and on the schematic for the starvation bench (`signoff sim signoff/margins.toml starvation --corner CORNER`), as CI runs them. The runs before are on commit 45d7f86 and the runs after on commit 45d7f86 with the change of this note. The trial runs used the new LO with the old steps of 0.53 us, on the same tree, so that each level holds twice as long as the new schedule needs and can be read from any offset. CPU seconds are GNU time's user and system seconds of the `signoff sim` command, and the time points are the data rows of each run's table. At most two runs went at once, on a machine that other sessions shared, so a run's CPU seconds vary by up to 15 % with the load, and the time points are the fairer measure.

## 4. Settling at 4 MHz

The gain of each later level was read over one period of the 4 MHz IF from several offsets after its change, and compared with the read that ends where the level ends, 0.28 us after the change. The largest difference over the five later levels is given in the next table.

| Offset after the change | tt | ss_cold |
|---|---|---|
| 0 ns | 0.173 dB | 0.193 dB |
| 10 ns | 0.0075 dB | 0.0128 dB |
| 20 ns | 0.0006 dB | 0.0013 dB |
| 30 ns | 0.0004 dB | 0.0008 dB |
| 50 ns | 0.0002 dB | 0.0003 dB |

A read from 30 ns stays within 0.0008 dB, against 0.0006 dB at the 2 MHz IF (note "Shorter windows of the conversion, compression and starvation benches", section 4), so the settle of 30 ns stays. The largest difference at ss_cold is that of the -6 dBm level, which only the 1 dB points between -8 and -6 dBm, those of tt and ff_hot, use.

The first level also covers the start-up. Its gain read from several starts is given in the next table against the read from 0.35 us to 0.6 us.

| Start | tt | ss_cold |
|---|---|---|
| 0.05 us | +0.0035 dB | +0.0025 dB |
| 0.10 us | +0.0023 dB | +0.0013 dB |
| 0.15 us | +0.0004 dB | -0.0001 dB |
| 0.20 us | +0.0003 dB | -0.0001 dB |

The start-up leaves a tail of about 0.003 dB that ends near 0.15 us. Over the old window of 0.5 us it weighed half as much as over the new one. A first read from 0.1 us would have put the -30 dBm gain 0.0023 dB high at tt and the 1 dB point 0.007 dB low, so the first read now starts at 0.15 us, at a cost of 0.05 us a run.

The runs after agree with the late reads of the trials. Every level's gain at tt and at ss_cold is within 0.0004 dB of the trial's read that ends with its level.

## 5. Figures and CPU seconds

The runs before and after are given in the next table.

| Bench and corner | Run | Time points | CPU seconds | Figure |
|---|---|---|---|---|
| compression, tt | before, 2 MHz, 3.25 us | 142,546 | 797 | icp1db_dbm -7.3710 dBm |
| compression, tt | after, 4 MHz, 1.80 us | 78,904 | 417 | icp1db_dbm -7.3772 dBm |
| compression, ss_cold | before, 2 MHz, 3.25 us | 145,178 | 850 | icp1db_dbm -10.2201 dBm |
| compression, ss_cold | after, 4 MHz, 1.80 us | 80,325 | 429 | icp1db_dbm -10.2587 dBm |
| starvation, tt | before, 2 MHz, 1.66 us | 87,600 | 94 | quad_least 0.32972, 0.05283, 0.0023748 mA |
| starvation, tt | after, 4 MHz, 0.96 us | 50,469 | 66 | quad_least 0.32977, 0.05330, 0.0024113 mA |
| starvation, ss_cold | before, 2 MHz, 1.66 us | 92,219 | 100 | quad_least 0.24265, 0.0066344, 0.0000066 mA |
| starvation, ss_cold | after, 4 MHz, 0.96 us | 53,078 | 68 | quad_least 0.24290, 0.0065804, 0.0000068 mA |

The figures before equal those of the CI run of commit 9d6417a to the printed digits. After the change, the conversion and model benches, which take the LO at its default from bench/sources.inc, gave the CI run's figures at tt to the printed digits as well (cg_db 13.7457 dB, iip3_dbm 4.98354 dBm). The compression runs have 55 % of the time points and took 50 to 52 % of the CPU seconds. The starvation runs have 58 % of the time points and took 68 to 70 % of the CPU seconds, because, by the two runs of each corner, 24 to 27 s of a schematic run do not scale with its transient. The least quad-half current at -30 dBm, the only judged level, rose by 0.05 uA at tt and 0.25 uA at ss_cold, 0.1 % of the figure, against a limit of 0.1 mA. The least of a window moves by that much with where the window falls, and the trial's windows of one 4 MHz period over the first level read 0.24272 to 0.24310 mA at ss_cold from different starts.

Two more compression runs after the change are given in the next table against the CI run of commit 9d6417a, ff_hot with the highest 1 dB point and the crossing of fast MOS with slow passives, cold, at 3.0 V (`signoff sim signoff/crossings.toml compression --corner ff_wcs_cold`).

| Corner | CI of 9d6417a, 2 MHz | After, 4 MHz | Move | CPU seconds after |
|---|---|---|---|---|
| ff_hot | -7.0606 dBm | -7.0602 dBm | +0.0004 dB | 335 |
| ff_wcs_cold | -10.8238 dBm | -10.8586 dBm | -0.035 dB | 379 |

At ff_hot the gain still falls 1.285 dB by -6 dBm, against 1.285 dB at 2 MHz, so the sweep's end keeps its margin above the highest 1 dB point. If the compression runs of CI shrink as these did, the six of them would take about 40 CPU minutes in place of 78.4, and the eight starvation runs about 10.6 in place of 15.3, which would bring the whole CI near 175 CPU minutes. These are estimates from single runs and were not run in CI.

## 6. The move of the 1 dB point

At 4 MHz the gain at every level is lower by 0.016 to 0.020 dB at tt and by 0.023 to 0.032 dB at ss_cold. The part common to every level is the pole of the quad's loads against the IF filter caps, near 57 MHz at tt and lower at ss_cold with its slow resistors, which takes 0.005 dB at 2 MHz and 0.021 dB at 4 MHz at tt. It cancels in the 1 dB point, which is referred to the gain at -30 dBm. The point moves by the part that grows with the level. The gain of each level relative to its -30 dBm gain, at 4 MHz less at 2 MHz, is given in the next table for the runs before and after.

| Level | tt | ss_cold |
|---|---|---|
| -15 dBm | +0.0002 dB | -0.0021 dB |
| -12 dBm | -0.0001 dB | -0.0056 dB |
| -10 dBm | -0.0001 dB | -0.0086 dB |
| -8 dBm | -0.0010 dB | -0.0078 dB |
| -6 dBm | -0.0034 dB | -0.0028 dB |

The 1 dB point of ss_cold lies between the -12 and -10 dBm levels, where the gain falls only 0.21 dB for each dB of input, so a shift of 0.008 dB there moves the point by 0.039 dB, to -10.2587 dBm. The point of tt lies between -8 and -6 dBm, where the shift is 0.001 to 0.003 dB and the gain falls 0.28 dB a dB, so it moves 0.006 dB. The point of ff_wcs_cold lies between -12 and -10 dBm as that of ss_cold does, and moved 0.035 dB.

The shift does not come from the load pole. It was traced with compression runs on the schematic at ss_cold, each at 2 MHz and at 4 MHz with the old steps of 0.53 us and read from the end of each level, on copies of the trial tree with one change each. They are given in the next table.

| Change | 1 dB point at 2 MHz | 1 dB point at 4 MHz | Move | Shift at -10 dBm | Shift at -6 dBm |
|---|---|---|---|---|---|
| none | -10.0546 dBm | -10.0860 dBm | -0.031 dB | -0.0067 dB | +0.0016 dB |
| RF at 870.5 MHz with the LO at 866.5 MHz | | -10.0859 dBm | -0.031 dB | -0.0067 dB | +0.0021 dB |
| IF filter caps doubled to 4 pF | -10.0587 dBm | -10.0892 dBm | -0.031 dB | -0.0065 dB | +0.0077 dB |
| IF pin loads of 2 pF removed | -10.0640 dBm | -10.0955 dBm | -0.032 dB | -0.0068 dB | +0.0013 dB |
| RF gate bias resistors 2 kohm in place of 20 kohm | -9.9265 dBm | -9.9458 dBm | -0.019 dB | -0.0066 dB | +0.0009 dB |
| quad gate bias resistors 1 kohm in place of 10 kohm | -9.4212 dBm | -9.4133 dBm | +0.008 dB | +0.0020 dB | +0.0106 dB |
| none, at 8 MHz with the LO at 860.5 MHz | | -10.1172 dBm at 8 MHz | -0.063 dB | -0.0134 dB | +0.0120 dB |

The shift follows the IF and not the LO, since raising the RF gives the same figures as lowering the LO. Doubling the IF filter caps, which halves the load pole, leaves the shift at -10 dBm as it was and raises only that at -6 dBm. The 2 pF loads of the IF pins play no part. The RF gate's bias network plays no part either, and its 1 dB point moves less only because it lies between -10 and -8 dBm, where the gain curve is steeper. The quad's gate bias network, 10 kohm from vb_lo with the 1.35 pF coupling of the LO buffer, a pole near 12 MHz, carries most of the shift. With 1 kohm there, which moves that pole above 100 MHz, the shift turns positive at every level and the 1 dB point rises 0.008 dB at 4 MHz. That resistor also loads the LO and lowers the gain by 0.25 dB, so the run isolates the network's part in the shift and is no design change. A likely path is the quad's gate charge, which under a large RF depends on the phase of the RF against the LO. That phase turns at the IF, so the gate bias node carries a ripple at the IF and its harmonics. Its pole near 12 MHz lies not far above the IF and its second harmonic, 4 and 8 MHz at the 4 MHz IF, so the quad's gate level follows that ripple less closely at 4 MHz than at 2 MHz, and less again at 8 MHz. How the ripple sets the sign of the shift was not traced further. The positive shift that remains at the top levels with the quad's gate network fast, and the rise at -6 dBm with the caps doubled, fit what the load pole itself gives, since a smaller IF swing at the drains leaves the quad more headroom.

So the 4 MHz bench reads the 1 dB point of the cold corners about 0.04 dB lower than the 2 MHz bench did, and 0.06 dB lower at 8 MHz. The receiver's own IF lies far below both, where by this reading the quad's gate network follows the ripple fully, as it nearly does at 2 MHz. The 2 MHz figure is then the nearer one, and the 4 MHz figure errs by a few hundredths of a dB toward the limit. The least figure, that of ss_cold, keeps 1.74 dB above the specification's -12 dBm. The model's compression is computed at the 2 MHz IF, so its difference from the compression row at ss_cold grows by about 0.04 dB.

## 7. The I/Q pair

bench/iq_compression.sp includes the same step source, so it moved with the single mixer's benches, with the 2LO at 1729 MHz. It is a record outside CI, listed in bench/records.toml, and its records in the datasheet, section 11.6, were made at the 2 MHz IF on the tree of commit e4efb23. One run after the change at ss_cold, with both cores extracted (`signoff sim bench/records.toml iq_compression --corner ss_cold`), is given in the next table against that record.

| Figure | Record, 2 MHz, 3.25 us | After, 4 MHz, 1.80 us |
|---|---|---|
| 1 dB point, I path | -10.47 dBm | -10.5276 dBm |
| 1 dB point, Q path | -10.48 dBm | -10.5478 dBm |
| Gain at -30 dBm, I path | 15.33 dB | 15.3095 dB |
| Sign of I + jQ | +1 | +1 |
| CPU seconds, by the log's span | 1,768 | 927 |

Each path's 1 dB point moved 0.06 to 0.07 dB lower, a little more than the single mixer's 0.039 dB at the same corner, and the sign stays +1. The pair's move was not traced further.

## 8. Not tried

The new schedule was run at tt, ss_cold, ff_hot and ff_wcs_cold for the compression bench, at tt and ss_cold for the starvation bench and at ss_cold for the pair's compression, and not at the other corners and crossings. A settle shorter than 30 ns and a first read earlier than 0.15 us were not run, and nor was any IF above 4 MHz as a schedule, since the 8 MHz trial moved the 1 dB point twice as far. The quad's gate bias network was not changed in the design, because the move it causes is toward the limit and small against the margin.
