# Mismatch window of the I/Q pair

## 1. Purpose

The row iq_image_rejection_mismatch holds the image rejection of the I/Q pair at or above 30 dB for every one of 30 mismatch samples at tt. The plan (section 7.4) gives its bench 15 CPU minutes for the 30 samples, with the cores on the schematic and an IF between 2 and 20 MHz. This note records the IF chosen, the settle measured, the read window, the CPU time and the spread of the 30 samples.

## 2. Bench

The iq_mismatch bench runs the whole pair from its operating point, with no seed on the divider. Its cores are ilmix_core_leaf, the core built from its leaf cells on the schematic with 30 fF of estimated wiring on each quad-source node, inside ilmix_iq_leaf, a copy of ilmix_iq that a test holds equal to the product netlist except for those two names. The 2LO is 1733 MHz at -3 dBm a side, so the LO is 866.5 MHz, and the RF is -30 dBm available at the LO plus the IF.

The post script prints each path's gain (cg_i_db, cg_q_db), the weaker one, the gain imbalance of Q over I, the phase error of Q against a lag of 90 degrees, the image rejection of I + jQ, its sign, and the least differential swing of the divider's master and slave in any LO period from 10 ns to the end of the read. It refuses a sample, and so gives the row no figure for it, when either swing falls below 0.44 V, the LO buffer's need (the plan, section 7.3). A sample whose divider has not started, or started too late for the paths to settle before the read, therefore fails the row and never passes it.

## 3. Runs

Every run was one `signoff sim` at tt on an uncommitted tree on top of commit 37bea80, with at most two of its own ngspice runs at once beside two to three runs of other work. The divider changed during the work. The first cut has tails of 28 units (1.4 mA) and loads of 0.5 kohm, and gives about 0.61 V differential peak at the master under mismatch. The second cut has tails of 44 units (2.2 mA), loads of 437 ohm and a hold pair three times the track pair, and gives about 0.95 V. Each table names the cut that it ran. The 30 samples were run on both cuts, and the figures of section 7 are those of the second cut. The CPU seconds are GNU time's user and system seconds of the whole `signoff sim` command.

## 4. IF

The IF is 17.33 MHz, a fiftieth of the LO, so the RF is 883.83 MHz. One IF period then holds exactly 50 LO periods, 100 2LO periods and 51 RF periods, so no feedthrough of the LO, the 2LO or the RF leaks into the read of the IF, and the RF tone is read over the same window. A high IF keeps the window short. Of the IFs that divide the LO a whole number of times, 17.33 MHz is the highest below 20 MHz whose RF ngspice prints exactly in its six digits, and the post script takes both frequencies from that print.

The IF filter of each path has its pole near 57 MHz, so at 17.33 MHz a mismatch of that pole between the paths enters the phase about eight times more than at 2 MHz. Samples 1 to 4 were therefore run on the first cut at both IFs, at 2 MHz over one IF period after 0.1 us, as the conversion bench reads, and at 17.33 MHz over one IF period after 30 ns. Their figures are given in the next table.

| Sample | Rejection at 2 MHz (dB) | Rejection at 17.33 MHz (dB) | Gain imbalance at 2 MHz (dB) | Gain imbalance at 17.33 MHz (dB) | Phase error at 2 MHz (degrees) | Phase error at 17.33 MHz (degrees) |
|---|---|---|---|---|---|---|
| 1 | 44.12 | 43.99 | +0.057 | +0.058 | -0.61 | -0.61 |
| 2 | 47.45 | 47.06 | -0.018 | -0.013 | +0.47 | +0.50 |
| 3 | 46.45 | 46.99 | -0.046 | -0.040 | -0.45 | -0.44 |
| 4 | 41.06 | 40.50 | -0.035 | -0.031 | +0.99 | +1.06 |

The two IFs agree within 0.6 dB of rejection, 0.006 dB of gain imbalance and 0.07 degrees of phase, so the higher IF reads the same mismatch. Each path's gain is about 0.37 dB lower at 17.33 MHz (13.46 against 13.83 dB on sample 1), the loss of the IF pole, which the row does not judge. The runs at 2 MHz took 120 to 133 s of ngspice time each, about five times a sample of the bench.

## 5. Settle

Samples 1 to 4 were run to 0.3 us (samples 1 and 2) and 0.2 us on the first cut, and to 0.2 us on the second. Under mismatch the divider of every one of them started by itself. On the first cut both outputs swung 0.44 V or more from the fourth LO period at the latest, 4.6 ns, and on the second cut from the second LO period, 2.3 ns.

The figures over one IF period were read from every 5 ns. They move with a ripple of half an IF period, from the slow settle of each pair's RF gate bias (20 kohm and 3 pF, 64 ns), which changes both gains by about 0.01 dB over a window. The figures of the second cut read from 10, 15, 20 and 30 ns, and the range of those read from 60 to 140 ns, are given in the next table as rejection in dB, gain imbalance in dB and phase error in degrees.

