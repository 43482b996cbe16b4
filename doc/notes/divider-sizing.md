# Sizing of the quadrature divider

The first cut of ilmix_div2 met neither the drive nor the start at the hot corners. This note records its failure, the cause, the trials and the sizes chosen against the targets of the plan, section 7.3, and of the design review, case R16. Every figure comes from the uncommitted tree on top of commit 37bea80, on the schematic. The divider's figures come from the divider bench (bench/divider.sp, a run of 52 LO periods) or from scratch copies of it with the divider's sizes as parameters, and the node capacitance from a scratch deck described in section 4. The scratch decks are not in the repository.

## 1. The first cut's failure

The first cut had track, hold and clock pairs of 20 um, tails of 28 units (1.4 mA) and loads of 0.5 kohm. Its figures at 1733 MHz and -3 dBm a side are given in the next table.

| Corner | Start-up | Least swing at the LO buffers |
|---|---|---|
| tt | 3.46 ns | 0.551 V |
| ss_cold | 2.31 ns | 0.689 V |
| ff_hot | 28.9 ns | 0.192 V |
| ss_bcs_hot | never, the seed died away | none |

The swing missed 0.6 V at every corner but ss_cold, and at ss_bcs_hot the ring never started. The node capacitance was 185 fF, close to the plan's 190 fF, but with 552 ohm of load at ss_cold its R_L C was 102 ps, over the target of 100 ps.

## 2. Cause

The track and hold pairs of 20 um at 0.35 mA each at the balanced point have a gm near 1.9 mS at tt and 1.64 mS at ss_bcs_hot, because the sg13_hv devices at 0.45 um carry a large overdrive there. The hold pair's gm R_L at the balanced point was 0.96 at tt, 0.81 at ff_hot and 0.76 at ss_bcs_hot. Below one the latch cannot regenerate from a small difference, so the seed decays, and where the ring still starts the pairs do not steer the whole tail, so the swing falls short of I_T R_L. The tails also gave 1.29 mA in place of 1.4 mA, since the clock pairs of 20 um left the tails' drains at 0.27 V.

## 3. Trials

Each trial ran the divider bench's netlist at ss_bcs_hot, the corner of least swing, at -3 dBm and, where it passed there, at -9 dBm a side, and its node capacitance at ss_cold. The trials are given in the next table.

| Trial | Node at ss_cold | R_L C at ss_cold | Outcome |
|---|---|---|---|
| Track and hold 40 um, clock 40 um, 0.5 kohm, 28 to 36 units | 290 fF | 160 ps | starts, 0.56 to 0.76 V, far over the time constant |
| Hold half the track, 30 or 40 um, 36 to 44 units | 196 to 230 fF | about 100 ps | never starts |
| Track and hold 20 um, clock 60 or 80 um, 481 ohm, 44 to 48 units | 190 fF | 97 ps | 0.63 to 0.77 V at -3 dBm, never starts at -9 dBm at ff_hot and ss_bcs_hot |
| Track 20 um, hold 30 um, 420 ohm, 48 and 56 units | 223 fF | 97 ps | never starts at -9 dBm |
| Track 10 um, hold 30 um, clock 80 um, 437 ohm, 40 to 48 units | 204 fF | 97 ps | 0.67 to 0.91 V at -3 dBm, 0.45 to 0.61 V at -9 dBm |

The third trial shows that the hold pair's gm R_L, 1.01 at ff_hot and 0.94 at ss_bcs_hot with 48 units, sets the start under a weak 2LO, which steers little of the tail and leaves both pairs half on. The hold pair was therefore made three times the track pair, and the track pair halved to keep the node near 200 fF, since its gates load the other latch's output and its drains its own.

## 4. Sizes chosen

The track pairs are 10 um, the hold pairs 30 um, the clock pairs 80 um and the tails 44 units (2.2 mA drawn), with loads of 437 ohm at tt. The operating point at the balanced state and the node's time constant at each corner are given in the next table. The node capacitance is the current into one master output over j w at 866.5 MHz, with the master's outputs forced in antiphase through 1 F and the slave's held, at the balanced operating point of the bench's netlist, so it holds the Miller doubling of the hold pair and the LO buffer's input. R_L is the load's own resistance at 0.46 V of drop.

| Corner | Tail | Hold gm R_L | R_L | Node | R_L C |
|---|---|---|---|---|---|
| tt | 2.10 mA | 1.30 | 437 ohm | 203 fF | 88.7 ps |
| ss_cold | 2.05 mA | 1.50 | 476 ohm | 204 fF | 97.0 ps |
| ss_hot | 2.10 mA | 1.26 | 484 ohm | 196 fF | 94.7 ps |
| ff_cold | 2.09 mA | 1.33 | 392 ohm | 212 fF | 83.2 ps |
| ff_hot | 2.12 mA | 1.11 | 398 ohm | 205 fF | 81.6 ps |
| ss_bcs_hot | 2.10 mA | 1.04 | 398 ohm | 195 fF | 77.7 ps |

The clock pairs of 80 um hold the tails' drains at 0.35 V or more, so 44 units give 2.05 to 2.12 mA. The divider bench's figures at 1733 MHz and -3 dBm a side are given in the next table. Each run started from the 1 mV seed and read the swing over the last 20 of its 52 LO periods.

| Corner | Start-up | Least swing at the LO buffers | Quadrature error |
|---|---|---|---|
| tt | 2.31 ns | 1.016 V | 0.016 degree |
| ss_cold | 2.31 ns | 1.129 V | 0.029 degree |
| ss_hot | 2.31 ns | 1.090 V | 0.022 degree |
| ff_cold | 2.31 ns | 0.952 V | 0.023 degree |
| ff_hot | 2.31 ns | 0.844 V | 0.022 degree |
| ss_bcs_hot | 2.31 ns | 0.794 V | 0.020 degree |

The least swing, 0.794 V at ss_bcs_hot, keeps 32 % above the target of 0.6 V. Forty units would have kept 12 % there (0.673 V in the trial) and only 0.45 V at -9 dBm. The range over 2LO frequency and level is recorded in the note "Divider range over 2LO frequency and level".

## 5. Cost and what was not tried

The two tails draw about 4.2 mA, 13.9 mW at 3.3 V, against the plan's 2.8 mA (9.2 mW), so the pair's power at typical rises by about 4.7 mW. With R_L C held to 100 ps, the swing of these devices grows with the tail current and not with their width, because each added micrometre of pair adds about 3.3 fF (hold) or 1.9 fF (track) to the node and so lowers the load allowed. The first trial shows that a time constant of 160 ps would allow 1.6 mA a latch.

The tails now hold 88 units of gate on vb_tail against 56 before, about 5 pF beside the bias block's 2 pF, and their drains carry a ripple at 2LO. Their kickback on the mixers' tails through vb_tail was not looked at, since the divider bench holds no RF path. Mismatch of the divider was not run, and the divider was not simulated with the cores extracted.
