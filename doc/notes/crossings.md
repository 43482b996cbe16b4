# Gain and compression at the crossings of the ranges

The shortest benches were run at three crossings of the specification's ranges on the netlists of commit a3d1686. Slow MOS with fast passives (res, cap and hbt bcs) at 3.0 V and 85 C gave a conversion gain of 10.68 dB and a tail margin of 0.058 V. Fast MOS with slow passives (wcs) at 3.0 V and -40 C gave an input 1 dB compression of -10.63 dBm, the worst of any case run. Slow MOS with fast passives at 3.6 V and -40 C gave 13.79 dB and -7.98 dBm. Extraction is expected to cost about 0.5 dB of gain and 0.3 dB of compression, so the first crossing kept only 0.18 dB of gain beyond it and the second 1.07 dB of compression.

The gain is lowest where gm_eff and the loads are both low, and the compression is worst at 3.0 V where gm_eff and the loads are both high, so the quad starves early and the load drop eats the headroom. The two crossings are held to signoff/crossings.toml, a configuration with limits of the project's own (the gain row at ss_bcs_hot, the compression row at ff_wcs_cold).

## 1. Trials

Each trial below is the conversion bench at ss_bcs_hot and the compression bench at ff_wcs_cold, on the schematic. The bias repairs are the tail drain reference and the mirrors in whole units, which lower the tail's drain at cold, slow-passive corners by 0.05 V and so give the quad that headroom.

| Netlists | Gain at ss_bcs_hot | Compression at ff_wcs_cold |
|---|---|---|
| commit a3d1686 | 10.68 dB | -10.63 dBm |
| bias repairs | 10.76 dB | -10.17 dBm |
| as above, pair 180 um | 11.01 dB | -10.48 dBm |
| as above, pair 180 um, loads 1.46 kohm | 11.32 dB | -11.32 dBm |
| as above, pair 180 um, loads 1.46 kohm, followers 80 um | 11.37 dB | -11.28 dBm |
| as above, pair 180 um, LO loads 800 ohm | 11.22 dB | -10.77 dBm |
| bias repairs, LO loads 800 ohm | 10.97 dB | not run |
| bias repairs, LO loads 900 ohm | 11.12 dB | -10.75 dBm |
| bias repairs, LO loads 900 ohm, followers 80 um | 11.17 dB | -10.71 dBm |
| bias repairs, LO loads 1.0 kohm, followers 80 um | 11.28 dB | -10.96 dBm |

The loads are the dearest lever. A 4.4 % longer load bought 0.31 dB of gain at ss_bcs_hot for 0.84 dB of compression at ff_wcs_cold, and moved ss_cold's compression from -9.96 to -10.92 dBm, because at 3.0 V with wcs loads the quad runs out of headroom before it starves. A wider pair traded about 1.2 dB of compression for each dB of gain, and the LO buffer's loads about 1.4 dB, since a larger LO swing charges the quad-source node harder.

## 2. Fix

The core keeps its sizes, so the drawn core keeps its devices. The LO buffer's loads are 1.0 kohm in place of 700 ohm, which raises the LO at the quad gates and cuts the switching loss most where the rppd is low. The followers are 80 um, for noise (see the note on the noise margin). The gain at ss_bcs_hot is then 11.28 dB and the compression at ff_wcs_cold -10.96 dBm, which leave 0.78 dB and 0.75 dB beyond the expected cost of extraction.
