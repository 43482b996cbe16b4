# First cut missed the typical gain

The first netlists gave a conversion gain of 11.07 dB at typical, below the 12 dB of the specification. The pair of 80 um ran at a gate-source voltage of 1.09 V for 1.5 mA, an overdrive near 0.45 V rather than 0.3 V, so gm_eff was about 5.8 mS against the plan's 8 mS. The LO buffer's 500 ohm loads gave 0.34 V peak a side at the quad gates, which left the quad in its linear region for a large part of each period.

Four variants were run as 1 us transients at typical (read over one IF period). The results are listed below.

| Variant | Conversion gain |
|---|---|
| first cut | 11.07 dB |
| pair 160 um, degeneration 20 ohm | 13.00 dB |
| as above, quad 80 um | 13.26 dB |
| pair 160 um, degeneration 20 ohm, LO loads 700 ohm | 13.37 dB |
| all three | 13.53 dB |

The pair is now 160 um with 20 ohm of rsil and the LO loads are 700 ohm. The quad stays at 40 um, since the wider quad doubles the LO load for 0.16 dB. The conversion bench then reads 13.60 dB at typical.
