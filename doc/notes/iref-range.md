# Reference current range

`make iref-range` was run on the netlists and benches of commit ea045a8, on the schematic to keep the runs short. It runs the conversion bench at ff_hot, the corner of least gain, and at tt, and the compression bench at ss_cold, the corner of least compression, at iref of 40, 45, 50, 55 and 60 uA (`signoff sim signoff/ilmix.toml conversion --corner ff_hot,tt --schematic --at iref_current=40u,45u,50u,55u,60u`, and the same with compression at ss_cold). The edges were then found by the same benches at 30 and 35 uA (`--at iref_current=30u,35u`) and by the compression bench alone at 57.5 uA (`--at iref_current=57.5u`).

## 1. Method

bench/mixer.inc sets the reference source from the parameter iref_current, whose default of 50 uA is the value every bench used before. measure.sweep checks that each run's deck sets the swept value last, and reads the source's current back from a 3 ns run of bench/drive_level.sp at each value and corner, all within 0.5 %.

## 2. Results

The figures on the schematic are given in the next table. The harmonic rows are met by more than 40 dB at every value and are left out.

| iref | Gain at ff_hot (dB) | Gain at tt (dB) | Input 1 dB compression at ss_cold (dBm) |
|---|---|---|---|
| Limit | at least 10 | at least 12 | at least -12 |
| 30 uA | 9.68, fails | 11.73, fails | -9.95 |
| 35 uA | 10.47 | 12.46 | -9.40 |
| 40 uA | 11.10 | 13.05 | -8.95 |
| 45 uA | 11.60 | 13.54 | -9.04 |
| 50 uA | 12.01 | 13.94 | -10.05 |
| 55 uA | 12.29 | 14.26 | -11.84 |
| 57.5 uA | not run | not run | -12.51, fails |
| 60 uA | 12.37 | 14.45 | -13.11, fails |

Every row holds from 35 to 55 uA on the schematic. The gain sets the lower edge, near 32 uA at both ff_hot and tt by interpolation. The compression at ss_cold sets the upper edge, near 55.6 uA, only 11 % above the nominal 50 uA.

The conversion bench was then run at ff_hot with the core extracted at 35 and 40 uA (`signoff sim signoff/ilmix.toml conversion --corner ff_hot --at iref_current=35u,40u`). It gave 10.21 and 10.86 dB (-75.2 and -76.0 dBc), 0.24 to 0.26 dB below the schematic, which moves the lower edge there to about 33.7 uA with the schematic's slope of 0.16 dB a uA. The compression bench was not run extracted, since one extracted compression run takes about 40 minutes.

## 3. Finding

The compression at ss_cold is best at 40 to 45 uA and falls by 1.8 dB from 50 to 55 uA. The likely cause, which no margin run has checked, is the pair of limits of the architecture plan. Above about 45 uA the load drop at 3.0 V with slow resistors leaves the quad too little headroom, and below it the smaller quad current meets the fixed charging current of the quad-source node sooner, so the quad starves earlier. The nominal 50 uA lies on the headroom side, 1.9 dB above the limit on the schematic and 1.78 dB with the core extracted (-10.22 dBm in the datasheet). On those netlists a reference more than about 10 % high failed the compression row at ss_cold, so the receiver's reference had to hold 50 uA within about +10 % and -30 %. On the design of commit d386a24 the gain at ff_hot fails 10 dB at 35 uA, on the schematic and with the core extracted (the datasheet's section on the reference current range). No change was made, since the specification fixes iref at 50 uA and sets no tolerance on it.
