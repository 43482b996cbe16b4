# Drive of the I/Q pair

At the crossing of slow MOS with fast passives, hot, at 3.0 V (ss_bcs_hot), the pair's weaker path read 10.58 dB against 11.11 dB for the single mixer, and 9.99 dB with 2LO at -9 dBm a side, below the 10 dB of the pair's corner row (design review, cases R23 and R24). This note records the new rows, the planted slip aimed at the divider's swing, the trace of the loss, its cause, the mend and its cost, the pair's 2LO range by its gain, and the attempts that failed. Every gain figure below comes from a run with the core extracted unless a paragraph says otherwise. The divider bench always runs its cores from their leaf cells on the schematic.

## 1. Rows and the planted slip

signoff/ilmix.toml holds the row divider_swing, the least differential peak swing at the LO buffers' inputs (divider.lo_swing_min_v) at every corner, at least 0.67 V. signoff/crossings.toml lists ilmix_div2 among its cells, holds the divider and iq_conversion benches as the mixer's configuration does, and adds three rows. The swing row holds at ss_bcs_hot, and the weaker path's gain (at least 10 dB) and the image rejection (at least 30 dB) hold at ss_bcs_hot and at the crossing of fast MOS with slow passives, cold, at 3.0 V (ff_wcs_cold). The two iq_conversion runs add about 11 CPU minutes to CI, since the extracted runs at ss_bcs_hot and ff_wcs_cold took 293 and 346 s on one thread here.

The planted slip tests/faults/divider_tail_length.patch types both divider tails with the PMOS units' length of 2 um in place of 1 um. It was applied with patch -p1 to a copy of the tree of commit 13e80f8, and the divider bench was run there by `signoff sim signoff/ilmix.toml divider --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 1` and `signoff sim signoff/crossings.toml divider --corner ss_bcs_hot,ff_wcs_cold -j 1`. The figures are given in the next table.

| Corner | Start-up | Least swing | Row |
|---|---|---|---|
| tt | 2.31 ns | 0.613 V | missed |
| ss_cold | 2.31 ns | 0.748 V | met |
| ss_hot | 2.31 ns | 0.660 V | missed |
| ff_cold | 2.31 ns | 0.560 V | missed |
| ff_hot | 5.77 ns | 0.356 V | missed |
| ff_wcs_cold | 2.31 ns | 0.774 V | met |
| ss_bcs_hot | neither started nor at rest after 52 LO periods | no figure | |

The ring starts at the five corners of the mixer's configuration, so the start-up row passes and only the swing row catches the slip. In the same copy with the divider bench's supply current read from a scratch copy of the bench, each tail drew about 1.4 mA in place of about 2.5 mA at tt.

## 2. Trace at ss_bcs_hot

The trace ran on the netlists of commit 37f536a with the new rows, in a scratch copy of the tree outside the repository. Its benches were copies of bench/iq_conversion.sp and bench/conversion.sp that also save the quad gates, the divider's outputs, the bias nets vb_tail, vb_rf, vb_lo, vb_lobuf and vb_bleed, and the supply current, in a configuration that holds the crossings and these benches. Each was run as `signoff sim trace.toml BENCH --corner ss_bcs_hot`, with `--at lo_amplitude=0.367` for the single mixer at reduced LO. The waveforms were read over the same IF period as the gain, from 0.1 us. The pair's gains, and those of four trials that each change one thing, are given in the next table.

| Case | Weaker path or single mixer |
|---|---|
| Pair as built, 2LO at -3 dBm a side | 10.583 dB |
| Single mixer, LO at -3 dBm a side | 11.106 dB |
| Single mixer, LO EMF 0.367 V, so that the LO fundamental at its buffer's input equals the pair's 0.730 V | 10.806 dB |
| Pair without the divider, each buffer driven as the single mixer's by 0.447 V EMF through 50 ohm, Q leading by 90 degrees | 11.103 dB |
| Single mixer, LO pins driven with no source resistance by one recorded period of the pair's I buffer inputs, repeated | 10.569 dB |
| Pair with the divider's tails at 52 units, buffer unchanged | 11.065 dB |

