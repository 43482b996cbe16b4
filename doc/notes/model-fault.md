# Planted fault of the model

## 1. Choice

The specification asks for a planted circuit fault that moves a figure of the model so that one of its rows fails. The core is drawn, so a netlist slip can only sit in the LO buffer, the bias block or the followers. Four slips in ilmix_bias were tried with `signoff sim signoff/ilmix.toml model` on patched copies, each at one corner, and are given in the next table. The first three ran with the point-by-point commutation of doc/notes/model-gain-agreement.md, before the model took its coefficient from the commutation run.

| Slip | Corner | Effect on the model | Caught |
|---|---|---|---|
| quad gate shift resistor 1.5 um long in place of 15 um | tt | gain 0.58 dB above the transistors, IIP3 2.72 dBm | by the agreement row, only while the model's commutation was taken point by point |
| pair gate replica 80 um wide in place of 8 um | ss_cold | IIP3 3.24 dBm, agreement 0.35 dB | no |
| bleed diode of 2 units in place of 3 | ss_cold | IIP3 0.85 dBm from the fit; the bench stopped, because the starvation edge check then refused a quad half that the charging current alone turns off | no; the check now reports no edge in that case |
| bleed reference's tail replica of 8 units in place of 4 | tt | quad half 0.19 mA, a3 seventeen times larger, IIP3 -8.01 dBm | by the IIP3 row |

## 2. Fault

The last slip is the planted fault bleed_reference_units, aimed at the IIP3 row, and signoff's fault check caught it in the CI run of commit 22c949f, with the model's IIP3 between -10.63 dBm (ff_cold) and -4.86 dBm at the five corners. The first slip was not kept, because the model now tracks the quad's bias through its commutation run, and it was not run again with that model.

## 3. Checks of the bench mended on the way

The first check of the fit's steps compared the rf pin's amplitude from step to step with the listed levels. In the fourth slip the pair's input changes with level, so the check refused a deck that was right. The check now reads the envelope node of the deck, which carries the source's listed level exactly, and the fit still uses the source EMF.

The starvation edge of the third slip in the table, a quad half that the charging current alone turns off, stopped the whole bench. The model now prints no starvation edge in that case and records it in model.json.

## 4. With the quad in time

The model now solves the quad in time from block tables ("ilmix architecture", section 5.1), so the fault reaches the IIP3 row by another path. Each quad half is left with a quarter of its current, the quad starves at small RF levels, and the two-tone solution's products grow. In the CI run of commit d2c7c8b the fault's model bench at tt gave an IIP3 of -6.48 dBm against the row's -3 dBm, an input 1 dB point of -15.96 dBm and a least quad-half current of 0.07 uA at -30 dBm, and signoff's fault check caught it. The patch's own comment says the same.
