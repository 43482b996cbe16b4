# Model's forced levels at the pair's triode edge

The CI run of commit de3655e failed at the model bench at tt. Its held gain, the model's tables solved with the quad's gates held at vb_lo plus and minus 0.5 V, missed the held core's .ac gain by -0.103 dB, beyond the bench's own check of 0.1 dB (design review R18), and the bench printed no figure there. The same check read -0.091 dB at ss_cold and -0.040 to -0.062 dB at the other corners, against 0.020 to 0.062 dB on the design before the noise stretch.

## 1. Cause

The check grew as the quad gate shift fell. On the noise stretch's core the screen of the note "Compression stretch", section 7, read -0.045 dB at ss_cold with the shift at 0.40 V, -0.063 dB at 0.35 V and -0.091 dB at 0.30 V. A lower shift puts the quad-source nodes, and with them the pair's drains, closer to the pair's triode edge. At tt the held x lay 0.735 V below vb_lo, between the forced levels of -0.9 and -0.6 V, and the transconductor's coefficients bend sharply there as the pair leaves saturation. The natural spline through levels 0.3 V apart then misread them, and the error reached the held gain.

## 2. Fix

The forced deck of the model takes two more levels, -0.75 and -0.45 V from vb_lo, nine in all, and the tables read them through the same list. On the design of commit de3655e with only this change, `signoff sim signoff/ilmix.toml model --corner tt,ss_cold -j 2` in a scratch copy of the tree read -0.027 dB at tt and -0.048 dB at ss_cold, and the bench ran through at both. The same design with the shift at 0.35 V and seven levels read -0.098 dB at tt, which would have passed the check by only 0.002 dB, so the levels and not the shift were changed. The model bench's cost grows by about the two levels' share of its forced deck.