The pair driven by sine sources reads within 0.003 dB of the single mixer, so the shared rf pin and the two cores on one bias cost nothing. The single mixer driven by the divider's own waveform, taken from the pair's run from 0.3 us in 240 points of one LO period, reads within 0.014 dB of the pair, so the divider's kickback on the bias nets costs nothing either, and the whole loss is the waveform that the divider gives the buffers.

The LO at the quad gates (I path for the pair) is given in the next table. The fundamental and the third harmonic are those of the differential gate voltage, the slope is taken at its zero crossings, and the transition share is the part of the period in which the differential lies within 0.2 V of zero.

| Figure | Pair as built | Single, -3 dBm | Single, EMF 0.367 V | Pair, tails of 52 units |
|---|---|---|---|---|
| LO fundamental at the buffer's input | 0.730 V | 0.888 V | 0.729 V | 0.951 V |
| Third harmonic at the buffer's input | 0.169 V | 0.000 V | 0.000 V | 0.200 V |
| Differential peak at the gates | 0.937 V | 0.950 V | 0.842 V | 1.060 V |
| Fundamental at the gates | 0.842 V | 0.953 V | 0.831 V | 0.993 V |
| Third harmonic at the gates | 0.127 V | 0.009 V | 0.016 V | 0.135 V |
| Slope at the zero crossing | 4.47 mV/ps | 4.94 mV/ps | 4.25 mV/ps | 5.47 mV/ps |
| Transition share, within 0.2 V | 16.1 % | 14.0 % | 16.5 % | 13.0 % |
| Duty cycle | 49.92 % | 49.97 % | 49.97 % | 50.02 % |
| Gate common mode | 1.960 V | 1.957 V | 1.957 V | 1.958 V |
| Common-mode ripple at 2LO | 19.3 mV | 49.0 mV | 35.4 mV | 13.9 mV |

The bias nets of the pair as built and of the single mixer are given in the next table, with the ripple tones taken over whole periods of each tone after the mean is removed.

| Net | Pair, mean | Single, mean | Pair, at 2LO / 4LO | Single, at 2LO / 4LO |
|---|---|---|---|---|
| vb_tail | 0.8592 V | 0.8590 V | 0.000 / 0.240 mV | 0.795 / 0.032 mV |
| vb_rf | 1.5029 V | 1.5020 V | 0.001 / 0.026 mV | 0.013 / 0.002 mV |
| vb_lo | 1.9595 V | 1.9567 V | 0.001 / 0.185 mV | 0.525 / 0.032 mV |
| vb_lobuf | 1.9598 V | 1.9567 V | 0.001 / 1.081 mV | 0.019 / 0.000 mV |

The divider's kickback on the shared bias is a few tenths of a millivolt at 4LO, and the two paths cancel each other's ripple at 2LO, since their LOs are 90 degrees apart. At the rf pin the wanted tone read 19.705 mV in the pair against 19.882 mV in the single mixer, the gain being taken against it, the image tone at 864.5 MHz 0.011 mV against 0.016 mV, and the tone at 2LO 0.000 mV against 3.205 mV.

## 3. Cause

The loss is the divider's drive. The divider gave 0.786 V of differential peak at the buffers' inputs, a near-square wave whose fundamental, 0.730 V, is 1.7 dB below the 0.888 V sine of the single mixer's LO pins. Driven by a sine of that fundamental, the single mixer loses 0.30 of the 0.52 dB, and driven by the divider's own waveform it loses 0.54 dB, so the other 0.24 dB comes with the waveform's shape. At equal fundamental the pair's gates carry a larger fundamental (0.842 against 0.831 V), a slightly steeper zero crossing and a slightly smaller transition share than the single mixer's, but eight times the third harmonic and half the common-mode ripple at 2LO, and which of these two costs the gain was not separated. A larger swing from the divider lifts the fundamental and the slope together, and at the tails of 52 units a gap of 0.04 dB remained.

