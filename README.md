# ilmix

ilmix is a double-balanced Gilbert down-conversion mixer for a zero-IF receiver in the 863 to 870 MHz band, built on the 3.3 V sg13_hv devices of IHP SG13G2. A degenerated NMOS pair turns the single-ended RF input into a differential current, and PMOS bleed sources supply 39 % of that pair's current. This current-reuse bleeding lets the pair run hot, 1.78 mA a side for its transconductance and noise, while the switching quad and its rppd loads carry only 1.08 mA a side, so the loads stay large for gain. A CML buffer drives the quad from the LO, source followers drive the channel filter's 2 pF, and one 50 uA reference current sets every bias.

## 1. Blocks

The signal path is shown below. Each block is one hand-written ngspice subcircuit in netlist/, and the Gilbert core (ilmix_gm, ilmix_bleed and ilmix_quad) is also drawn from the kit's PCells by one KLayout script, so that every sign-off run simulates it extracted.

```
 rf ──Cc──┐                          vdd ─┬─ ilmix_bleed ─┐
          ├─ ilmix_gm ── Rs ── tail       │               │ x_p, x_n
 Cg to ───┘                               └─ loads ── ilmix_quad ── out_p, out_n ── ilmix_ifbuf ── if_p, if_n (2 pF)
 ground                                                   │
 lo_p, lo_n ── ilmix_lobuf ── lo_qp, lo_qn (quad gates at vb_lo)
 iref ── ilmix_bias ── vb_tail, vb_bleed, vb_rf, vb_lo, vb_lobuf
```

The blocks are listed in the next table.

| Subcircuit | Contents |
|---|---|
| ilmix_gm | NMOS pair, rsil degeneration, NMOS tail, RF coupling and AC-ground cap_cmim, rppd gate bias |
| ilmix_bleed | two long PMOS bleed sources |
| ilmix_quad | NMOS switching quad, rppd loads, IF filter cap_cmim |
| ilmix_lobuf | CML LO buffer with input and output coupling and the quad gate bias resistors |
| ilmix_bias | reference diode, mirrors, and replicas that set vb_rf, vb_bleed and vb_lo |
| ilmix_ifbuf | NMOS source followers with NMOS sinks |
| ilmix_core | ilmix_gm, ilmix_bleed and ilmix_quad, drawn by layout/ilmix_core.py |
| ilmix | the top level |
| ilmix_div2 | CML divide-by-two of two latches in a ring, with its 2LO input coupling and bias |
| ilmix_iq | the I/Q pair: the divider, two mixers' cores, LO buffers and followers, and one shared bias |

ilmix_iq is the quadrature version of the mixer for the same receiver. Two mixers share the rf pin, and a CML divide-by-two turns a differential 2LO at 1726 to 1740 MHz into their two LO drives, 90 degrees apart. The master latch drives the I path, and the slave's outputs go crossed into the Q path, so that I + jQ turns at +f_IF for an RF above the LO. One bias block feeds both paths and the divider, so the two paths' currents share one reference. The divider is CML on the sg13_hv transistors and is the only circuit of the IP that acts as logic, so ilmix has no standard-cell logic and no OpenROAD flow.

```
 rf ──────┬──────────────────────── ilmix_core, ilmix_lobuf, ilmix_ifbuf (I) ── if_ip, if_in (2 pF each)
          │                                     ▲ lo_ip, lo_in from the master
          │   lo2_p, lo2_n ── ilmix_div2 ───────┤
          │                                     ▼ lo_sn, lo_sp from the slave, crossed
          └──────────────────────── ilmix_core, ilmix_lobuf, ilmix_ifbuf (Q) ── if_qp, if_qn (2 pF each)
 iref ── ilmix_bias ── both paths and the divider
```

A Python model of the mixer, in model/, takes tables at each corner from runs of these blocks (the transconductor with its quad-source nodes forced, their admittance, one quad device over its biases, the loads, followers and LO) and solves the quad in time on two time scales. From that solution it predicts the conversion gain, the two-tone IIP3, the input and blocker compression and the least quad-half current, and it computes the Terrovitis-Meyer noise figures, the IF offset from the kit's matching coefficients and the dynamic range of a 20 kb/s BFSK channel beside blockers. Its conversion gain is held against a transient of the whole mixer that it never takes as an input.

