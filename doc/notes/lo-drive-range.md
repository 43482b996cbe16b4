# LO drive range at ff_hot

`make lo-drive` was run on the netlists and benches of commit ea045a8, on the schematic to keep the runs short. It runs the conversion and compression benches of signoff/ilmix.toml at ff_hot, the corner of least gain, at LO levels of -9, -6, -3, 0 and +3 dBm a side, by `signoff sim signoff/ilmix.toml conversion compression --corner ff_hot --schematic --at lo_amplitude=0.2244,0.31698,0.447,0.63246,0.89337`. Two levels below the range were run after it with the conversion bench alone, by `signoff sim signoff/ilmix.toml conversion --corner ff_hot --schematic --at lo_amplitude=0.15887,0.18881`.

## 1. Method

bench/mixer.inc sets the peak EMF of each LO source from the parameter lo_amplitude, whose default of 0.447 V is the value every bench used before, and signoff sim --at appends a later .param that ngspice uses instead. With the parameter in place, the conversion bench at tt with the core extracted gave 13.745 dB and -74.326 dBc, the same as on commit 14bcb17 before it, with a waveform equal byte for byte. measure.sweep checks that each run's deck sets the swept value last, and reads the peak of both LO sources back from a 3 ns run of bench/drive_level.sp at each level, all within 0.5 %.

## 2. Results

The figures at ff_hot on the schematic are given in the next table.

| LO a side | Peak EMF (V) | Gain (dB) | Largest IF harmonic (dBc) | Input 1 dB compression (dBm) |
|---|---|---|---|---|
| -12 dBm | 0.15887 | 7.95, fails | -83.3 | not run |
| -10.5 dBm | 0.18881 | 9.50, fails | -77.5 | not run |
| -9 dBm | 0.2244 | 10.51 | -81.8 | -7.29 |
| -6 dBm | 0.31698 | 11.53 | -82.9 | -7.03 |
| -3 dBm | 0.447 | 12.01 | -75.7 | -7.09 |
| 0 dBm | 0.63246 | 12.24 | -78.1 | -7.11 |
| +3 dBm | 0.89337 | 12.35 | -83.3 | -7.14 |

Every row holds from -9 to +3 dBm a side on the schematic. The gain sets the lower edge, which lies near -9.8 dBm by linear interpolation between -10.5 and -9 dBm. No upper edge was reached, since the gain still rises by 0.11 dB from 0 to +3 dBm and the compression point moves by 0.26 dB or less over the range.

Two levels were then run with the core extracted, by `signoff sim signoff/ilmix.toml conversion --corner ff_hot --at lo_amplitude=0.18881,0.2244`. The gain was 10.22 dB at -9 dBm and 9.13 dB at -10.5 dBm (-81.5 and -78.6 dBc), 0.29 to 0.37 dB below the schematic. The lower edge with the core extracted therefore lay near -9.3 dBm by interpolation on those netlists, and the datasheet's -3 dBm a side kept about 6 dB of LO level above it. On the design of commit d386a24 the gain at ff_hot fails 10 dB at -9 dBm a side, on the schematic and with the core extracted (the datasheet's section on the LO drive range).
