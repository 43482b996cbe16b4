# ilmix datasheet

## 1. Description

ilmix is a double-balanced Gilbert down-conversion mixer IP for zero-IF receivers of frequency-hopped BFSK sensor nodes in the 863 to 870 MHz band. It is built on the 3.3 V sg13_hv MOS devices of IHP SG13G2 with the kit's rsil, rppd and cap_cmim passives, and it runs from 3.0 to 3.6 V over -40 to 85 C.

The RF input is single-ended and AC-coupled, and the other gate of the transconductor pair is held at AC ground by a cap_cmim, so no balun is needed between the LNA and the mixer. PMOS bleed sources supply 44 % of each pair device's current. The pair then runs at 1.5 mA a side for linearity while the quad and its 1.4 kohm rppd loads carry 0.85 mA a side, which keeps 1.2 V of load drop within the supply. Without the bleed, the same loads at the pair's full current would need 2.1 V.

All figures in this datasheet come from the whole `signoff run signoff/ilmix.toml` of commit 8184914, on the schematic with estimated wire loads, unless a section names another run.

## 2. Pins

The pins of the top-level subcircuit ilmix are listed in the next table, in port order.

| Pin | Direction | Function |
|---|---|---|
| vdd | supply | 3.0 to 3.6 V |
| vss | supply | ground and substrate |
| rf | input | single-ended RF from a 50 ohm source, AC-coupled inside |
| lo_p, lo_n | input | differential LO at 866.5 MHz, -3 dBm a side from 50 ohm, AC-coupled inside |
| if_p, if_n | output | differential IF, DC-coupled, for 2 pF a side |
| iref | input | 50 uA reference current sunk by the bias block |

## 3. Characteristics

The rows of the specification are given in the next table with the figure at each corner. The corners are tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C), ss_hot (3.0 V, 85 C), ff_cold (3.6 V, -40 C) and ff_hot (3.0 V, 85 C), with the slow or fast resistor and capacitor corners beside the slow or fast MOS.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Conversion gain (dB) | 12 at tt, 10 elsewhere | 13.54 | 15.13 | 12.22 | 14.44 | 11.43 |
| Largest IF harmonic at -30 dBm (dBc) | at most -30 | -72.8 | -73.2 | -75.2 | -98.0 | -82.5 |
| Input 1 dB compression (dBm) | at least -12 | -7.24 | -9.96 | -9.45 | -8.25 | -7.15 |

The typical-only rows are given in the next table.

| Figure | Limit | Value |
|---|---|---|
| SSB noise figure estimate | at most 15 dB | 14.68 dB |
| IF offset, 3 sigma of 30 mismatch samples | at most 30 mV | 24.0 mV |
| Supply power with the LO running, iref included | at most 20 mW | 17.48 mW |

The stretch rows of -9 dBm compression and 12 dB noise figure are missed, at -9.96 dBm (ss_cold) and 14.68 dB. IIP3 and the model's agreement with the transistors are not measured, because the model is not built yet.

The gain against the RF level at each corner is plotted below. The dashed line marks the -12 dBm limit.

![Conversion gain against RF level](plots/compression.png)

The least current of either quad half over each level's read window is plotted below. It shows where the bleed starts to starve the quad, which happens 2 to 5 dB below the 1 dB point because a half that is off for part of each RF period still carries the other part.

![Least quad-half current against RF level](plots/quad_current.png)

Both plots were drawn by doc/plots.py from the run named in section 1.

## 4. Operating point

The branch currents, averaged over the read window of the conversion bench, and the least margins of drain-source voltage over saturation voltage are given in the next table. The currents come from the CI run of commit 5ad152e, which took them from the transient rather than the operating point, and the other rows from the run named in section 1. The margins are the least over the read window of the conversion bench at -30 dBm, and the quad's margin is taken at the LO crossing, since the quad may enter triode at the LO peak.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Tail current (mA) | 3.03 | 2.99 | 3.06 | 2.99 | 3.04 |
| Bleed current a side (mA) | 0.667 | 0.660 | 0.668 | 0.665 | 0.667 |
| Quad-half current (mA) | 0.849 | 0.835 | 0.862 | 0.831 | 0.854 |
| Tail margin (V) | 0.130 | 0.168 | 0.123 | 0.137 | 0.072 |
| Pair margin (V) | 0.199 | 0.230 | 0.180 | 0.218 | 0.128 |
| Quad margin (V) | 0.945 | 0.556 | 0.417 | 1.471 | 0.816 |
| Follower sink margin (V) | 0.761 | 0.394 | 0.322 | 1.214 | 0.641 |
| Driven half's share of the RF current | 0.591 | 0.582 | 0.604 | 0.580 | 0.607 |

The bleed reference is a replica of the tail at the tail's own drain voltage, so the tail and the bleed share one mirror error. The quad-half current, the difference of the two, moves by 3.7 % over the corners.

The driven half of the pair carries about 0.6 of the differential RF current, not 0.5, because the tail node is loaded by the tail's drain and the pair's sources. The compression row includes this imbalance.

## 5. Bias

The bias block derives every bias from iref. A reference diode sets vb_tail, which biases the tail (65 units), the LO buffer tail (28 units), the follower sinks (5 units each) and the replicas. A PMOS mirror from one unit feeds two stacks.