## 2. Results

Every figure in the extracted column of the first table comes from the CI run of commit d386a24 (.ci/run on a clean clone with a copy of shared beside it and an empty HOME, on 8 cores), with ilmix_core drawn and extracted for capacitance and the LO buffer, bias and followers on the schematic. signoff labels these figures "on the schematic", because three blocks stay schematic by design, but the core in them is the extracted one, the same netlist that signoff/ilmix_core.toml signs off as a layout. That commit holds the design of section 5 of the datasheet: the noise stretch's core (a pair of 320 um on 4 um by 2.5 um of rsil, 75 tail units, a bleed of 55 um by 1.5 um and loads of 5 um by 19.3 um), the quad gate shift at 0.3 V and the divider's tails at 52 units. The schematic column gives `signoff sim signoff/ilmix.toml noise --corner tt --schematic` on the same commit. The other rows were not run on the schematic of this design, since the specification judges them extracted. The worst corner is named for each row.

| Row | Limit | Extracted | Schematic | Where |
|---|---|---|---|---|
| Conversion gain, typical | at least 12 dB | 13.93 dB | not run | tt |
| Conversion gain, every corner | at least 10 dB | 11.71 dB | not run | ff_hot |
| Largest IF harmonic at -30 dBm, every corner | at most -30 dBc | -72.9 dBc | not run | ss_cold |
| Input 1 dB compression, every corner | at least -12 dBm | -9.85 dBm | not run | ss_cold |
| Input 1 dB compression, stretch | at least -9 dBm | -9.85 dBm, missed | not run | ss_cold |
| SSB noise figure estimate at a 2 MHz IF, typical | at most 15 dB | 11.97 dB | 13.43 dB | tt |
| SSB noise figure estimate at a 2 MHz IF, stretch | at most 12 dB | 11.97 dB, met only extracted | 13.43 dB, missed | tt |
| IF offset, 3 sigma of 30 samples | at most 30 mV | 12.86 mV | not run | tt |
| Supply power, 3.3 V, 27 C | at most 20 mW | 19.73 mW | not run | tt |
| IIP3 from the model, every corner | at least -3 dBm | -1.63 dBm | | ss_cold |
| Model against transistors, every corner | within 0.5 dB | -0.281 dB | | ff_hot |

The two stretch rows were attempted together. The noise stretch is missed on the schematic, where the specification sets the estimate, at 13.43 dB, and met only with the core extracted, at 11.97 dB. Its core is a wider, less degenerated pair with 10 more tail units that all go to the quad and shorter loads that hold the gain (note "Noise stretch"). It costs 1.5 mW, which takes the supply power from 18.22 to 19.73 mW at tt. The compression stretch is missed at ss_cold (-9.85 dBm) and ff_cold (-9.29 dBm), and it was -10.26 dBm at ss_cold before this work. At a fixed gain the two corners want opposite ratios of quad current to transconductance, the noise stretch took the transconductance up by more than the power room could raise the quad current, and the quad gate shift of 0.3 V gives the quad back part of the headroom that ss_cold lacks. The best compression found with the noise stretch met with the core extracted is that of this design, and the best noise estimate found with the compression nearest its stretch is 13.68 dB at -9.37 dBm (ss_cold), a point that misses both stretches and did not land (note "Compression stretch"). No point run meets both, and both stretches stay in signoff/pending with their attempts. doc/plots/compression_stretch.png gives the trade of least gain against least compression over each lever's range from the model bench.

