# Inner probes moved to a diagnostic bench

The conversion and compression benches read nets and devices inside the core (v(xdut.xcore.xgm.tail), v(xdut.xcore.x_p), and the [ids] and [vdss] of the tail, pair, bleed and quad). Once ilmix_core is drawn, its extracted netlist is flat, its nets become xgm_tail and the like, and its devices are renumbered one per finger. Those vectors then do not exist, ngspice reports no such vector, and the run is voided, so every row of the benches would fail.

The row benches (conversion, compression, offset and power) now save only ports and nets of the top level (v(if_p), v(if_n), v(rf), v(rf_source), i(vdd)). The branch currents, the saturation margins and the driven half's share of the RF current moved to bench/diagnostic.sp and its post script, run by signoff/margins.toml. That configuration lists no layout, so it always simulates the schematic. The least current of a quad half at each compression level is no longer printed, since it is an inner probe of the stepped run.

The diagnostic bench also prints the margins that were missing before: the bleed sources, the LO buffer's tail and the LO buffer's pair. The quad and the LO buffer pair are read at the crossings of their own drive, since a switch may enter triode at its peak and only passes current there. Every other margin is the least over the read window of 0.5 to 1.5 us.

The first diagnostic run at tt was voided by ngspice (no such vector rf), because the deck wrote v(rf) with wrdata without saving it. v(rf) was dropped from the written table. On the final netlists the bench gives the figures below at tt. The datasheet lists them at every corner.

| Figure | tt |
|---|---|
| Tail current | 3.08 mA |
| Bleed current a side | 0.698 mA |
| Quad-half current | 0.842 mA |
| Driven half's share | 0.588 |
| Tail margin | 0.153 V |
| Pair margin | 0.205 V |
| Quad margin at the LO crossing | 0.923 V |
| Bleed margin | 1.429 V |
| Follower sink margin | 0.834 V |
| LO buffer tail margin | 0.503 V |
| LO buffer pair margin at its crossing | 1.217 V |

## Saturation voltages from the transient

The margins were the least drain-source voltage of the transient less the saturation voltage of the operating point at rest. With the LO running, a device's saturation voltage moves with its gate drive, so the quad's was a guess at the crossing. PSP gives [vdss] at every time point of the transient in ngspice, so the diagnostic bench saves it for each device and reads the margin as the least of the drain-source voltage less the saturation voltage at the same instant. At tt, the tail's [vdss] moves between 0.2073 and 0.2092 V over an LO period, and a quad device's between 0.109 and 0.368 V.
