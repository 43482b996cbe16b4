# Two-tone intercept

The two-tone bench was run at the typical corner (tt, 3.3 V, 27 C) with the core extracted for capacitance and the LO buffer, bias and followers on the schematic. The bench and post script were those of commit 6a5c07e, whose netlists are unchanged from commit 14bcb17. The command was `make two-tone`, with its output folder set by TWO_TONE_OUT, which then ran `signoff sim` on a configuration of its own that included signoff/ilmix.toml and added the bench. That bench is now listed in bench/records.toml with the other records. The extracted IIP3 is 0.90 dBm, from 0.66 dBm at the highest level to 1.06 dBm at the lowest, and the third-order products rise at 3.07 dB/dB.

Section 5 gives the same bench at ss_cold (slow MOS and slow passives, 3.0 V, -40 C), where the extracted IIP3 is -1.20 dBm, from -1.51 dBm at the highest level to -0.97 dBm at the lowest.

These records are kept outside CI as the references that the model's IIP3 is held against. The model now solves the transconductor and the quad together in time, so it holds the quad's own distortion during the LO transitions, and section 4 sets its IIP3 beside both records.

## 1. Bench

Two sine sources in series drive rf_source, so that the two tones share the 50 ohm source resistor of the mixer's bench file. They sit at 868.5 and 869.0 MHz with equal available power, which gives IF tones at 2.0 and 2.5 MHz and third-order products at 1.5 and 3.0 MHz. Tones 1 MHz apart were not used, because their products at 1 and 4 MHz would coincide with the second-order products f2 - f1 and 2 f1. The LO at 866.5 MHz completes a whole number of periods only over a multiple of 2 us, so every tone and product is read over one common period of 2 us after 0.5 us of settling, and each transient runs 2.5 us with a step of at most 23 ps. The bench sets reltol to 1e-5 in place of the configuration's 1e-4, for the reason given in section 3.

One ngspice run steps the level of each tone through -30, -27, -24 and -21 dBm, with one transient a level. The post script takes the level of each tone from the source EMF as P = Vs^2 / (8 x 50 ohm), and the IF amplitudes from the differential output. It extrapolates each side at 1 and 3 dB/dB from each level, so that IIP3 = P + (A1 - A3) / 2 with A1 and A3 the fundamental and the product in dB. The floor is the largest amplitude in the bins at 1.0, 3.5 and 5.5 MHz, which carry no product below the fourth order.

The post script fails the run when one of the checks in the next table is not met.

| Check | Bound |
|---|---|
| Each tone at its listed level, and the two tones equal | within 0.05 dB |
| Each product above the floor, at each level | at least 20 dB |
| Least-squares slope of each product against the level | 2.7 to 3.3 dB/dB |
| Least-squares slope of each fundamental against the level | 0.9 to 1.1 dB/dB |

## 2. Figures

The figures at each level are given in the next table. The gain is that of the lower tone from the rf pin to the differential IF, and the amplitudes are peak values of the differential IF, each pair giving the lower side first.

| Level a tone | Gain | Fundamentals | Products | Floor | IIP3, lower side | IIP3, upper side |
|---|---|---|---|---|---|---|
| -30 dBm | 13.73 dB | 96.76 and 96.72 mV | 75.79 and 76.44 uV | 1.43 uV | 1.06 dBm | 1.02 dBm |
| -27 dBm | 13.72 dB | 136.48 and 136.43 mV | 215.3 and 215.9 uV | 2.57 uV | 1.02 dBm | 1.01 dBm |
| -24 dBm | 13.70 dB | 192.23 and 192.15 mV | 621.8 and 621.8 uV | 6.92 uV | 0.90 dBm | 0.90 dBm |
| -21 dBm | 13.64 dB | 269.90 and 269.79 mV | 1841.1 and 1838.2 uV | 33.42 uV | 0.66 dBm | 0.67 dBm |

