# ilmix

ilmix is a double-balanced Gilbert down-conversion mixer for a zero-IF receiver in the 863 to 870 MHz band, built on the 3.3 V sg13_hv devices of IHP SG13G2. A degenerated NMOS pair turns the single-ended RF input into a differential current, and PMOS bleed sources supply 45 % of that pair's current. This current-reuse bleeding lets the pair run hot for linearity while the switching quad and its rppd loads carry only 0.84 mA a side, so the loads stay large for gain. A CML buffer drives the quad from the LO, source followers drive the channel filter's 2 pF, and one 50 uA reference current sets every bias.

## 1. Blocks

The signal path is shown below. Each block is one hand-written ngspice subcircuit in netlist/.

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
| ilmix_core | ilmix_gm, ilmix_bleed and ilmix_quad, the unit to be drawn |
| ilmix | the top level |

## 2. Results

Every figure below comes from the whole `signoff run` of each configuration on commit 4d1c76f, on the schematic with estimated wire loads, and equals the figures of the `signoff sim` runs made while designing. No block is drawn yet, so no figure is from an extracted layout. The worst corner is named for each row.

| Row | Limit | Figure | Where |
|---|---|---|---|
| Conversion gain, typical | at least 12 dB | 13.87 dB | tt |
| Conversion gain, every corner | at least 10 dB | 11.94 dB | ff_hot |
| Largest IF harmonic at -30 dBm, every corner | at most -30 dBc | -66.7 dBc | ss_hot |
| Input 1 dB compression, every corner | at least -12 dBm | -10.33 dBm | ss_cold |
| Input 1 dB compression, stretch | at least -9 dBm | -10.33 dBm, missed | ss_cold |
| SSB noise figure estimate, typical | at most 15 dB | 14.55 dB | tt |
| SSB noise figure estimate, stretch | at most 12 dB | 14.55 dB, missed | tt |
| IF offset, 3 sigma of 30 samples | at most 30 mV | 20.3 mV | tt |
| Supply power, 3.3 V, 27 C | at most 20 mW | 18.22 mW | tt |
| IIP3 from the model, every corner | at least -3 dBm | not measured | |
| Model against transistors, every corner | within 0.5 dB | not measured | |

The two model rows stay open because the Python model is not built yet. The compression and corner gain rows are meant after extraction of the core, and until the core is drawn they are measured on the schematic. The noise figure is an estimate from .noise with the quad held, because ngspice has no periodic noise analysis. signoff's logic, liberty, arcs and reference checks are not applicable, because the mixer has no Liberty or timing views, and its goals and rebuilt checks have nothing listed to judge. signoff/pending lists every open row and every part not built yet, and doc/datasheet.md gives the figures at each corner.

Two configurations hold limits of the project's own, and signoff notes that their limits are its own. signoff/crossings.toml runs the conversion and compression benches at the crossings of the specification's ranges (slow MOS with fast passives at 85 C and 3.0 V, fast MOS with slow passives at -40 C and 3.0 V, slow MOS with fast passives at -40 C and 3.6 V), and holds the two rows at risk there. signoff/margins.toml runs the diagnostic bench on the schematic at the five corners and the three crossings, and holds the tail to 0.1 V above its saturation voltage and every other margin to 0 V. Their figures are given in the next table.

| Row | Limit | Figure | Where |
|---|---|---|---|
| Conversion gain, slow MOS with fast passives, hot | at least 10 dB | 11.28 dB | ss_bcs_hot |
| Input 1 dB compression, fast MOS with slow passives, cold | at least -12 dBm | -10.96 dBm | ff_wcs_cold |
| Least tail margin | at least 0.1 V | 0.130 V | ss_cold |
| Least other margin (the pair's) | at least 0 V | 0.117 V | ss_bcs_hot |

## 3. Set-up and use

The project needs these tools, which the machine image provides.

| Tool | Use |
|---|---|
| signoff | the project's sign-off command, which runs the benches at every corner and judges each row |
| ngspice 45 | the simulator, with the kit's OSDI models |
| IHP SG13G2 kit under $PDK_ROOT | device models, and the PCells of the drawn core |
| KLayout 0.30 | draws the core from the kit's PCells, and its picture |
| Python 3.11 with numpy and pytest | the measurement package in measure/ and its tests |

Four commands do the work on a fresh machine. `make sim` runs every bench at the typical corner and prints its figures. `make test` is what CI runs: it builds the Python packages, draws the Gilbert core into build/layout/ilmix_core.gds (`make layout`), runs the tests, measures LU.b and the wide-line spacing rules on the drawn core (`make rules`), runs `signoff run` whole on each configuration in signoff/, and prints signoff/pending. `make diagnostic` runs the diagnostic bench on the schematic at every corner of signoff/margins.toml and prints the branch currents and saturation margins. `make layout-plot` renders doc/plots/layout.png from the drawn core. `.ci/run` installs the packages first and then calls `make test`.

Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every failed item is on the pending list, which is the state of this release.

`make offset-200` runs the offset bench over 200 samples outside CI, and `make plots` draws the datasheet's curves from the last whole run (it needs matplotlib).

## 4. Run time

One conversion bench at typical simulates 1.5 us in 70,196 time points and took 33.4 s of CPU, or 0.48 ms a point, with the default sparse solver on one thread. The whole `signoff run` of commit 8184914, with the planted fault, took 3 min 2 s on 8 cores and 19 min 42 s of CPU. The whole CI run of commit f8b8163 (.ci/run on a clean clone with an empty HOME, pinned to 2 of the 8 cores with taskset) took 9 min 32 s, of which the spec check took 540 s and the fault check 23 s, and it gave the same figures.

The whole `signoff run` of each configuration on commit 4d1c76f was made on 3 cores. Its spec checks took 762 s for signoff/ilmix.toml (and 42 s for the fault), 253 s for signoff/crossings.toml and 211 s for signoff/margins.toml. The whole CI run was not timed again after the two configurations of the project's own were added.

## 5. Repository

The folders are listed in the next table.

| Folder | Contents |
|---|---|
| netlist/ | one subcircuit a file |
| bench/ | ngspice decks, one a bench |
| layout/ | the script that draws ilmix_core from the kit's PCells |
| measure/ | measurements made on the bench outputs (Fourier, compression point, noise assembly) |
| signoff/ | the configurations, the locked limits and the pending list |
| tests/ | tests of the measurement package, their input files in tests/cases/, and the planted fault in tests/faults/ |
| doc/ | the datasheet, the design review, design notes and the datasheet's plots with their generator |
