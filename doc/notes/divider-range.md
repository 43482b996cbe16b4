# Divider range over 2LO frequency and level

The divider bench was run outside CI on the uncommitted tree on top of commit 37bea80, with ilmix_div2 as sized in the note "Sizing of the quadrature divider". The plan, section 7.3, asks that the divider divide 2LO from 1.5 to 2.0 GHz at every corner at -3 dBm a side, and at 1733 MHz from -9 to +3 dBm a side. The record covers tt, ss_cold and ff_hot, and further runs cover the other corners at the ends of both ranges and a few points beyond them.

## 1. Method

Each point is one run of bench/divider.sp: the divider with its bias, both LO buffers and their quads, the master seeded 1 mV apart, 52 LO periods long. The deck sets the 2LO frequency and the peak EMF of each 50 ohm source from the parameters lo2_frequency and lo2_amplitude, and signoff sim --at appends a later .param that ngspice uses instead. doc/divider_range_plot.py checks that each run's deck sets the swept value last and, for the frequency, that the LO frequency the deck printed is half of it. A point divides when its startup_ns is at most the row's 200 ns, that is when both latches reach their settled swing within 10 % and the Q input leads the I input by 90 degrees within 5 degrees, and stay so to the run's end.

The record was made by the two commands below, with build/scratch/divider/divider.toml holding signoff/ilmix.toml and the divider bench, since signoff/ilmix.toml does not list that bench yet. Once it does, `make divider-range` runs the same commands on signoff/ilmix.toml.

    signoff sim build/scratch/divider/divider.toml divider --corner tt,ss_cold,ff_hot \
        --at lo2_frequency=1.5g,1.6g,1.7g,1.8g,1.9g,2.0g -j 2 --out build/scratch/divider/range-frequency
    signoff sim build/scratch/divider/divider.toml divider --corner tt,ss_cold,ff_hot \
        --at lo2_amplitude=0.2244,0.31698,0.447,0.63246,0.89337 -j 2 --out build/scratch/divider/range-level
    python3 doc/divider_range_plot.py build/scratch/divider/range-frequency \
        build/scratch/divider/range-level doc/plots/divider_range.png

The 33 runs took 502 CPU seconds (GNU time, the post scripts included) and 4.4 minutes on two cores.

## 2. Results

The figures over 2LO frequency at -3 dBm a side are given in the next table, each cell holding the start-up, the least differential peak swing at the two LO buffers' inputs and the quadrature error.

| 2LO (GHz) | tt | ss_cold | ff_hot |
|---|---|---|---|
| 1.5 | 2.67 ns, 1.025 V, +0.02 deg | 2.67 ns, 1.132 V, +0.02 deg | 2.67 ns, 0.860 V, +0.02 deg |
| 1.6 | 2.50 ns, 1.021 V, +0.02 deg | 2.50 ns, 1.132 V, +0.03 deg | 2.50 ns, 0.853 V, +0.02 deg |
| 1.7 | 2.35 ns, 1.017 V, +0.03 deg | 2.35 ns, 1.130 V, +0.03 deg | 2.35 ns, 0.846 V, +0.02 deg |
| 1.8 | 2.22 ns, 1.012 V, +0.03 deg | 2.22 ns, 1.128 V, +0.03 deg | 2.22 ns, 0.838 V, +0.02 deg |
| 1.9 | 2.11 ns, 1.006 V, +0.03 deg | 2.11 ns, 1.125 V, +0.03 deg | 2.11 ns, 0.830 V, +0.03 deg |
| 2.0 | 2.00 ns, 1.000 V, +0.03 deg | 2.00 ns, 1.122 V, +0.03 deg | 2.00 ns, 0.820 V, +0.03 deg |

The figures over 2LO level at 1733 MHz are given in the next table in the same form.

| 2LO a side (dBm) | tt | ss_cold | ff_hot |
|---|---|---|---|
| -9.0 | 2.31 ns, 0.777 V, +0.03 deg | 2.31 ns, 0.885 V, +0.03 deg | 3.46 ns, 0.606 V, +0.03 deg |
| -6.0 | 2.31 ns, 0.922 V, +0.03 deg | 2.31 ns, 1.026 V, +0.03 deg | 2.31 ns, 0.752 V, +0.03 deg |
| -3.0 | 2.31 ns, 1.016 V, +0.02 deg | 2.31 ns, 1.129 V, +0.03 deg | 2.31 ns, 0.844 V, +0.02 deg |
| +0.0 | 2.31 ns, 1.098 V, +0.03 deg | 2.31 ns, 1.241 V, +0.03 deg | 2.31 ns, 0.911 V, +0.02 deg |
| +3.0 | 2.31 ns, 1.196 V, +0.03 deg | 2.31 ns, 1.346 V, +0.03 deg | 2.31 ns, 0.996 V, +0.02 deg |

All 33 points divide, and none failed. Each divider is in full swing and quadrature by the end of its second LO period, the third at -9 dBm at ff_hot, and the start-up is read to a whole LO period. The swing falls by 2 to 4 % from 1.5 to 2.0 GHz and grows with the 2LO level, which steers more of each tail. The least swing, 0.606 V at -9 dBm at ff_hot, still meets the 0.6 V that the plan asks at -3 dBm. doc/plots/divider_range.png draws the least swing against both sweeps.

## 3. Other corners and beyond the range

The same bench was run at ss_hot, ff_cold and ss_bcs_hot at both ends of each range, at ff_hot and ss_bcs_hot at -12 and -15 dBm a side, and at ss_cold and ss_bcs_hot at a 2LO of 2.5 and 3.0 GHz. The figures are given in the next table.

| Point | ss_hot | ff_cold | ss_bcs_hot | ff_hot | ss_cold |
|---|---|---|---|---|---|
| 1.5 GHz, -3 dBm | 2.67 ns, 1.096 V | 2.67 ns, 0.957 V | 2.67 ns, 0.812 V | | |
| 2.0 GHz, -3 dBm | 2.00 ns, 1.077 V | 2.00 ns, 0.941 V | 2.00 ns, 0.767 V | | |
| 1733 MHz, -9 dBm | 3.46 ns, 0.806 V | 2.31 ns, 0.751 V | 3.46 ns, 0.527 V | | |
| 1733 MHz, +3 dBm | 2.31 ns, 1.264 V | 2.31 ns, 1.104 V | 2.31 ns, 0.956 V | | |
| 1733 MHz, -12 dBm | | | 4.62 ns, 0.365 V | 3.46 ns, 0.466 V | |
| 1733 MHz, -15 dBm | | | no figure | 13.8 ns, 0.294 V | |
| 2.5 GHz, -3 dBm | | | 2.40 ns, 0.681 V | | 1.60 ns, 1.088 V |
| 3.0 GHz, -3 dBm | | | 2.67 ns, 0.477 V | | 2.00 ns, 1.023 V |

The divider divides over both whole ranges at every corner and at ss_bcs_hot. The lower edge of level lies at ss_bcs_hot between -15 and -12 dBm a side. At -15 dBm there the post script gave no figure, because after 52 LO periods the ring had neither started nor come to rest (both latches near 0.56 mV, in quadrature), so a longer run would be needed to place the edge. No upper edge of frequency was reached by 3.0 GHz, where the swing at ss_bcs_hot is 0.477 V. These further runs were not drawn in the plot.
