# Noise estimate margin

The noise estimate read 14.68 dB at tt against the specification's 15 dB, which leaves 0.32 dB for extraction. The device totals of the noise bench at tt (noise_rf.txt and noise_if.txt of its run folder, netlists of commit a3d1686) give the shares of the noise factor listed in the next table. The RF stage makes 88 % of the factor after the switching loss, and the IF side 12 %.

| Contributor | Share of the RF stage's noise |
|---|---|
| Pair, two devices | 58 % (channel 26 %, gate resistance 15 %, substrate 8 %, induced gate 5 %) |
| Degeneration rsil | 12 % |
| Bleed sources | 12 % |
| 50 ohm source | 10 % |
| Loads | 6 % |
| Quad | 2 % |

On the IF side the loads made 45 % of the output noise at 2 MHz, the followers 32 % and the follower sinks 23 %. The bias block's noise is common to both halves and stays below 0.1 %.

Every RF-stage contributor lies in the core. The pair, the loads and the bleed set the gain and the compression point as well, and the crossings leave no compression to spare for them once the LO buffer has taken the gain that the crossings need (see the note on the crossings). The followers are outside the core and cost no other row, so they were widened. Each trial below is the noise bench at tt.

| Netlists | Estimate |
|---|---|
| commit a3d1686 | 14.68 dB |
| mirror units and tail drain reference | 14.65 dB |
| as above, LO loads 900 ohm, followers 80 um | 14.55 dB |
| as above, follower sinks 3 units in place of 5 | 14.57 dB |
| as above, followers 120 um, sinks 5 units | 14.53 dB |
| pair 180 um, core otherwise unchanged | 14.55 dB |
| pair 180 um, loads 1.46 kohm | 14.51 dB |
| pair 180 um, loads 1.46 kohm, followers 80 um | 14.42 dB |

The followers are now 80 um, twice as wide. Their gm rises, so their own noise and the sinks' noise referred through them fall, and the followers and sinks now make 40 % of the IF-side output noise. A follower of 120 um bought only 0.02 dB more for a further 40 um of gate on the quad drains. Fewer sink units raise the followers' noise more than they cut the sinks'.