The model rows come from the model bench, which runs five decks of its own at each corner with the core extracted, and signoff takes its figures as printed. Its IIP3 comes from two tones through the transconductor and the quad together. Two-tone transients of the whole mixer met the model's IIP3 within 0.15 dB at tt and ss_cold on the netlists before the noise stretch (note "Two-tone intercept"), and they were not run again on this design. Its gain reads 0.23 to 0.28 dB below its own transient of the whole mixer (doc/datasheet.md, section 10). The first CI run of this design, on commit de3655e, failed because the model bench stopped at its own held-gain check at tt (-0.103 dB against 0.1 dB), and the model's forced deck now takes two more levels near the pair's triode edge (note "Model's forced levels at the pair's triode edge"). The noise figure is an estimate from .noise with the quad held, because ngspice has no periodic noise analysis. Extraction lowers the noise estimate, for reasons of the kit's models that doc/notes/ records, so the schematic figure is the tighter one. Outside CI, `make offset-200` with the core extracted gave 12.95 mV at 3 sigma of 200 samples on the netlists before the noise stretch (commit 0070fda), and it was not run again. signoff's logic, liberty, arcs and reference checks are not applicable, because the mixer has no Liberty or timing views, and its goals and rebuilt checks have nothing listed to judge. signoff/pending lists every open row and every part not built yet, among them the second-order limit of the model's dynamic range, the model's aims that are missed and the two stretch rows. doc/datasheet.md gives the figures at each corner, and its section 10 the model's.

The drawn core has a configuration of its own, signoff/ilmix_core.toml, which ends SIGNOFF PASS in the same CI run. Its DRC finds no violation, its LVS matches the schematic after parallel fingers are merged and shorted dummies dropped, and the core's gain in the whole mixer is given in the next table. The planted layout fault (the quad's cross-connection drawn straight) fails its LVS.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| Conversion gain with ilmix_core extracted | at least 10 dB | 13.93 dB | 15.63 dB | 13.05 dB | 11.71 dB |

Two configurations hold limits of the project's own, and signoff notes that their limits are its own. signoff/crossings.toml runs, with the core extracted, the benches at the crossings of the specification's ranges where a row is at risk: slow MOS with fast passives at 85 C and 3.0 V (ss_bcs_hot) for the mixer's and the I/Q pair's gain and the divider's swing, and fast MOS with slow passives at -40 C and 3.0 V (ff_wcs_cold) for the compression and the pair's gain, and both for the pair's image rejection. signoff/margins.toml runs the diagnostic and starvation benches on the schematic at the five corners and three crossings. It holds the tail to 0.1 V above its saturation voltage, every other margin to 0 V, and the least quad-half current at -30 dBm to 0.1 mA. Their figures from the same CI run are given in the next table.

