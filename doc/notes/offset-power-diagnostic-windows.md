# Offset, power and diagnostic windows

## 1. Purpose

The offset and power benches each simulated 0.6 us and read over 173 LO periods after 0.4 us, and the diagnostic bench simulated 1.5 us and read after 0.5 us. Most of that time is settled circuit, and the offset row alone runs 30 extracted samples. This note records the trials that shortened the three decks. The bounds held were 0.05 mV on the offset of each sample, 0.01 mW on the supply power, and 2 mV on each margin and 0.1 % on each branch current of the diagnostic bench.

## 2. Runs

Every run was one `signoff sim` at one corner on this machine, with at most one other ngspice run beside it. The long runs used the decks of commit 60216e3. For the offset and power benches, trial .meas lines were added to those decks in the working tree, and were never committed. They read the mean over 43, 86 and 173 whole LO periods from 0.05, 0.08, 0.10, 0.15, 0.20 and 0.30 us, and over 43 periods from every 25 ns. The added lines change only what is read, not the transient. The short runs used the decks and post script of commit 3dde65d.

The offset runs were samples 1 to 4 at tt, whose offsets lie between -4.6 and 4.6 mV. The power run was at tt, the row's only corner. The diagnostic runs covered all eight corners of its configuration, and the windows of the long diagnostic runs were compared by reading each run's diagnostic.txt through the functions of the post script with other start and end times.

The offset and power logs give ngspice's elapsed seconds. The diagnostic deck runs from a .control block and prints none, so its times are the wall seconds of the whole `signoff sim` command, netlisting and post script included.

## 3. Offset

The mean of the differential IF over each trial window, less the mean over 173 periods from 0.4 us of the same run, is given in the next table.

| Start (us) | LO periods | Sample 1 (uV) | Sample 2 (uV) | Sample 3 (uV) | Sample 4 (uV) |
|---|---|---|---|---|---|
| 0.05 | 43 | -0.23 | -3.14 | -4.25 | +3.20 |
| 0.05 | 86 | -0.11 | -2.18 | -2.74 | +2.33 |
| 0.05 | 173 | -0.08 | -1.23 | -1.44 | +1.41 |
| 0.08 | 43 | -0.05 | -1.83 | -2.08 | +1.81 |
| 0.08 | 86 | -0.03 | -1.23 | -1.30 | +1.42 |
| 0.08 | 173 | -0.06 | -0.71 | -0.68 | +0.80 |
| 0.10 | 43 | +0.04 | -1.15 | -1.12 | +1.64 |
| 0.10 | 86 | -0.03 | -0.81 | -0.73 | +1.17 |
| 0.10 | 173 | -0.04 | -0.46 | -0.36 | +0.64 |
| 0.15 | 43 | -0.02 | -0.41 | -0.28 | +0.73 |
| 0.15 | 86 | -0.03 | -0.27 | -0.13 | +0.52 |
| 0.15 | 173 | -0.05 | -0.16 | -0.05 | +0.25 |
| 0.20 | 43 | -0.14 | -0.24 | -0.14 | +0.07 |
| 0.30 | 43 | +0.08 | +0.17 | +0.20 | +0.26 |

Every window is within 5 uV of the long read, a tenth of the bound. Over 43 periods from 0.10 us the difference reaches 1.64 uV, so the earlier reading of 1 uV holds on sample 1 only of these four. The windows of 43 periods from 25 ns differ by 8.1 uV at most, and from 0.2 us on they scatter within 0.41 uV about the long read. The settle error does not follow the sample's offset in sign or size.

The deck now simulates 0.15 us and reads 43 whole LO periods from 0.10 us. A start of 0.05 us would also hold, with 4.3 uV at most on these samples, and would save another third of the run. It was not taken, since only four samples were run, and the row's 30 samples, with a sigma of 4.45 mV, reach larger offsets than these. The new deck on the same samples is compared with the long one in the next table.

| Sample | Long offset (mV) | Long elapsed (s) | Short offset (mV) | Short elapsed (s) | Difference (uV) |
|---|---|---|---|---|---|
| 1 | 4.300811 | 57.5 | 4.300848 | 15.3 | +0.04 |
| 2 | -4.602441 | 58.4 | -4.603587 | 15.7 | -1.15 |
| 3 | 4.605205 | 53.3 | 4.604087 | 12.4 | -1.12 |
| 4 | 1.212315 | 52.5 | 1.213958 | 14.4 | +1.64 |

The short deck reproduces the trial window of the long run to the printed digit, so the shorter stop time does not change the time steps before it. The four samples took 221.7 s of ngspice time on the long deck and 57.8 s on the short one, 26 % of it.

## 4. Power

The mean supply current over each trial window, less that over 173 periods from 0.4 us (5.520159 mA, 18.2165 mW), is given in the next table with the power that it makes at 3.3 V.

