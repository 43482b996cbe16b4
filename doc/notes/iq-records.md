# Records of the I/Q pair

## 1. Runs

These records are made outside CI by `make iq-records`, with both cores extracted. The runs below were made on the tree of commit e4efb23, whose netlists and pair benches are those of the CI run that the README cites, with the same commands as the target's, started at once so that they shared the machine with up to seven other runs. The figures are printed by `python3 -m measure.runs` on the run folders, as the target does.

## 2. Sign below the LO

The conversion bench ran at tt with the RF at 864.5 MHz, 2 MHz below the LO (`--at rf_frequency=864.5meg`). The pair's sign requires that the Q output then lead the I output, so that I + jQ turns at -f_IF. The figures are given in the next table beside those of the same bench at 868.5 MHz in the CI run.

| Figure | RF at 864.5 MHz | RF at 868.5 MHz |
|---|---|---|
| I path gain (dB) | 13.843 | 13.845 |
| Q path gain (dB) | 13.852 | 13.845 |
| Phase error against Q lagging I (degrees) | -179.97 | -0.057 |
| Image rejection (dB) | -65.09 | 66.10 |
| Sign | -1 | +1 |

The tone below the LO reads the opposite sign and a rejection of the same size with a negative sign, as the wiring of section 11.2 of the datasheet requires. signoff sim marks the image rejection row as missed for this run, which is the finding the record wants, so the target does not take that run's exit status. The run took 395 CPU seconds.

## 3. Power

The power bench of the pair runs the whole pair with the 2LO running and no RF, and takes the mean supply current over 43 whole LO periods after 0.25 us, as the single mixer's power bench does. At tt, 3.3 V and 27 C, the pair drew 14.81 mA, 48.88 mW, with the reference current included. Two single mixers draw 2 x 18.22 mW (36.44 mW) and the divider's two tails of about 2.1 mA each take 13.9 mW, 50.3 mW together. The pair has one bias block where two mixers have two, about 0.8 mW each by the plan's budget, which accounts for most of the 1.5 mW by which the pair falls short of that sum. The plan, section 7.3, estimated about 46 mW with a divider of 2.8 mA. The run took 276 CPU seconds.

## 4. Compression

When these records were made, the compression bench of the pair stepped the RF through -30, -15, -12, -10, -8 and -6 dBm every 0.53 us at a 2 MHz IF, as the single mixer's did, and read each path's gain over one IF period after each step. The runs at ss_cold and at the crossing of fast MOS with slow passives, cold, at 3.0 V (ff_wcs_cold), the corners of the single mixer's least compression, gave the figures in the next table.

| Corner | I path | Q path | Single mixer, CI run of commit 847fea1 | Gain at -30 dBm, I path |
|---|---|---|---|---|
| ss_cold | -10.47 dBm | -10.48 dBm | -10.22 dBm | 15.33 dB |
| ff_wcs_cold | -11.07 dBm | -11.08 dBm | -10.82 dBm | 15.94 dB |

Both paths compress together, and both corners keep 0.9 dB or more above the specification's -12 dBm for the single mixer, a row that does not hold the pair. Each path compresses about 0.25 dB below the single mixer. Each path's gain at -30 dBm equals that of the pair's conversion bench within 0.001 dB at ss_cold, so the step schedule reads the same small-signal gain. The two runs took 3,891 CPU seconds together, 1,768 s at ss_cold and 2,116 s at ff_wcs_cold by their logs' spans. The post script then gained the sign of I + jQ over the first step, and run again on the two runs' tables it read +1 at both corners with the compression points above. The power bench has no RF, so it has no sign to print.

The bench now sets the 2LO to 1729 MHz for a 4 MHz IF and steps every 0.28 us, as the single mixer's does (note "Compression and starvation at a 4 MHz IF"). These records were not made again on it.

## 5. Not run

The pair's compression was not run at the other corners, and its power only at tt. No record of the pair's noise was made.
