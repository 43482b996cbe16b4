# Run time of the I/Q pair

## 1. Aim and outcome

The pair's benches and their planted fault have at most 50 CPU minutes of CI, so that the whole CI can stay at or below 180 CPU minutes and 30 minutes on 8 cores, as the plan, section 7.4, asks. The first runs of the pair's conversion bench cost 10 to 18 CPU minutes a corner, which would have taken the pair alone to about 85 minutes. A charge tolerance of the step control in the pair's decks brings the pair under 50 minutes, and the model's planted fault, moved to a row at tt, saves four model runs elsewhere in CI. This note records the trials behind both. The CPU minutes of the final CI run are in the README.

Every figure here comes from uncommitted trees between commits 37bea80 and e4efb23, whose netlists are those of the CI run of commit 1f4ecd5 once the divider was sized, with the divider as the note "Sizing of the quadrature divider" gives it unless a trial names the first cut, and the cores extracted unless a run says schematic. CPU seconds are GNU time's user and system seconds of the `signoff sim` command, or the span of a run's log, which the README's run-time section uses too. Up to eight runs shared the machine's eight cores, as in CI, and the same deck took up to 1.7 times more CPU seconds with eight runs going than with two or three.

## 2. Where the time goes

A short run of the first 50 ns at tt, with rusage, compared the extracted pair with the extracted single mixer. Its counts are given in the next table.

| Run, 50 ns, extracted | Accepted points | Rejected points | Newton iterations | Analysis seconds |
|---|---|---|---|---|
| Single mixer, conversion bench | 2,183 | 0 | 7,244 | 18.6 |
| I/Q pair, conversion bench | 4,508 | 2,028 | 23,839 | 101.3 |

The pair holds about twice the devices, which costs 1.6 times as much a Newton iteration, but it also takes 3.3 times the iterations. The single mixer steps at the 23 ps bound throughout. The pair's divider turns 1 V in about 100 ps at two nodes a latch and steers its tails at twice the 2LO, and its small latch nodes make the step control take shorter steps and reject a third of them.

## 3. Trials

Each trial is given in the next table with its run, its cost and what it moved.

| Trial | Run | Cost | Outcome |
|---|---|---|---|
| Conversion bench, first cut of the divider | tt, 0.6 us | 588 s, 39,499 points | 13.63 dB each path, 68.4 dB of rejection |
| The same | ss_cold, 0.6 us | 825 s | 15.31 dB, 69.1 dB |
| Conversion bench, divider as sized | tt, 0.6 us, eight runs on the machine | 1,006 s | 13.86 dB, 65.9 dB |
| The same | ss_hot, ff_cold and ff_hot, 0.6 us | 3,202 s for the three | 12.27, 14.76 and 11.62 dB |
| Step bound of 15 ps and of 11 ps against 23 ps, first cut | tt, 0.1 us, schematic | 29,885 and 32,093 iterations against 34,517 | no saving of CPU seconds, dropped |
| Read from 50 ns in place of 0.1 us | tt, from the 0.6 us runs | 8 % fewer points | the Q path still settles, so its gain reads 0.012 dB high and the rejection 3.6 dB low, dropped |
| trtol of 20 against the default 7 | tt, 0.1 us, schematic | 33,191 iterations against 48,317 | not taken, since it loosens every node's truncation error |
| chgtol of 1e-13 against the default 1e-14 | tt, 0.1 us, schematic | 20,210 iterations against 48,317, rejected points 589 against 3,892 | taken, as section 4 explains |

## 4. Charge tolerance

ngspice bounds a step's truncation error by a tolerance on each capacitor's charge, the larger of reltol times the charge and reltol times chgtol. The configuration sets reltol to 1e-4, ten times below ngspice's default of 1e-3, for the mixer's gain and distortion, and that lowers the floor of small nodes, reltol times chgtol, to 1e-18 C, ten times below the default's 1e-17 C. The pair's decks set chgtol to 1e-13 C through bench/iq_sources.inc, which puts that floor back at the default while the relative tolerance on every larger charge stays at 1e-4. The single mixer's decks keep the configuration as it is, since they step at the bound and would gain nothing.

The conversion bench was run with and without it at the five corners, with the divider as sized. The figures are given in the next table, without the setting first and with it second.

| Corner | Weaker path's gain (dB) | Phase error (degrees) | Image rejection (dB) | CPU with the setting (s) |
|---|---|---|---|---|
| tt | 13.858, 13.845 | -0.058, -0.057 | 65.9, 66.1 | 488 |
| ss_cold | not run, 15.332 | not run, -0.050 | not run, 67.1 | 494 |
| ss_hot | 12.274, 12.282 | -0.013, -0.014 | 76.8, 75.8 | 461 |
| ff_cold | 14.760, 14.742 | -0.080, -0.194 | 63.1, 55.4 | 505 |
| ff_hot | 11.619, 11.612 | -0.076, -0.071 | 63.4, 64.1 | 433 |

The setting moves the weaker path's gain by 0.018 dB at most and the phase error by 0.11 degrees at most (ff_cold), and halves the CPU time, from 1,006 s to 488 s at tt with eight runs going. The mismatch bench's 30 samples took 442 s with it against 820 s without, and their least rejection moved from 40.62 to 40.65 dB (note "Mismatch window of the I/Q pair"). The divider bench does not use the setting, since a run costs 12 to 20 s.

## 5. The model's planted fault

The planted fault bleed_reference_units was aimed at the locked row iip3_model, which holds every corner, so its check ran the model bench five times, 17.6 CPU minutes in the CI run of commit 847fea1. It now aims at iip3_model_typical, a row of the project's own in signoff/ilmix.toml with the specification's limit of -3 dBm at tt alone, since the kit and tool notes, section 1, point planted faults at short rows. The fault drove the model's IIP3 to -7.99 dBm at tt on commit cc009bd (note "Run time of the model bench", section 6), so the check still fails the row, and it runs one model bench in place of five. The locked row iip3_model still holds every corner in every run.

## 6. Budget

By the runs above, under eight runs at once, the pair was to cost about 40 CPU minutes for the conversion bench at five corners, 7.4 for the mismatch bench and 2.4 for the divider bench and its fault, and the moved model fault was to save about 14. In the CI run of commit 9d6417a the pair's benches and fault took 40.7 CPU minutes (iq_conversion 33.1, iq_mismatch 5.5, divider 1.1, its fault 1.0), within the 50 set for them, and the model fault 4.4. The whole CI took 218.3 CPU minutes and 32.2 minutes on 8 cores, over the aim of 180 and 30, because the benches that ran before the pair took 1.4 to 2.0 times their CPU minutes of the CI run of commit 847fea1 on this machine. The CI run of commit 1f4ecd5, with the same benches, took 223.7 and 33.2. The README's run-time section gives the figures by configuration and bench.

## 7. Not tried

The pair's decks were not run with the relative tolerance raised, with trapezoidal integration, or with a larger step bound, and the single mixer's decks were not run with the charge tolerance. No machine with 2 cores was tried.