The least-squares slopes are 0.990 dB/dB for both fundamentals, and 3.078 and 3.068 dB/dB for the lower and upper products. The IIP3 with the slopes held at 1 and 3 dB/dB, which is the mean of the eight figures, is 0.90 dBm, and the figures span 0.40 dB. The intercept falls with the level because fifth-order terms add to the products, which is also why their slope exceeds 3 dB/dB. The figure at -30 dBm, 1.02 to 1.06 dBm, is the nearest to the small-signal intercept that a cubic describes. The floor bins rise from 1.43 to 33.42 uV, so they hold the simulator's floor at the lowest level and the fifth-order products at the highest. The gain at -30 dBm, 13.73 dB, agrees with the conversion bench's 13.75 dB at tt with the core extracted.

The run took 45 min 26 s on one core with other simulations beside it, and 2721 s of CPU for 704,504 time points, or 3.86 ms a point. Each level's table is equal, byte for byte, to that of a single-level run of the same deck, so the reset between levels carries nothing over.

## 3. Numerical floor

A first run of the bench at the configuration's reltol of 1e-4 (commit dc7b425) passed every check, with its products 49 dB above the floor bins at -30 dBm. The floor bins understate the solver's error in the product bins, however, because the error is distortion made by the step control itself and so falls on the products. Single levels were therefore run again with a tighter relative tolerance and with a shorter step, and the results are given in the next table.

| Netlist | Level a tone | Setting | Points | Products | IIP3, lower and upper side |
|---|---|---|---|---|---|
| extracted | -30 dBm | reltol 1e-4, 23 ps | 108,719 | 73.86 and 73.77 uV | 1.17 and 1.18 dBm |
| extracted | -30 dBm | reltol 1e-5, 23 ps | 172,625 | 75.79 and 76.44 uV | 1.06 and 1.02 dBm |
| extracted | -30 dBm | reltol 1e-4, 11.5 ps | 217,400 | 75.40 and 75.29 uV | 1.09 and 1.09 dBm |
| extracted | -21 dBm | reltol 1e-4, 23 ps | 109,091 | 1781.4 and 1775.4 uV | 0.81 and 0.82 dBm |
| extracted | -21 dBm | reltol 1e-5, 23 ps | 179,934 | 1841.1 and 1838.2 uV | 0.66 and 0.67 dBm |
| schematic | -30 dBm | reltol 1e-4, 23 ps | 127,813 | 72.71 and 71.93 uV | 1.33 and 1.37 dBm |
| schematic | -30 dBm | reltol 1e-5, 23 ps | 245,326 | 64.09 and 63.79 uV | 1.88 and 1.90 dBm |

On the extracted core both tighter settings raised the products, by 0.18 to 0.31 dB, and lowered the intercept by 0.08 to 0.16 dB. The two tighter settings agree within 0.07 dB at -30 dBm, which bounds the error left in the record. The whole run at reltol 1e-4 gave 1.05 dBm with the slopes held, from 0.81 to 1.18 dBm over the levels, and product slopes of 3.070 and 3.068 dB/dB, so the shift moves the slope by less than 0.01 dB/dB. That run took 23 min 1 s, and the bench was then set to reltol 1e-5.

On the schematic the step control shortens the step below its bound at reltol 1e-4 (127,813 points against 108,719), and its error at -30 dBm moved the products by 1.0 to 1.1 dB and the intercept by 0.5 dB, while the floor bins read only 1.0 to 5.5 uV. A two-tone figure on the schematic at reltol 1e-4 is therefore no reference. The whole schematic run at reltol 1e-4 gave 1.57 dBm with a product slope of 2.97 dB/dB.

## 4. The model

The model's IIP3 was first that of a cubic fitted to the transconductor with the quad held: 5.00 dBm at tt in the CI run of commit 22c949f, and 4.98 and 4.11 dBm at tt and ss_cold in that of commit 9d6417a, 4.08 and 5.31 dB above these records. The held fit could not see the steering, the source nodes' charging and the pair's drain moving with them at twice the LO frequency, which all add third-order terms during the transitions.

The model now takes two equal tones through the transconductor and the quad together, on an 8 by 8 grid of their phases, each point a periodic solution of the quad in time over one LO period ("ilmix architecture", section 5.1). It reads the products at both sides at -30 and -21 dBm a tone and takes the mean of the four intercepts, as the records take the mean of eight. Its figures (`signoff sim signoff/ilmix.toml model -j 5` on commit 333f1f1, core extracted) are set beside the records in the next table.