| Row | Limit | Figure | Where |
|---|---|---|---|
| Conversion gain, slow MOS with fast passives, hot, extracted | at least 10 dB | 11.02 dB | ss_bcs_hot |
| Input 1 dB compression, fast MOS with slow passives, cold, extracted | at least -12 dBm | -10.14 dBm | ff_wcs_cold |
| Divider's least swing at the LO buffers' inputs, slow MOS with fast passives, hot | at least 0.67 V | 0.981 V | ss_bcs_hot |
| Conversion gain of the pair's weaker path at the crossings, extracted | at least 10 dB | 10.90 dB | ss_bcs_hot |
| Image rejection of I + jQ at the crossings | at least 30 dB | 61.6 dB | ff_wcs_cold |
| Least tail margin, schematic | at least 0.1 V | 0.126 V | ss_cold |
| Least other margin (the pair's), schematic | at least 0 V | 0.047 V | ss_bcs_hot |
| Least quad-half current at -30 dBm, schematic | at least 0.1 mA | 0.251 mA | ff_wcs_cold |

The quad gate shift of 0.3 V takes room from the pair, whose least margin fell from 0.111 to 0.047 V at ss_bcs_hot, and a shift of 0.25 V stopped the model bench at ss_cold and ss_bcs_hot (note "Compression stretch", section 7).

The project's own rule script measures LU.b and the wide-line spacing rules on the drawn core. In the same CI run every N+ area outside NWell lay within 12.1 um of a substrate tie (limit 20 um), and the least space beside a wide line was 0.83 um on Metal1, 0.50 um on Metal2 and 0.32 um on Metal3, with no wide line on the other metals.

The I/Q pair's rows sit in signoff/ilmix.toml beside the mixer's, and their figures from the CI run of commit d386a24 are given in the next table. The conversion bench runs the whole pair with both cores extracted. The divider bench runs the divider with its bias and both LO buffers, each loaded by its quad, on the schematic, seeded with 1 mV on the master's outputs. The mismatch bench runs 30 samples of the whole pair with both cores built from their leaf cells on the schematic, at an IF of 17.33 MHz, because 30 samples with extracted cores would cost about an hour of CPU.

| Row | Limit | Figure | Where |
|---|---|---|---|
| Conversion gain of the weaker path, typical | at least 12 dB | 14.12 dB | tt |
| Conversion gain of the weaker path, every corner | at least 10 dB | 11.79 dB | ff_hot |
| Image rejection of I + jQ, every corner | at least 30 dB | 60.4 dB | ff_cold |
| Image rejection of I + jQ under mismatch, each of 30 samples | at least 30 dB | 40.71 dB | tt, sample 4 |
| Divider start-up from the seed to full swing in quadrature, every corner | at most 200 ns | 2.31 ns | every corner |
| Divider's least swing at the LO buffers' inputs, every corner (the project's own) | at least 0.67 V | 1.017 V | ff_hot |

The pair's weaker path lay 0.53 dB below the single mixer at ss_bcs_hot before this work. The loss was the divider's drive, a near-square wave whose fundamental lay 1.7 dB below the single mixer's sine, and not the shared rf pin or the bias nets, and the divider's tails went from 44 to 52 units, 2.6 mW more for the pair. The weaker path now lies within 0.2 dB of the single mixer at every corner and crossing (-0.116 dB at ss_bcs_hot, +0.186 dB at tt), and with 2LO at -9 dBm a side it read 10.44 dB at ss_bcs_hot outside CI (note "Drive of the I/Q pair"). The sign of I + jQ is +1 at every corner for the RF at 868.5 MHz, above the LO. The pair's records outside CI (the tone below the LO, its power and its compression, `make iq-records`) were made on commit e4efb23, before the noise stretch and the new tails, and were not run again. doc/datasheet.md section 11 gives the pair's figures at each corner, its divider's range and its records.

## 3. Set-up and use

The project needs these tools, which the machine image provides.

| Tool | Use |
|---|---|
| signoff | the project's sign-off command, which runs the benches at every corner and judges each row |
| ngspice 45 | the simulator, with the kit's OSDI models |
| IHP SG13G2 kit under $PDK_ROOT | device models, and the PCells of the drawn core |
| KLayout 0.30 | draws the core from the kit's PCells, and its picture |
| Python 3.11 with numpy, pytest, the klayout module and matplotlib | the measurement and rule packages, their tests and the plots |

The Python packages are listed in requirements.txt, and `python3 -m pip install -r requirements.txt` installs them, as .ci/run does before its tests.

Five commands do the work on a fresh machine. `make sim` runs every bench at the typical corner, one `signoff sim` a bench and as many at once as the machine has cores, and prints each bench's figures as that bench ends. `make test` is what CI runs: it builds the Python packages, draws the Gilbert core into build/layout/ilmix_core.gds (`make layout`), runs the tests, measures LU.b and the wide-line spacing rules on the drawn core (`make rules`), runs `signoff run` whole on each configuration in signoff/, and prints signoff/pending. `make diagnostic` runs the diagnostic bench on the schematic at every corner of signoff/margins.toml and prints the branch currents and saturation margins. `make layout-plot` renders doc/plots/layout.png from the drawn core. `.ci/run` installs the packages first and then calls `make test`.

Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every failed item is on the pending list, and a configuration that ends so is not signed off. In the CI run of commit d386a24, as in those of commits bffebc5, d2c7c8b, 1f4ecd5 and 9d6417a, all four configurations ended SIGNOFF PASS, with every row of the mixer and of the I/Q pair met and every planted fault caught. The rows left in signoff/pending (parts of the model not built yet, the model's missed aims, findings on the tools and missed stretch rows) gate nothing.

`make offset-200` runs the offset bench over 200 samples outside CI, and `make plots` draws the datasheet's curves from the last whole runs of signoff/ilmix.toml and signoff/margins.toml (it needs matplotlib). `make model-plots` draws the model's curves from the last whole run of signoff/ilmix.toml, and `make model-records RUN=COMMIT` writes doc/notes/model-against-transistors.md from it, naming the commit of that run. `make compression-stretch-plot` draws doc/plots/compression_stretch.png, the trade of the compression stretch's levers, from doc/notes/compression-stretch.csv, which doc/compression_stretch_plot.py writes from the model runs of the note "Compression stretch". `make model-check` runs the model bench at tt and then solves the same quad through 2 us in time, step by step, and prints the gain and the two-tone intercept from both solutions (17.7 CPU minutes on commit cab8724).

Seven targets outside CI make the records of doc/datasheet.md sections 2, 10 and 11 and put their runs in build/records (`RECORDS=FOLDER` sets another folder, and `RECORDS_J` the cores, 2 by default). Their own benches are listed in bench/records.toml, which includes signoff/ilmix.toml and lies outside signoff/, so CI never runs them.

- `make lo-drive` runs the conversion and compression benches at ff_hot on the schematic at five LO levels from -9 to +3 dBm a side.
- `make iref-range` runs the conversion bench at ff_hot and tt and the compression bench at ss_cold on the schematic at iref from 40 to 60 uA.
- `make ports` gives the input impedance of rf, lo_p and lo_n at 868 MHz at every corner with the core extracted.
- `make if-port` gives the IF common mode with the LO running and the differential output impedance at every corner with the core extracted.
- `make two-tone` runs the two-tone bench with the core extracted at typical, or at another corner with `CORNER=NAME`, in build/two-tone/NAME (`TWO_TONE_OUT=FOLDER` sets another folder), and prints the IF tones, the third-order products, their slopes and the IIP3 from each of four levels. It took 45 minutes on one core at tt and 73 minutes at ss_cold.
- `make divider-range` runs the divider bench at tt, ss_cold and ff_hot over a 2LO of 1.5 to 2.0 GHz at -3 dBm a side and over -9 to +3 dBm a side at 1733 MHz, and draws doc/plots/divider_range.png (it needs matplotlib).
- `make iq-records` runs the pair's compression at ss_cold and at fast MOS with slow passives, cold, at 3.0 V, its supply power at tt, and its conversion at tt with the RF at 864.5 MHz, below the LO, all with the cores extracted. Each compression run took about 15 minutes of CPU at ss_cold after the stepped benches moved to a 4 MHz IF.

## 4. Run time

The CI run of commit bffebc5 (.ci/run on a clean clone with a copy of shared beside it and an empty HOME, on 8 cores) took 34.4 minutes of wall time and 223.9 CPU minutes for `make test`, as GNU time measured it. Both miss the aim of 30 minutes on 8 cores and 180 CPU minutes. Its netlists and benches are those of the CI run of commit d386a24, which section 2 cites, and each row's figure in its four reports equals the one that section 2 gives from that run, to the printed digits. The figures of each corner were not compared. The CPU minutes of each configuration, from GNU time, and of each bench, from its runs' logs, are given in the next table. A run's minutes are those from the creation of its log to its last write, and `make test` prints the table through doc/run_time.py.

| Configuration | Bench | Runs | CPU minutes |
|---|---|---|---|
| signoff/ilmix.toml | all | | 158.1 |
| | compression | 5 | 51.2 |
| | iq_conversion | 5 | 44.2 |
| | model | 5 | 18.6 |
| | offset | 30 | 15.8 |
| | conversion | 5 | 12.8 |
| | iq_mismatch | 30 | 5.1 |
| | model, planted fault bleed_reference_units | 1 | 2.9 |
| | conversion, planted fault bleed_diode_decimal | 1 | 2.6 |
| | power | 1 | 1.6 |
| | divider, planted fault divider_tail_length | 5 | 1.4 |
| | divider | 5 | 1.3 |
| | divider, planted fault divider_feedback_straight | 5 | 1.2 |
| | noise | 1 | 0.1 |
| signoff/crossings.toml | all | | 32.7 |
| | iq_conversion | 2 | 20.6 |
| | compression | 1 | 9.4 |
| | conversion | 1 | 2.5 |
| | divider | 1 | 0.2 |
| signoff/margins.toml | all | | 18.5 |
| | starvation | 8 | 11.4 |
| | diagnostic | 8 | 7.0 |
| signoff/ilmix_core.toml | all | | 12.0 |
| | conversion | 4 | 11.4 |

The four configurations took 221.2 CPU minutes, and the tests, the drawing of the core and the rule script the other 2.7. The CI run of commit eaaef52, on the same netlists and benches on the machine of an earlier session, took 16.2 minutes and 105.2 CPU minutes, and every bench but the noise bench took 1.6 to 2.6 times its CPU minutes there. No commit between the two changed a netlist, bench or configuration, and an extracted conversion run at ff_hot took 2.1 minutes on this machine outside CI with one other run beside it, against 1.5 minutes a run in the CI run of commit eaaef52, so the machine is the likely cause. Nothing was cut to bring the run back within the aim, since that would change the benches.

`make signoff` runs the configurations on three lanes when the machine has 8 cores or more. signoff/ilmix.toml runs on all cores but three, signoff/crossings.toml on two cores, and signoff/margins.toml and then signoff/ilmix_core.toml on one core, so that no more runs go than there are cores. signoff/ilmix.toml sets the length of the whole run, 33.1 minutes of the 34.4, and the other two lanes ended after 21.4 and 30.5 minutes. Below 8 cores the four configurations run one after another on all cores. No machine with 2 cores was tried. By the CPU minutes of each configuration and its longest run (an extracted compression run of about 10 minutes), the run would take about 115 minutes on 2 cores if the runs cost as much there as on this machine, close to CI's 120 minutes, an estimate that was not run.

The CI runs since the core was drawn are given in the next table, each on a clean clone with an empty HOME and on 8 cores. The first five ran on one earlier machine, and the later ones on the machines of later sessions, which the table names only where a run's load or machine explains its time.

| Commit | Wall minutes | CPU minutes | What changed |
|---|---|---|---|
| acce31a | 26.1 | 178 | the drawn core in every bench |
| 22c949f | 38.7 | 221 | the model bench and its planted fault |
| 9f703c7 | 21.1 | 125.0 | shorter read windows of every transient bench, a lighter model bench, the sign-off lanes |
| 17681bf | 21.4 | 131.7 | conversion and first compression level read from 0.1 us, offset from 50 ns |
| 847fea1 | 20.1 | 121.9 | compression sweep ends at -6 dBm and settles 30 ns a step |
| 1f4ecd5 | 33.2 | 223.7 | the I/Q pair's benches and fault, the model fault at tt alone |
| 9d6417a | 32.2 | 218.3 | documents, the pair's compression record's sign |
| d2c7c8b | 21.4 | 150.4 | the model solving the quad in time, the stepped benches at a 4 MHz IF |
| d386a24 | 18.8 | 117.1 | the noise stretch's core, the quad gate shift at 0.3 V, the divider's tails at 52 units, the pair's crossings and the divider's swing row, with two other simulations beside it |
| eaaef52 | 16.2 | 105.2 | documents and device comments |
| bffebc5 | 34.4 | 223.9 | documents, on a machine that ran the same benches 1.6 to 2.6 times slower |

The notes "Offset, power and diagnostic windows", "Shorter windows of the conversion, compression and starvation benches", "Compression and starvation at a 4 MHz IF", "Run time of the model bench" and "Run time of the I/Q pair" record the trials that set today's windows and tolerances, with the figures before and after each, and what was not tried.

## 5. Repository

The folders are listed in the next table.

| Folder | Contents |
|---|---|
| netlist/ | one subcircuit a file |
| bench/ | ngspice decks, one a bench, and the mixer's, the pair's and the RF steps' files that they include |
| layout/ | the script that draws ilmix_core from the kit's PCells |
| measure/ | measurements made on the bench outputs (Fourier, compression point, quad current, margins, noise assembly) |
| model/ | the model of the mixer, which solves the quad in time from block tables, and its command bench |
| rules/ | the project's own measurement of LU.b and the wide-line spacing rules on a GDS |
| signoff/ | the configurations, the locked limits and the pending list |
| tests/ | tests of the measurement and rule packages, their input files in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | the datasheet, the design review, design notes and the datasheet's plots with their generator |