The first stack sets vb_rf. It carries 75 uA through a pair replica at the pair's current density, a replica of the degeneration, and 4.4 kohm of rppd, so the tail's drain sits at 0.33 V and the pair's gate one VGS above it.

The bleed reference is a tail replica at 1/40 that carries 75 uA through a pair replica into a PMOS diode. The bleed sources mirror that diode by 110/12.7.

vb_lo is a level shift with no loop. A pair replica follows vb_rf down to the pair's source voltage, 0.4 V of rppd drop is added, and a quad replica at the crossing current density adds the quad's VGS. The quad's sources therefore sit 0.4 V above the pair's sources at the LO crossing over process and temperature. vb_lobuf is vb_lo through a 10 kohm filter.

## 6. Changes from the original design

The architecture was simulated before in a 0.35 um, 3 V process. The changes made for SG13G2 are listed in the next table.

| Original | ilmix | Reason |
|---|---|---|
| 0.35 um CMOS, 3 V | sg13_hv MOS, 3.0 to 3.6 V | the thick-oxide devices carry 3.3 V |
| inductive degeneration | 20 ohm of rsil a side | an on-chip coil at 868 MHz has a Q of 2 to 3, and the kit has no inductor model |
| ideal load resistors | 1.4 kohm rppd, 5 um by 27 um | low temperature coefficient and good matching |
| differential RF drive | one RF pin, the other gate AC-grounded by 3 pF of cap_cmim | no balun between LNA and mixer |
| ideal LO and bias | CML LO buffer and a mirror bias from iref | no ideal element inside the IP |
| unloaded IF | followers into 2 pF a side | the channel filter's input |

The plan's operating point was changed in five places, each recorded in doc/notes/ or in doc/design_review.rst. The pair is 160 um wide, twice the first cut, to reach the planned gm_eff. The tail's saturation voltage is near 0.2 V rather than 0.12 V, which keeps the tail at 1.3 mm and its drain capacitance near 0.28 pF. The LO reaches 0.45 V peak a side at the quad gates rather than 0.25 V. The quad gates sit 0.4 V, not 0.55 V, above the pair's drain need, which buys compression at 3.0 V. The follower sinks share the tail's unit, so their saturation voltage is 0.21 V rather than 0.13 V, and their least margin is 0.32 V at ss_hot.

## 7. Verification

Every bench is a plain ngspice deck in bench/. The sources are a 50 ohm RF source at 868.5 MHz, two antiphase 50 ohm LO sources at 866.5 MHz and -3 dBm each, and a 50 uA reference drawn from vdd, and each IF pin carries 2 pF. The input power is the available power of the source, P = Vs^2 / (8 x 50 ohm) with Vs the peak EMF. The conversion gain is the differential IF amplitude at 2 MHz over the RF amplitude at the rf pin. The benches are listed in the next table.

| Bench | Method | Corners |
|---|---|---|
| conversion | transient of 1.5 us at -30 dBm, tones over two whole IF periods after 0.5 us, harmonics 2 to 5 | all |
| compression | one transient with the RF stepped every 0.6 us through -30, -15, -12, -10, -8, -6 and -4 dBm, each read over one IF period after 0.1 us, 1 dB point interpolated | all |
| noise | .ac and .noise with the quad held by DC, as in section 8 | tt |
| offset | transient with no RF and the LO running, mean over 173 whole LO periods after 0.4 us | tt, 30 samples |
| power | transient with the LO running, mean supply current over 173 whole LO periods | tt |

The measurements on the waveforms are made by the package measure/, whose tests run in CI. A planted fault (the bleed diode's width typed as 1.27 um) must fail the typical gain row, and signoff's fault check confirms that it does.

## 8. Noise estimate

ngspice has no periodic noise analysis and its devices are silent in transient, so the SSB noise figure is an estimate. The noise bench holds the quad with its gates at vb_lo plus and minus 0.5 V. A .noise run at 868.5 MHz with the output at the quad drains gives the input-referred noise of the source, the transconductor, the bleed, the held quad and the loads. Its noise factor is multiplied by pi^2/4 (3.9 dB), the switching loss of an ideal commutating mixer, which converts the signal with 2/pi and folds the noise of every odd LO sideband.

A second .noise run at 2 MHz with the output at the IF pins gives the IF-side noise. Only the quad, its loads and the followers are counted there, because the transconductor's low-frequency noise is commutated to the LO harmonics. That noise is referred to the input through a conversion gain of 2/pi times the held gain, corrected by the ratio of the IF and RF transimpedances from a test current at the quad drains.

The held noise figure at typical is 10.2 dB, and the estimate is 14.68 dB against the 15 dB limit. The estimate leaves out the quad's own noise during the LO transitions, which the Terrovitis-Meyer expression adds and which the model will compute.

## 9. Open items

The items below are open, and each has a row in signoff/pending.

| Item | State |
|---|---|
| Python model, IIP3 and agreement rows | not built |
| Layout of ilmix_core, extraction, its analog configuration and the own rule scripts | not built |
| Planted layout fault and the fault that moves a figure of the model | not built, they come with their parts |
| Runs at the crossings of the ranges | not run |
| I/Q pair with a quadrature LO divider | the next product |