| Corner | Model at -30 dBm, lower and upper (dBm) | Model at -21 dBm, lower and upper (dBm) | Model (dBm) | Record (dBm) | Model less record (dB) |
|---|---|---|---|---|---|
| tt | 1.11 and 1.12 | 0.76 and 0.77 | 0.94 | 0.90 | +0.04 |
| ss_cold | -1.17 and -1.16 | -1.53 and -1.52 | -1.34 | -1.20 | -0.14 |

The model meets both records within 0.15 dB, against the plan's 1 dB, and it falls with the level as the records do, by 0.35 and 0.37 dB from -30 to -21 dBm at tt and ss_cold, against spans of 0.40 and 0.54 dB over the records' four levels. One solve through 2 us in time at tt gave the two time scales' intercept at -30 dBm within 0.009 dB (note "Model gain against the transistors", section 4.3).

## 5. Record at ss_cold

The bench was run at ss_cold (ss, 3.0 V, -40 C, with the wcs resistor, capacitor and HBT corners) with the core extracted for capacitance and the LO buffer, bias and followers on the schematic. The command was `make two-tone CORNER=ss_cold`, on commit 45d7f86 with two changes. The Makefile's two-tone target took the corner as CORNER and put its output in build/two-tone/ss_cold, and bench/records.toml raised the bench's time-out from 60 to 180 minutes. The deck, the post script and its checks are those of commit 45d7f86, and the mixer's netlists and the drawing of its core are unchanged from commit 6a5c07e of the record at tt. The run passed every check of section 1.

The figures at each level are given in the next table, in the form of section 2.

| Level a tone | Gain | Fundamentals | Products | Floor | IIP3, lower side | IIP3, upper side |
|---|---|---|---|---|---|---|
| -30 dBm | 15.24 dB | 115.06 and 115.00 mV | 144.98 and 143.66 uV | 1.58 uV | -1.00 dBm | -0.97 dBm |
| -27 dBm | 15.22 dB | 162.07 and 161.98 mV | 414.9 and 411.0 uV | 4.93 uV | -1.08 dBm | -1.04 dBm |
| -24 dBm | 15.16 dB | 227.56 and 227.44 mV | 1217.4 and 1206.7 uV | 22.10 uV | -1.28 dBm | -1.25 dBm |
| -21 dBm | 15.05 dB | 317.25 and 317.08 mV | 3567.5 and 3536.1 uV | 99.93 uV | -1.51 dBm | -1.47 dBm |

The least-squares slopes are 0.979 dB/dB for both fundamentals, and 3.094 dB/dB for both products. The IIP3 with the slopes held at 1 and 3 dB/dB is -1.20 dBm, and the eight figures span 0.54 dB. The intercept is 2.10 dB below that at tt, and it falls faster with the level, by 0.54 dB against 0.40 dB over the four levels, with a product slope of 3.094 against 3.07 dB/dB and floor bins that reach 99.93 uV against 33.42 uV at -21 dBm. The fifth-order terms are therefore larger at ss_cold, the corner where the mixer's 1 dB compression point is least. The products lie 39 dB above the floor bins at -30 dBm and 31 dB above them at -21 dBm. The gain at -30 dBm, 15.24 dB, agrees with the conversion bench's 15.26 dB at ss_cold with the core extracted.

The run took 4355 s of wall time and 4361 s of CPU, both measured by GNU time around the make target, because ngspice's log gives no CPU time. Its log gives 749,991 time points, from 183,589 at -30 dBm to 191,551 at -21 dBm, or 5.81 ms a point against 3.86 ms at tt. Other simulations ran beside it on the machine, with load averages of 2.3 to 5.9 on 8 cores where they were read. A first start of the same run with a time-out of 90 minutes was stopped after its first level, which took 21.7 minutes and put the whole run near the time-out. That level's table is equal, byte for byte, to the one of this run.

The model's IIP3 as it then stood, a held cubic, read 4.11 dBm at ss_cold in the CI run of commit 9d6417a, 5.31 dB above this record, and section 4 gives the model that replaced it. The record at ss_cold lies 1.80 dB above the IIP3 row's -3 dBm, and its least figure, -1.51 dBm at -21 dBm a tone, lies 1.49 dB above it.