| Start (us) | LO periods | Current (uA) | Power (uW) |
|---|---|---|---|
| 0.05 | 43 | -16.82 | +55.5 |
| 0.10 | 43 | -7.03 | +23.2 |
| 0.10 | 173 | -2.74 | +9.0 |
| 0.15 | 43 | -2.80 | +9.2 |
| 0.15 | 173 | -0.98 | +3.2 |
| 0.20 | 43 | -0.96 | +3.2 |
| 0.20 | 173 | -0.28 | +0.9 |
| 0.25 | 43 | -0.07 | +0.2 |
| 0.30 | 43 | -0.07 | +0.2 |
| 0.30 | 173 | -0.00 | +0.0 |

The supply current settles much more slowly than the differential offset, with a time constant of about 55 ns, so the offset's window would miss the power bound by a factor of two. The windows of 43 periods from 0.25 us onward scatter within 0.7 uW of the long read. The deck now simulates 0.3 us and reads 43 whole LO periods from 0.25 us. It gave 18.2167 mW against 18.2165 mW, 0.2 uW more, and took 30.3 s of ngspice time against 52.0 s.

## 5. Diagnostic

The largest move of any margin and of any branch current, over the eight corners, for a read window of one IF period (0.5 us) from each start, against the long read from 0.5 to 1.5 us, is given in the next table.

| Start (us) | End (us) | Largest margin move (mV) | Margin and corner | Largest current move (%) | Current and corner |
|---|---|---|---|---|---|
| 0.05 | 0.55 | -6.22 | LO buffer pair, ff_wcs_cold | +0.092 | bleed, ff_wcs_cold |
| 0.10 | 0.60 | -4.20 | LO buffer pair, ff_wcs_cold | +0.040 | quad half, ff_wcs_cold |
| 0.15 | 0.65 | -2.63 | bleed, ff_wcs_cold | +0.013 | bleed, ff_wcs_cold |
| 0.20 | 0.70 | -2.05 | bleed, ff_wcs_cold | -0.008 | quad half, ff_cold |
| 0.25 | 0.75 | -1.23 | LO buffer pair, ff_wcs_cold | +0.017 | quad half, ss_cold |
| 0.30 | 0.80 | -1.13 | LO buffer pair, ff_wcs_cold | -0.013 | quad half, ff_wcs_cold |
| 0.35 | 0.85 | -0.38 | LO buffer pair, ss_hot | -0.003 | bleed, ff_wcs_cold |
| 0.40 | 0.90 | -0.33 | bleed, ff_wcs_cold | +0.012 | quad half, ss_cold |

The margins bind, and the early windows read them low, since the LO buffer pair and the bleed sources are still settling. A window of one IF period from 0.5 us gives the least margins of the two periods to 1.5 us within 0.01 mV at tt and ss_cold, and within 0.05 mV at ss_bcs_hot, where the pair's least margin falls in the second period, so one beat holds the RF peaks that set them. The least start on a 50 ns step is 0.25 us. The bench now reads from 0.3 us to 0.8 us, which costs 0.05 us more a corner and leaves 0.9 mV to the bound in place of 0.8 mV at the worst corner.

The figures of the long and short decks at tt, at ss_cold (where the tail's margin is least) and at ss_bcs_hot (where the pair's margin is least) are given in the next table.

| Figure | tt long | tt short | ss_cold long | ss_cold short | ss_bcs_hot long | ss_bcs_hot short |
|---|---|---|---|---|---|---|
| Tail current (mA) | 3.07856 | 3.07849 | 3.02090 | 3.02084 | 3.08867 | 3.08862 |
| Bleed current a side (mA) | 0.69811 | 0.69809 | 0.68370 | 0.68368 | 0.69914 | 0.69913 |
| Quad-half current (mA) | 0.84137 | 0.84127 | 0.82712 | 0.82701 | 0.84533 | 0.84525 |
| Driven half's share | 0.58798 | 0.58798 | 0.58564 | 0.58562 | 0.59784 | 0.59784 |
| LO peak at a quad gate (V) | 0.57399 | 0.57398 | 0.62362 | 0.62361 | 0.49064 | 0.49063 |
| Tail margin (V) | 0.15291 | 0.15294 | 0.12988 | 0.12992 | 0.14478 | 0.14479 |
| Pair margin (V) | 0.19677 | 0.19677 | 0.23469 | 0.23477 | 0.11107 | 0.11111 |
| Bleed margin (V) | 1.42687 | 1.42669 | 1.19090 | 1.19061 | 1.17333 | 1.17322 |
| Follower sink margin (V) | 0.83359 | 0.83359 | 0.45978 | 0.45979 | 0.61402 | 0.61402 |
| LO buffer tail margin (V) | 0.50284 | 0.50287 | 0.49927 | 0.49934 | 0.41457 | 0.41458 |
| Quad margin at the LO crossing (V) | 0.93323 | 0.93323 | 0.59628 | 0.59608 | 0.75404 | 0.75396 |
| LO buffer pair margin at its crossing (V) | 1.21495 | 1.21420 | 0.88473 | 0.88388 | 1.04441 | 1.04380 |