## 4. Mend and its cost

The divider's two tails carry 52 units (1040 um) in place of 44. The LO buffer's input coupling was also tried at 1.35 pF (30 um by 30 um) in place of 0.6 pF, on commit 13e80f8, and taken back before the design landed, for the reason given at the end of this section. The tails raise the least swing at ss_bcs_hot from 0.794 to 0.998 V. The buffer's own input capacitance, about 45 fF a side at ss_bcs_hot, now costs 0.28 dB of drive behind the coupling in place of 0.63 dB. The tails do not load the divider's output nodes. A scratch AC bench of the LO buffer with its core gave 45.1 fF a side at its input at ss_cold with 0.6 pF and 46.4 fF with 1.35 pF, so the divider's node grows by about 1.3 fF and its R_L C from 97.0 to about 97.6 ps at ss_cold by estimate. At ss_cold the tails' drains keep 0.352 V at their lowest.

The cost is given in the next table. The divider bench's supply current holds the divider, the bias, both LO buffers and both cores.

| Cost | Before | After |
|---|---|---|
| Divider bench supply at tt | 13.989 mA | 14.785 mA |
| Pair's bench supply at ss_bcs_hot | 14.731 mA | 15.482 mA (tails only) |
| Single mixer's ICP1dB at ff_wcs_cold | -10.86 dBm | -10.909 dBm |
| Single mixer's ICP1dB at ss_cold | -10.26 dBm | -10.316 dBm |

The tails alone met the 0.2 dB gap at ss_bcs_hot (11.065 against 11.106 dB) and gave 10.767 dB with 2LO at -9 dBm a side there, by `signoff sim trace.toml iq_trace --corner ss_bcs_hot --at lo2_amplitude=0.2244` on a scratch copy of the tree with the tails alone changed. The coupling adds only 0.05 dB to that, 10.817 dB. The tails add about 0.8 mA, 2.6 mW at 3.3 V, to the pair. The larger coupling raises the single mixer's LO at the gates as well, which moves its compression by 0.06 dB the wrong way at ss_cold, where the compression stretch is short, and by 0.05 dB at ff_wcs_cold, and lifts its gain at -9 dBm a side at ff_hot from 10.22 to 10.421 dB. The coupling therefore trades 0.05 dB of the pair's gain at its weakest case and 0.2 dB at the single mixer's lower LO edge against 0.06 dB of the compression stretch, and it can be taken back without losing a row of the pair if the stretch needs it. The compression stretch stays short at ss_cold on the landed design (note "Compression stretch"), so the coupling went back to 0.6 pF on commit de3655e, and the single mixer's LO drive range of the datasheet's section 2.1 stands as it was. The figures before come from the CI run of commit 37f536a (plan, section 8.1, and the note on the LO drive range) and the figures after from `signoff sim signoff/crossings.toml compression --corner ff_wcs_cold`, `signoff sim signoff/ilmix.toml compression --corner ss_cold` and `signoff sim signoff/ilmix.toml conversion --corner ff_hot --at lo_amplitude=0.2244` on the netlists of commit 13e80f8.

## 5. Figures after the mend

The figures of this section and of section 6 were made on commit 13e80f8, with the tails of 52 units and the coupling of 1.35 pF on the core as it was before the noise stretch. Section 9 gives those of the landed design.

Each corner was run on the netlists of commit 13e80f8 with `signoff sim signoff/ilmix.toml iq_conversion --corner C` and `signoff sim signoff/ilmix.toml conversion --corner C`, and each crossing with signoff/crossings.toml in place of signoff/ilmix.toml. The divider's least swing comes from the divider bench run the same way. The figures with 2LO and LO at -3 dBm a side are given in the next table, with the pair's weaker path before the mend from the CI run of commit 1f4ecd5 (datasheet, section 11.5) and from the trace at ss_bcs_hot.

