# Compression sweep ended below the knee at ff_hot

The first compression bench stepped the RF through -30, -18, -15, -13, -11, -9 and -7 dBm. At ff_hot the gain had fallen only 0.97 dB at -7 dBm, so the measurement refused to give a figure and the row failed as not measured. The pair's own compression is weakest there, because the hot, fast devices have the least gm_eff.

The levels are now -30, -15, -12, -10, -8, -6 and -4 dBm. ff_hot then reads -7.03 dBm, between the -8 and -6 dBm steps.

The -4 dBm step was dropped later, so the sweep now ends at -6 dBm (note "Shorter windows of the conversion, compression and starvation benches", section 9). The levels now change every 0.28 us at a 4 MHz IF (note "Compression and starvation at a 4 MHz IF").
