# Compression near the limit at 3.0 V

The first whole run put the input 1 dB compression at -11.3 dBm at ss_cold and -10.8 dBm at ss_hot, both at 3.0 V, against the specification's -12 dBm. The gain already fell 0.35 dB at -15 dBm there. The quad's gates sat 0.55 V above the pair's drain-source need, so at the IF trough the quad left saturation before any starvation of its current.

The shift resistor of the quad gate bias was cut from 11 to 8 kohm (0.4 V), which lowers vb_lo by 0.15 V and gives that headroom to the quad drains. The tail's drain was raised from 0.30 to 0.33 V, because ff_hot then left the tail only 0.044 V above its saturation voltage. Both ends were tried. The results are listed below.

| Shift | ss_cold | ss_hot | ff_hot | Gain at ff_hot |
|---|---|---|---|---|
| 0.55 V | -11.32 dBm | -10.77 dBm | -7.03 dBm | 11.58 dB |
| 0.45 V | -10.08 dBm | -9.51 dBm | not run | not run |
| 0.35 V | -9.47 dBm | -8.70 dBm | -7.41 dBm | 11.31 dB |
| 0.40 V, tail at 0.33 V | -9.96 dBm | -9.45 dBm | -7.15 dBm | 11.43 dB |

At 0.35 V the pair kept only 0.087 V above its saturation voltage at ff_hot, so 0.4 V was taken.