| Sample | From 10 ns | From 15 ns | From 20 ns | From 30 ns | Rejection, 60 to 140 ns | Gain imbalance, 60 to 140 ns | Phase error, 60 to 140 ns |
|---|---|---|---|---|---|---|---|
| 1 | 43.46, +0.007, -0.77 | 46.95, +0.018, -0.50 | 48.21, +0.027, -0.41 | 47.56, +0.040, -0.40 | 47.19 to 47.95 | +0.035 to +0.042 | -0.43 to -0.38 |
| 2 | 50.19, -0.046, +0.18 | 48.89, -0.033, +0.35 | 48.41, -0.023, +0.41 | 49.42, -0.013, +0.38 | 48.57 to 49.40 | -0.021 to -0.016 | +0.37 to +0.41 |
| 3 | 45.04, -0.063, -0.49 | 47.93, -0.042, -0.37 | 48.65, -0.033, -0.36 | 47.68, -0.030, -0.43 | 47.58 to 48.29 | -0.041 to -0.036 | -0.40 to -0.36 |
| 4 | 42.52, -0.054, +0.78 | 40.71, -0.037, +1.03 | 40.34, -0.027, +1.09 | 40.62, -0.018, +1.06 | 40.29 to 40.63 | -0.026 to -0.021 | +1.05 to +1.10 |

From 20 ns every figure lies within 0.4 dB of rejection, 0.01 dB of gain imbalance and 0.05 degrees of phase of its later range, and from 30 ns within 0.05 dB, 0.006 dB and 0.03 degrees. On the first cut every figure from 30 ns lay within 0.41 dB, 0.003 dB and 0.02 degrees of its range from 60 to 140 ns. The read starts at 30 ns, and the divider must swing from 10 ns, 20 ns before it.

## 6. Window and CPU time

The bench reads one IF period, 57.70 ns, from 30 ns, and its transient stops at 87.71 ns, 7 ps past the window. A sample of the second cut writes about 8,200 time points. The window read from the bench's own short run equals, to the printed digits, that read at 30 ns from the long runs of section 5 (47.56 and 49.42 dB on samples 1 and 2), so the early stop does not change the steps before it.

The 30 samples of the second cut took 820.0 CPU seconds, 13.7 CPU minutes, against the 15 of the plan, and the spans of their logs add to 13.6 minutes. Those of the first cut took 739.8 CPU seconds, 12.3 minutes. A sample took 23 to 37 s on the second cut. The margin is 9 %, within the 4 to 14 % by which the same decks have moved between CI runs. A start at 20 ns would save about a tenth of the CPU time and read the rejection up to 0.4 dB from its settled value, and it was not taken.

## 7. The 30 samples

The figures of the 30 samples on the second cut are given in the next table. The swings are the least differential peak in any LO period from 10 ns to the end of the read, and the start is the number, counted from 1, of the first LO period in which both outputs swing 0.44 V or more.

| Sample | Rejection (dB) | Gain imbalance (dB) | Phase error (degrees) | Sign | I gain (dB) | Q gain (dB) | Master swing (V) | Slave swing (V) | Start (LO periods) |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 47.56 | +0.040 | -0.40 | +1 | 13.68 | 13.72 | 0.969 | 0.971 | 2 |
| 2 | 49.42 | -0.013 | +0.38 | +1 | 13.67 | 13.66 | 0.949 | 0.954 | 2 |
| 3 | 47.68 | -0.030 | -0.43 | +1 | 13.63 | 13.60 | 0.938 | 0.930 | 2 |
| 4 | 40.62 | -0.018 | +1.06 | +1 | 13.65 | 13.63 | 0.933 | 0.939 | 2 |
| 5 | 52.08 | -0.026 | +0.23 | +1 | 13.64 | 13.62 | 0.947 | 0.948 | 1 |
| 6 | 45.96 | -0.009 | +0.57 | +1 | 13.54 | 13.53 | 0.925 | 0.927 | 1 |
| 7 | 49.93 | +0.022 | -0.33 | +1 | 13.64 | 13.66 | 0.952 | 0.948 | 2 |
| 8 | 50.92 | -0.036 | +0.23 | +1 | 13.62 | 13.59 | 0.933 | 0.939 | 2 |
| 9 | 42.88 | +0.039 | -0.78 | +1 | 13.62 | 13.66 | 0.941 | 0.930 | 2 |
| 10 | 58.31 | -0.021 | -0.00 | +1 | 13.63 | 13.61 | 0.937 | 0.943 | 2 |
| 11 | 52.85 | -0.015 | -0.24 | +1 | 13.66 | 13.64 | 0.955 | 0.960 | 1 |
| 12 | 53.41 | -0.027 | -0.17 | +1 | 13.66 | 13.63 | 0.948 | 0.946 | 2 |
| 13 | 60.37 | +0.011 | +0.08 | +1 | 13.59 | 13.60 | 0.923 | 0.924 | 1 |
| 14 | 55.86 | -0.009 | -0.17 | +1 | 13.69 | 13.68 | 0.942 | 0.943 | 2 |
| 15 | 48.11 | -0.057 | -0.24 | +1 | 13.65 | 13.59 | 0.941 | 0.942 | 2 |
| 16 | 59.20 | +0.018 | +0.04 | +1 | 13.60 | 13.62 | 0.937 | 0.940 | 2 |
| 17 | 46.86 | +0.055 | -0.38 | +1 | 13.58 | 13.64 | 0.934 | 0.930 | 1 |
| 18 | 50.20 | -0.006 | -0.35 | +1 | 13.69 | 13.69 | 0.959 | 0.959 | 1 |
| 19 | 48.64 | -0.005 | +0.42 | +1 | 13.65 | 13.64 | 0.946 | 0.950 | 2 |
| 20 | 55.71 | -0.028 | +0.05 | +1 | 13.59 | 13.56 | 0.928 | 0.925 | 2 |
| 21 | 41.54 | +0.033 | -0.93 | +1 | 13.68 | 13.71 | 0.950 | 0.940 | 1 |
| 22 | 44.65 | +0.035 | -0.63 | +1 | 13.68 | 13.71 | 0.952 | 0.946 | 2 |
| 23 | 44.81 | -0.036 | +0.61 | +1 | 13.61 | 13.57 | 0.918 | 0.921 | 2 |
| 24 | 47.61 | -0.011 | -0.47 | +1 | 13.69 | 13.68 | 0.964 | 0.957 | 2 |
| 25 | 46.51 | -0.039 | -0.48 | +1 | 13.74 | 13.70 | 0.976 | 0.968 | 1 |
| 26 | 52.60 | -0.033 | -0.16 | +1 | 13.77 | 13.74 | 0.983 | 0.988 | 2 |
| 27 | 50.30 | -0.011 | +0.34 | +1 | 13.67 | 13.66 | 0.946 | 0.956 | 2 |
| 28 | 47.23 | -0.046 | +0.39 | +1 | 13.60 | 13.55 | 0.937 | 0.942 | 1 |
| 29 | 56.89 | +0.023 | +0.06 | +1 | 13.61 | 13.63 | 0.950 | 0.945 | 2 |
| 30 | 46.16 | -0.000 | +0.56 | +1 | 13.71 | 13.71 | 0.944 | 0.954 | 1 |