| Corner | Least swing | Pair, weaker path | Single mixer, new coupling | Pair less single | Image rejection | Weaker path before |
|---|---|---|---|---|---|---|
| tt | 1.184 V | 13.919 dB | 13.771 dB | +0.148 dB | 65.2 dB | 13.845 dB |
| ss_cold | 1.302 V | 15.357 dB | 15.272 dB | +0.085 dB | 66.4 dB | 15.332 dB |
| ss_hot | 1.261 V | 12.326 dB | 12.389 dB | -0.063 dB | 73.9 dB | 12.282 dB |
| ff_cold | 1.110 V | 14.798 dB | 14.674 dB | +0.124 dB | 62.3 dB | 14.742 dB |
| ff_hot | 1.027 V | 11.912 dB | 11.834 dB | +0.078 dB | 67.7 dB | 11.612 dB |
| ss_bcs_hot | 0.998 V | 11.089 dB | 11.155 dB | -0.066 dB | 68.7 dB | 10.583 dB |
| ff_wcs_cold | 1.288 V | 15.951 dB | 15.879 dB | +0.072 dB | 66.0 dB | not run |

The pair's weaker path lies within 0.15 dB of the single mixer at every corner and crossing, and the start-up stays at 2.31 ns everywhere. With 2LO at -9 dBm a side (`--at lo2_amplitude=0.2244`) the weaker path's gain is given in the next table.

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot | ss_bcs_hot | ff_wcs_cold |
|---|---|---|---|---|---|---|---|
| Weaker path at -9 dBm a side | 13.852 dB | 15.343 dB | 12.399 dB | 14.755 dB | 11.741 dB | 10.817 dB | 15.949 dB |

The pair holds 10 dB from -9 dBm a side at every corner and crossing. With the tails alone and the buffer's coupling of 0.6 pF, the pair read 11.895 dB at ff_hot with 2LO at -3 dBm (`signoff sim signoff/ilmix.toml iq_conversion --corner ff_hot` on the scratch copy of section 4), 0.105 dB above the single mixer's 11.79 dB of the CI run of commit 37f536a.

## 6. The pair's 2LO range

The pair's 2LO level was swept at ss_bcs_hot, the case of least pair gain, by `signoff sim signoff/crossings.toml iq_conversion --corner ss_bcs_hot --at lo2_amplitude=A`, one run for each level with the core extracted, and the swing by `signoff sim signoff/crossings.toml divider --corner ss_bcs_hot --at lo2_amplitude=0.15887,0.18879,0.2244,0.31698,0.447,0.63246,0.89337 -j 1`, both on the netlists of commit 13e80f8. The figures are given in the next table.

| 2LO a side | Peak EMF | Start-up | Least swing | Weaker path | Image rejection |
|---|---|---|---|---|---|
| -12 dBm | 0.15887 V | 4.62 ns | 0.508 V | 10.288 dB | 77.9 dB |
| -10.5 dBm | 0.18879 V | 3.46 ns | 0.584 V | 10.625 dB | 77.1 dB |
| -9 dBm | 0.2244 V | 3.46 ns | 0.662 V | 10.817 dB | 75.8 dB |
| -6 dBm | 0.31698 V | 3.46 ns | 0.838 V | 11.020 dB | 72.4 dB |
| -3 dBm | 0.447 V | 2.31 ns | 0.998 V | 11.089 dB | 68.7 dB |
| 0 dBm | 0.63246 V | 2.31 ns | 1.109 V | 11.118 dB | 65.5 dB |
| +3 dBm | 0.89337 V | 2.31 ns | 1.196 V | 11.130 dB | 62.8 dB |

The pair holds 10 dB at ss_bcs_hot down to -12 dBm a side, so its range by gain reaches below the -9 dBm that the plan asks of the divider. The swing row is judged at -3 dBm, and at -9 dBm the swing, 0.662 V, lies just under its 0.67 V while the gain keeps 0.82 dB over 10 dB. The need of about 0.53 V in the plan was taken with the tails of 44 units and the coupling of 0.6 pF, and with the mend the pair reads 10.288 dB at 0.508 V.