The largest move of each figure over all eight corners is given in the next table.

| Figure | Largest move | Corner |
|---|---|---|
| Tail current | -0.003 % | ff_cold |
| Bleed current a side | -0.003 % | ff_wcs_cold |
| Quad-half current | -0.013 % | ff_wcs_cold |
| Driven half's share | -0.003 % | ss_cold |
| LO peak at a quad gate | -0.003 % | ss_hot |
| Tail margin | +0.05 mV | ss_hot |
| Pair margin | +0.11 mV | ss_hot |
| Bleed margin | -0.33 mV | ff_wcs_cold |
| Follower sink margin | +0.01 mV | ss_cold |
| LO buffer tail margin | +0.07 mV | ss_cold |
| Quad margin at the LO crossing | -0.22 mV | ss_hot |
| LO buffer pair margin at its crossing | -1.13 mV | ff_wcs_cold |

The short deck's figures equal those of the long run read over 0.3 to 0.8 us within 5e-8 of each figure. The time points and wall seconds of each run are given in the next table.

| Corner | Long points | Long seconds | Short points | Short seconds |
|---|---|---|---|---|
| tt | 76,186 | 44.5 | 40,627 | 26.2 |
| ss_cold | 79,974 | 49.1 | 42,662 | 28.3 |
| ss_hot | 72,666 | 42.4 | 38,749 | 25.6 |
| ff_cold | 79,742 | 51.4 | 42,521 | 29.3 |
| ff_hot | 70,207 | 41.8 | 37,451 | 27.8 |
| ss_bcs_hot | 68,291 | 40.0 | 36,417 | 20.6 |
| ff_wcs_cold | 81,881 | 55.3 | 43,675 | 29.2 |
| ss_bcs_cold | 77,351 | 52.0 | 41,248 | 27.4 |

The eight corners took 376.5 s on the long deck and 214.4 s on the short one. The long runs at ff_wcs_cold and ss_bcs_cold were first started from the working tree after its deck had been cut, and so ran the short deck. They were repeated on a copy of commit 60216e3, and the short runs at those corners were repeated on commit 3dde65d with the same figures.

## 6. CI time

The offset row's 30 samples fall from about 28 min to about 7 min of CPU at the elapsed times of section 3, the power row from 52 s to 30 s, and the diagnostic bench from 6.3 min to 3.6 min. The whole saving is about 24 min of CPU. `make offset-200` outside CI falls in the same proportion. No whole CI was run.

## 7. Not tried

In the first cut the offset was read on four samples only, none beyond 4.6 mV, and not on the 30 samples of the row, which section 8 then ran. The power was read at tt alone, its row's only corner. A diagnostic window shorter than one IF period was not tried, since the least margins fall at the RF peaks within a beat. The starvation, conversion and compression benches were not touched. The step bound of 23 ps was kept in all three decks.

## 8. Second cut of the offset bench

The first whole CI of this change, on commit 9f703c7, took 125 CPU minutes against the 130 of the issue, so the offset start of 50 ns that section 3 had left untaken was tried on all 30 samples of the row. Two trial .meas lines, never committed, read the mean over 43 LO periods from 50 ns beside the bench's own read from 0.1 us, in one `signoff sim` of the offset bench at tt with its 30 samples on six cores. The two reads differed by 7.1 uV at most, on sample 30, whose offset is 9.2 mV, and by 2.7 uV in the mean of their magnitudes. Sample 29, the largest at 10.0 mV, moved by 1.6 uV. The difference does not follow the sample's offset, as in section 3.

The deck now simulates 0.1 us and reads 43 whole LO periods from 50 ns. Its run on the same 30 samples gave each sample's early read of the trial to the printed digit. The figures of the two runs are given in the next table.

| Deck | Time points a sample | Seconds of the 30 samples | 3 sigma of 30 samples | Largest move of a sample |
|---|---|---|---|---|
| 0.15 us, read from 0.1 us | 6,531 | 580 | 13.9624 mV | |
| 0.1 us, read from 50 ns | 4,357 | 475 | 13.9678 mV | 7.1 uV |

The seconds are those of each sample's log, from creation to last write, with six samples running at once. The time points fell by a third but the seconds by 18 %, since each sample spends about 8 s loading the models and finding its operating point before the transient. The saving is about 1.8 CPU minutes in CI. A start below 50 ns was not tried, since the settle of section 3 from 25 ns reached 8.1 uV on four samples.