Every sample started within two LO periods and holds the row. The least rejection is 40.62 dB (sample 4), 10.6 dB above the limit, and the mean is 49.8 dB. The gain imbalance spreads with a standard deviation of 0.029 dB (0.086 dB at 3 sigma, against 0.30 dB in the plan's budget), and the phase error with 0.46 degrees (1.37 degrees at 3 sigma, against 1.2 degrees). The phase therefore sets the image rejection of this pair, the opposite of the plan's share, which gave the bias chain 0.22 dB of gain imbalance for two separate references, and the pair shares one. The weaker path's gain lies from 13.53 to 13.74 dB at this IF.

On the first cut the 30 samples gave 38.53 dB at least (sample 21) and 63.26 dB at most, a gain imbalance of 0.097 dB and a phase error of 1.81 degrees at 3 sigma, and master swings of 0.585 to 0.642 V. Every sample of the first cut started within four LO periods. With the second cut the phase spread is a quarter lower.

## 8. Refusals and sign

A run of the bench with no mismatch and no seed shows what a late divider does. On the first cut its divider stayed at its balanced point until 39 ns and reached full swing at 44 ns, inside the read, which would have read 13.4 dB of rejection. The post script refused it, since the master's swing was 0 V in the LO periods from 10 ns. On the second cut the same run started from round-off at 9 ns, reached full swing from 11.5 ns, and read 67.6 dB, the figure of a nominal pair whose two paths are one netlist. That figure is one of a running and settled pair, so it is accepted. CI runs this bench only with mismatch.

Samples 1 and 2 of the second cut were run once with the RF at 849.17 MHz, 17.33 MHz below the LO. They read -47.60 and -48.46 dB of rejection and a sign of -1, against +47.56 and +49.42 dB and +1 above the LO, with phase errors of -179.58 and +179.59 degrees, as the pair's sign requires.

## 9. Charge tolerance

The pair's decks later took chgtol of 1e-13 through bench/iq_sources.inc, which halves their CPU time (note "Run time of the I/Q pair"). The 30 samples of the second cut were run again with it, on the tree of commit 8821d13 with that setting added, eight runs sharing the machine. They took 442 CPU seconds (7.4 minutes) against 820 without it. The least rejection was 40.65 dB, again at sample 4, and the greatest 60.78 dB. The gain imbalance spread with a standard deviation of 0.0285 dB and the phase error with 0.458 degrees, so 0.086 dB and 1.37 degrees at 3 sigma, as without the setting. Every sample's sign was +1, and every divider swung 0.918 V or more. The bench in CI runs with the setting, and the README gives its figures from the CI run.

## 10. Not run

The bench was run at tt only, the row's one corner, and with the 2LO at 1733 MHz and -3 dBm a side only. The comparison of IFs was run on four samples of the first cut only, and the settle on four samples of each cut. No sample was run with extracted cores, and no run of more than 30 samples was made.