## 7. Attempts that failed

The first planted slip cut the master's tail alone. The two latches then swung unequally, the quadrature error passed 5 degrees and the post script gave no figure, which is no catch, so the slip was made in both tails. A tail width of 680 um in place of 880 um caught the row on the tails of 44 units, but the mend changed those lines. On the tails of 52 units, clock pairs typed 8 um wide stopped the ring, so the start-up row caught them as well. Clock pairs of 30 um left the swing at 0.793 V at ss_bcs_hot, and tails of 1.5 um length gave 0.682 V at ff_hot, both inside the row. Tails of 2 um length were kept.

## 8. Not run

The single mixer's compression at ss_hot and ff_hot, its noise, offset and model benches, and the model's tables were not run after the buffer's coupling changed. The divider's range over 2LO frequency, its node capacitance and the pair's mismatch bench were not run again with the new tails, so the divider's R_L C of about 97.6 ps at ss_cold is an estimate.

## 9. Figures of the landed design

The design landed at commit d386a24 keeps the tails of 52 units, returns the buffer's input coupling to 0.6 pF, and takes the noise stretch's core and the quad gate shift of 0.30 V (notes "Noise stretch" and "Compression stretch"). The pair's weaker path and the single mixer's gain with 2LO and LO at -3 dBm a side are given in the next table, from the CI run of commit d386a24, with the single mixer at ff_wcs_cold from `signoff sim signoff/crossings.toml conversion --corner ff_wcs_cold` on commit de3655e, whose netlists are the same, since no row runs it there.

| Corner | Least swing | Pair, weaker path | Single mixer | Pair less single | Image rejection |
|---|---|---|---|---|---|
| tt | 1.179 V | 14.118 dB | 13.932 dB | +0.186 dB | 64.0 dB |
| ss_cold | 1.294 V | 15.772 dB | 15.627 dB | +0.145 dB | 63.1 dB |
| ss_hot | 1.254 V | 13.171 dB | 13.052 dB | +0.119 dB | 73.1 dB |
| ff_cold | 1.106 V | 14.636 dB | 14.492 dB | +0.145 dB | 60.4 dB |
| ff_hot | 1.017 V | 11.795 dB | 11.712 dB | +0.083 dB | 65.0 dB |
| ss_bcs_hot | 0.981 V | 10.900 dB | 11.016 dB | -0.116 dB | 65.9 dB |
| ff_wcs_cold | not run | 16.363 dB | 16.218 dB | +0.145 dB | 61.6 dB |

The pair's weaker path lies within 0.2 dB of the single mixer at every corner and crossing, closest to the bound at tt (+0.186 dB). With the tails of 52 units the divider's fundamental at the buffer's input exceeds the single mixer's sine (0.951 against 0.888 V at ss_bcs_hot in section 2), which would lift the pair above the single mixer, but the excess at tt was not traced. With 2LO at -9 dBm a side the weaker path read 10.44 dB at ss_bcs_hot and 11.54 dB at ff_hot (`signoff sim signoff/crossings.toml iq_conversion --corner ss_bcs_hot --at lo2_amplitude=0.2244` and the same with signoff/ilmix.toml at ff_hot, on commit de3655e), so the pair holds 10 dB from -9 dBm a side at its corner of least gain. The other corners carry at least 1.3 dB more gain at -3 dBm and were not run at -9 dBm on this design. The sweep of section 6, run again on commit 34067b8 at ss_bcs_hot (`signoff sim signoff/crossings.toml iq_conversion --corner ss_bcs_hot --at lo2_amplitude=0.15887,...,0.89337 -j 7`), gave 9.44, 10.10, 10.44, 10.78, 10.90, 10.94 and 10.96 dB from -12 to +3 dBm a side, with a least swing of 0.494 to 1.190 V, so the pair's range by gain starts near -10.7 dBm a side on the landed design, against below -12 dBm on commit 13e80f8 with the coupling of 1.35 pF. The datasheet's section on the pair gives the table.
