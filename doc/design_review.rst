=====================
ilmix design review
=====================

1. Findings
===========

The plan was reviewed by reading and hand calculation before any design work, and a second reading of the plan added case S1. A review of the first landing (cases L1 to L5) ran the shortest benches at the crossings of the ranges and read every netlist and bench, a second review of the layout and model plans (cases R8 to R12) read signoff's help and code and worked its cases by hand, a third review of the I/Q pair's plan (cases R13 to R17) read the plan, the built netlists and the measured figures, a fourth review of the model plan (cases R18 to R22) read the model, its decks and its notes, and a fifth review of the plan's work beyond the specification (cases R23 to R27) read the netlists, configurations, datasheet and notes with held-out runs of the I/Q pair at its crossings beside them. The table below keeps each failing case, its severity, the fix taken and the test or run that covers it. Figures are from the CI run of commit acce31a, with the core drawn and extracted in every configuration but signoff/margins.toml, which runs the schematic, unless the row names another run. The CI run of commit 22c949f, which added the model, gave the same row figures.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The quad-source node x swings at twice the LO frequency, and charging its capacitance takes current from the quad, so the quad starves near -17 dBm rather than at the planned edge.
     - high
     - Quad current of 0.85 mA a side, narrow long bleed devices and an I_Q rule that subtracts the charging current.
     - The starvation bench prints the least quad-half current at -30, -15 and -12 dBm at the five corners and three crossings, on the schematic, since it reads the core's devices. It falls to 2.3 uA at -15 dBm at ff_wcs_cold, while the extracted 1 dB point there is -10.82 dBm. signoff/margins.toml holds the floor at -30 dBm to 0.1 mA (0.218 mA least). The extracted core cannot be probed there (doc/notes/quad-starvation-edge.md).
   * - R2
     - A DC sweep gives the model no transconductance, since the coupling capacitor blocks it, and would miss the coupling and C_x losses.
     - high
     - The model's cubic is fitted at 868.5 MHz to six steps of a transient of the held core, from -40 to -17 dBm, and its linear term must equal the held core's .ac gain, driven from 50 ohm at the rf pin, within 0.1 dB or the model bench fails.
     - The model bench of signoff/ilmix.toml at the five corners, CI run of commit 22c949f. The linear term sits 0.049 to 0.050 dB below the .ac gain, and the model's gain meets the transistors' within 0.019 dB at every corner, with the quad's commutation read from the held core under the LO buffer's waveform (doc/notes/model-gain-agreement.md). Closed. The model of cases R18 to R22 has since replaced this fit.
   * - R3
     - The quad current is the difference of two mirrored currents, and a tail mirror at 0.3 V against a diode near 0.8 V reads low.
     - high
     - The bleed reference is a tail replica at the tail's own drain voltage. The tail mirror read 8 % low and was widened to 65 units.
     - The diagnostic bench prints tail, bleed and quad-half currents at every corner and crossing (0.827 to 0.851 mA a half). The mirrors and replicas are whole units of the core's own fingers. Outside CI, ff_cold with the bleed 3 % wide and the tail 5 % narrow gave -8.91 dBm (doc/notes/mirror-error-at-ff-cold.md).
   * - R4
     - The headroom stack was summed at a loose corner and left out the tail's common-mode swing and the quad overdrive at the RF peak.
     - medium
     - Margins are measured at every corner. The quad gate shift was cut to 0.4 V after the first run left -11.3 dBm at ss_cold. The tail's drain is referred to its saturation voltage by a stack of units, not to an rppd drop.
     - The diagnostic bench prints the least margin of the tail, pair, quad, bleed, sinks and LO buffer, with the saturation voltage of each time point, at the five corners and three crossings. The least tail margin is 0.130 V at ss_cold, and the least pair margin 0.111 V at the slow MOS and fast passives crossing, hot.
   * - R5
     - The gain allowance is thin at the hot corners with fast resistors.
     - medium
     - Gain at every corner is measured and a larger pair brought typical to 13.5 dB.
     - cg_corners reads 11.79 dB at ff_hot with the core extracted. The crossing of slow MOS with fast passives at 85 C and 3.0 V is a row of signoff/crossings.toml and reads 11.11 dB extracted (case L1).
   * - R6
     - Separate compression transients per level would exceed the CPU budget on 2 cores.
     - medium
     - One stepped transient per corner with seven levels, and the fault aimed at the typical gain row.
     - With the core extracted, the CI run of commit acce31a took 26 min 8 s on 8 cores and 178 min of CPU, with the four configurations side by side (case R10). With the model bench and its fault, the CI run of commit 22c949f took 38 min 40 s and 221 min of CPU, over the 30 minute aim. No machine with only 2 cores was tried.
   * - R7
     - An offset budget near the limit fails for some seeds, since 30 samples give a standard error of 13 % on sigma.
     - medium
     - Loads of 5 um by 27 um and long follower sinks.
     - offset_mismatch reads 13.96 mV at 3 sigma of 30 samples with the core extracted and 20.3 mV on the schematic of commit 4d1c76f. Outside CI, ``make offset-200`` with the core extracted gave 12.95 mV at 3 sigma of 200 samples (commit 0070fda), within the 20 mV internal budget. The quad leads the fall from the schematic, since the kit draws its length mismatch once an instance (doc/notes/offset-200-samples.md, doc/notes/offset-after-extraction.md).
   * - S1
     - A wide tail loads its node at 868 MHz, so the driven half carries more than half of the RF current and starves first.
     - medium
     - Held, with a smaller effect than feared. The tail is 1.3 mm at L of 1 um with a saturation voltage near 0.2 V, and PSP gives 0.28 pF on its drain rather than 2 pF.
     - The diagnostic bench prints the driven half's share, 0.577 to 0.601 over the corners and crossings. The compression row includes it.
   * - L1
     - At the crossings of the ranges, slow MOS with fast passives at 85 C and 3.0 V gave 10.68 dB of gain and fast MOS with slow passives at -40 C and 3.0 V gave -10.63 dBm of compression on the schematic, too little margin for extraction.
     - high
     - The LO buffer's loads went from 700 ohm to 1.0 kohm and the followers from 40 to 80 um, with the core's sizes kept. Longer loads and a wider pair were tried and cost more compression than they gave gain (doc/notes/crossings.md).
     - signoff/crossings.toml, run in CI with the core extracted, holds the two crossings at risk. They read 11.11 dB and -10.82 dBm. The third crossing (slow MOS, fast passives, -40 C, 3.6 V) read 14.15 dB and -7.96 dBm on the schematic and is not a row.
   * - L2
     - The tail's drain sat at 75 uA times 4.4 kohm of rppd, so it moved with the resistor corner while the tail's saturation voltage moved with the MOS corner, leaving 0.058 V of tail margin at the slow MOS and fast passives crossing.
     - medium
     - A tail replica of two units sinks at the reference node, and a follower of one unit holds it at the gate-source voltage of six units in series less its own, so the tail's drain tracks its saturation voltage with no resistor in the reference (doc/notes/tail-drain-reference.md).
     - signoff/margins.toml holds the tail margin to 0.1 V at the five corners and three crossings. The least is 0.130 V at ss_cold.
   * - L3
     - The bleed diode was one 12.7 um finger against bleed fingers of 10 um, and the tail replica three 10.8 um fingers against the tail's 20 um, ratios that rest on narrow-width effects and cannot be drawn as matched arrays.
     - medium
     - Every mirror and replica in the core, the bias, the LO buffer and the followers is a whole number of one unit a device type, the tail's 20 um by 1 um NMOS finger and the bleed's 10 um by 2 um PMOS finger (doc/notes/mirror-units.md).
     - By reading the netlists. The diagnostic bench gives quad-half currents of 0.827 to 0.851 mA over the corners and crossings.
   * - L4
     - The saturation voltages behind the printed margins came from the operating point at rest, while the LO moves them through each period.
     - low
     - The diagnostic bench saves each device's vdss in the transient and takes each margin at the instant where it is least.
     - signoff/margins.toml, as in L2. At tt the quad's vdss moves between 0.109 and 0.368 V over an LO period.
   * - L5
     - The noise estimate kept 0.32 dB of margin at typical, too little to survive extraction.
     - medium
     - The followers were widened to 80 um, which costs no other row, and brought the schematic estimate to 14.55 dB. The leading contributors are the pair (58 % of the RF stage), the degeneration and the bleed (doc/notes/noise-margin.md).
     - nf_typical reads 13.62 dB with the core extracted and 14.55 dB on the schematic of commit 4d1c76f (doc/notes/noise-after-extraction.md).
   * - R8
     - Once the core is drawn its netlist is flat and renumbered, so the benches' probes of inner nets and devices (v(xdut.xcore.xgm.tail) and the like) void every run of both configurations.
     - high
     - The row benches read only ports and top-level nets. Branch currents, margins, the driven share and the quad current under RF moved to the diagnostic and starvation benches, which signoff/margins.toml runs on the schematic (doc/notes/probes-after-extraction.md).
     - The CI run of commit acce31a, in which every row of signoff/ilmix.toml, signoff/ilmix_core.toml and signoff/crossings.toml was measured on the extracted core.
   * - R9
     - The noise post script chose the IF-side devices by the names of their blocks, which extracted devices lose, so the quad and the loads would drop out of the estimate with no failure.
     - high
     - Devices are classed as quad, load, follower or sink by the nets of their terminals, with either end of a MOS taken as drain, and the run fails unless each class has the schematic's number of fingers and total width. A first try failed on the drawn core with 8 of 16 quad fingers found, because the extractor swaps drain and source on half of them (doc/notes/noise-after-extraction.md).
     - Tests with a schematic case, an extracted case of one device a finger with swapped ends and a load in strips, and a case with one quad finger astray, which must fail. The CI run found all 16 quad fingers and four load strips on the extracted core.
   * - R10
     - The extracted core has one device a finger, so a run costs several times more, and CI with DRC, LVS, the crossings and the analog configuration could pass 30 minutes.
     - medium
     - The rate was measured first: 2.73 ms a point extracted against 0.71 ms on the schematic for the conversion bench at tt. The crossings run only the bench at risk at each, the faults aim at the typical gain row and at LVS, and the four configurations run side by side.
     - The CI run of commit acce31a took 26 min 8 s on 8 cores, and that of commit 22c949f, with the model, 38 min 40 s. Their figures are stated in the README.
   * - R11
     - The held cubic of the model cannot see the quad's starvation or the pair's headroom at the LO crossing, and a fit past the starvation edge spoils IIP3.
     - medium
     - The cubic is fitted only up to -17 dBm, 6 to 9 dB under the held quad's edge (I_Q over twice the driven share times a1) at every corner, and prints its residual (4e-5 or less). Compression comes from a time-domain run with the held core's large-signal fit, I_Q, the driven half's share and the source nodes' charging current. The pair's headroom at the LO crossing is not modelled.
     - The same CI run. IIP3 from the cubic is 3.56 to 6.04 dBm. The model's compression meets the compression row within 0.07 dB at tt and 0.78 dB at ff_cold and ff_hot, and reads 1.56 dB high at ss_cold and 3.82 dB high at ss_hot (doc/notes/model-against-transistors.md), which stays in signoff/pending as the crossing headroom. The two-tone transient at tt gave 0.90 dBm with the core extracted, 4.1 dB below the model's 5.00 dBm (doc/notes/two-tone-iip3.md). The model of cases R18 to R22 now holds that headroom and meets the row within 0.75 dB at every corner, and signoff/pending no longer lists it.
   * - R12
     - The dynamic range rests on a third-order product that one blocker does not make.
     - medium
     - The top of the range is the lowest of one blocker at 2 MHz compressing the wanted signal by 1 dB, and two blockers at 2 and 4 MHz whose third-order product meets the channel's noise. The floor is the sensitivity from the DSB noise figure averaged over 1 to 40 kHz. The second-order limit is listed as not modelled.
     - The same CI run. The third-order limit sets the top at every corner, and the range is 68.8 to 70.8 dB (doc/datasheet.md section 10.6). The second-order limit stays in signoff/pending.
   * - R13
     - The pair's benches at five corners with extracted cores, its 30 mismatch samples and its fault would take CI far past 180 CPU minutes, since an extracted pair costs several times a mixer.
     - high
     - The mismatch samples run on cores built from their leaf cells on the schematic at a 17.33 MHz IF, the divider's start-up has a bench of its own without followers or extracted cores, and its fault is aimed at it. The first runs of the conversion bench still cost 10 to 18 CPU minutes a corner, so the pair's decks set chgtol to 1e-13, which puts the step control's charge floor back at ngspice's default and halves their CPU time for 0.018 dB of gain at most, and the model's planted fault was moved to a row of the project's own at tt, which saves four model runs (doc/notes/iq-run-time.md).
     - The CI run of commit 9d6417a took 32.2 minutes on 8 cores and 218.3 CPU minutes, over the aim of 30 and 180, of which the pair's benches and fault took 40.7 CPU minutes, within the 50 set for them. The benches that ran before the pair took 1.4 to 2.0 times their CPU minutes of the CI run of commit 847fea1 on this machine, as the README's run-time section gives. The CI run of commit d2c7c8b, with the model's quad in time and the stepped benches at a 4 MHz IF, took 21.4 minutes and 150.4 CPU minutes, within the aim, and the pair's benches and fault took 40.9.
   * - R14
     - Without mismatch the divider's ring is symmetric, so a noiseless transient can hold it at its balanced point, and a start from round-off measures the solver.
     - high
     - Every deck of the pair without mismatch holds the master's outputs 1 mV apart while the operating point is solved and releases them at time zero. A divider at rest at the end of the divider bench prints a start-up of 1e6 ns, a lower bound that fails the row, and the mismatch bench refuses a sample whose divider swings less than 0.44 V in any LO period from 10 ns on.
     - In the CI run of commit 1f4ecd5, the divider_startup row at every corner (2.31 ns, the end of the second LO period, at each), the sign and gains of iq_conversion at every corner, and the planted fault divider_feedback_straight, whose ring never divides and which the fault check catches. Outside CI, a mismatch deck with no mismatch and no seed started from round-off at 9 ns (doc/notes/iq-mismatch-window.md).
   * - R15
     - The plan wired the slave, which lags, straight into the Q path, so Q would lead I at the IF for an RF above the LO and the demodulator would see the mirrored spectrum.
     - medium
     - The slave's outputs go crossed into the Q path's LO buffer, so the Q LO leads and I + jQ turns at +f_IF for an RF above the LO. The image rejection is the wanted over the image part of I + jQ, so a swapped sign reads negative, and every pair bench prints the sign.
     - The sign figure, +1 at every corner and for every mismatch sample in the CI run of commit 1f4ecd5. Outside CI, `make iq-records` ran the conversion bench at tt with the RF at 864.5 MHz and read -65.09 dB and a sign of -1. The measurement's tests catch a swapped sign, a factor of 2 and a tone below the LO.
   * - R16
     - The divider's sizing left out the LO buffer's input under its Miller gain and the fast corners' low loads, so its node was slower and its swing smaller than planned.
     - medium
     - The first cut (20 um pairs, 1.4 mA a latch) gave 0.55 V at tt and never started at ss_bcs_hot, because its hold pair's gm R_L was below one. The divider now has track pairs of 10 um, hold pairs of 30 um, clock pairs of 80 um, 2.1 mA a latch and 437 ohm loads, so the node carries about 200 fF, R_L C is 97 ps at ss_cold and the hold pair's gm R_L is 1.04 or more (doc/notes/divider-sizing.md).
     - The divider bench prints the least swing at the LO buffers' inputs at every corner, 0.844 V at ff_hot at least in the CI run of commit 1f4ecd5, and 0.794 V at ss_bcs_hot outside CI on the uncommitted tree on top of commit 37bea80 (doc/notes/divider-sizing.md). `make divider-range` divides at every point from 1.5 to 2.0 GHz and from -9 to +3 dBm a side at tt, ss_cold and ff_hot, with 0.606 V least, at -9 dBm at ff_hot (doc/notes/divider-range.md).
   * - R17
     - Each path's currents follow its own reference diode, so two separate references would cost about 0.22 dB of gain imbalance at 3 sigma, and no row saw it.
     - medium
     - One ilmix_bias feeds both paths and the divider, so the two paths share one reference, and the mismatch row judges the image rejection of the whole pair, gain and phase together.
     - The iq_image_rejection_mismatch row over 30 samples at tt in the CI run of commit 1f4ecd5: 40.65 dB at least, with 0.086 dB of gain imbalance and 1.37 degrees of phase error at 3 sigma, so the phase, not the gain, sets the pair's rejection (doc/notes/iq-mismatch-window.md).
   * - R18
     - A cubic fitted at the held core's drains already holds the loss to C_x, so a model that adds C_x again takes it twice, and a V_x dependence from a DC sweep never moves a1 and a3 with x, so the pair's headroom at the LO crossing stays out.
     - high
     - The transconductor's current out of each source node is a polynomial in the EMF to order 7 at seven forced levels of x, nine since the pair moved near its triode edge (note "Model's forced levels at the pair's triode edge") (bench/model_forced.sp), with the quad off and the nodes held. An .ac run of the held core then showed x moving 0.78 V per volt of EMF, so the pair side's admittance with the quad off (0.19 mS and 197 fF a node at tt) is taken too, and its conductance acts on x less a copy of x high-passed at 53 MHz (doc/notes/model-gain-agreement.md, section 4.2).
     - The model bench checks its held gain, the same tables with the gates held, against the held core's .ac gain and fails beyond 0.1 dB. It reads 0.020 to 0.062 dB low at the five corners (`signoff sim signoff/ilmix.toml model -j 5` on commit 333f1f1, and the CI run of commit d2c7c8b), against the plan's 0.05 dB, which tt misses by 0.012 dB. The compression at ss_hot reads 0.75 dB above the row, within 1 dB (doc/notes/model-against-transistors.md).
   * - R19
     - A device table at one drain voltage reads the drains' swing at the 1 dB point (0.48 to 0.70 V peak) as source motion, with up to 0.14 V of threshold error through the body effect.
     - high
     - The drains are states with their load, whose capacitance comes from the held core's load pole, and the quad device is a table of I_D over V_GS, V_S and V_DS from DC sweeps of one kit device at the corner, bulk at ground (bench/model_device.sp). The followers come from their DC transfer and the held core's IF response.
     - Compression within 1 dB of the compression row at every corner in the CI run of commit d2c7c8b, +0.19 dB at ss_cold and +0.75 dB at ss_hot. The model prints its least quad V_DS at -30 dBm (0.38 V at ss_hot at least), beside the diagnostic bench's least quad margin at the crossing, which is V_DS less the saturation voltage and so a different figure (0.422 V at ss_hot in the CI run of commit 9d6417a).
   * - R20
     - A solve through whole IF periods in time does not fit 3 CPU minutes, and the third-order product lies 90 dB below the drain current.
     - high
     - Two time scales: at each phase of the RF against the LO the periodic state over one LO period is found by shooting, 64 steps a period, vectorised over the phases and levels in numpy, and the IF comes from the phases. The commutation deck goes, and the conversion deck moves to an 8 MHz IF.
     - Outside CI, one solve through 2 us in time at tt met the two time scales' gain within 0.0003 dB and their two-tone intercept within 0.009 dB, against bounds of 0.02 and 0.1 dB (doc/notes/model-gain-agreement.md, section 4.3). The bench's CPU seconds at every corner are in doc/notes/model-run-time.md, section 9, and the README's run-time table gives those of the last CI run.
   * - R21
     - The fit gave no a2, the single-ended drive's systematic second-order part was missed, and the product lies near the bench's floor.
     - high
     - Planned for a later issue: a2 of each side from the forced run (the table already holds c_2), samples compared one by one, -20 dBm tones over 2 us with the slope checked.
     - Not built. signoff/pending lists model_iip2.
   * - R22
     - C_x read low by the quad's gate-drain overlap and at the held x level only, and 8 % of C_x moves the starvation edge by about 1.1 dB at ss_cold.
     - medium
     - C_x comes from the imaginary part of the forcing sources' admittance at 1.733 GHz at every forced level, with the gates held and at the crossing and the drains held at AC ground, so that nothing reached through a channel counts. It reads 220 to 230 fF at the held x level, 60 % above the old 139 fF. The part above the pair side's is the quad's own, which each conducting device couples to its gate.
     - The model's least quad-half current at -30 dBm against the starvation bench, which runs the schematic core. The model on the schematic core (`signoff sim signoff/ilmix.toml model -j 5 --schematic` on commit 333f1f1, outside CI) reads within 0.03 mA at tt (+0.025), ss_hot (+0.026) and ff_cold (-0.003), and misses at ss_cold (-0.055) and ff_hot (-0.033). With the core extracted, as CI runs it, C_x is about 45 fF larger and it reads 0.039 to 0.057 mA below the bench. signoff/pending lists the aim as missed, with its attempts in doc/notes/model-gain-agreement.md, section 4.4.
   * - R23
     - The I/Q pair's weakest case was no row. At slow MOS with fast passives, 85 C and 3.0 V (ss_bcs_hot) its weaker path read 10.58 dB against the single mixer's 11.11 dB, and 9.99 dB with 2LO at -9 dBm a side, so a lever screened on the single mixer could pass CI and lose the pair's 10 dB.
     - high
     - The pair's conversion joins signoff/crossings.toml at ss_bcs_hot and at fast MOS with slow passives, -40 C and 3.0 V (ff_wcs_cold), with its gain (10 dB) and image rejection (30 dB) limits. The loss was traced to the divider's drive, a near-square wave of 0.786 V whose fundamental lay 1.7 dB below the single mixer's sine, and not to the shared rf pin or the bias nets. The divider's tails went from 44 to 52 units (note "Drive of the I/Q pair").
     - The rows iq_cg_crossings and iq_image_rejection_crossings in the CI run of commit d386a24, 10.90 dB and 65.9 dB at ss_bcs_hot and 16.36 dB and 61.6 dB at ff_wcs_cold. The pair's weaker path lies within 0.2 dB of the single mixer at every corner and crossing (note "Drive of the I/Q pair", section 9). The trade curve of the compression levers takes the single mixer's gain from the model, and the pair's offset from it is stated beside the curve in the datasheet.
   * - R24
     - The divider's drive budget had no row and about 0.15 dB of gain over the LO buffer's need at ss_bcs_hot, and a held-back slip of the divider's drive left 0.40 V of swing and 8.7 dB of gain there while every row passed.
     - high
     - The least swing at the LO buffers' inputs is a row of the project's own, at least 0.67 V at every corner (signoff/ilmix.toml) and at ss_bcs_hot (signoff/crossings.toml), with the planted slip divider_tail_length, both tails typed 2 um long. The tails of 52 units raised the swing at ss_bcs_hot from 0.794 to 0.98 V. The pair's 2LO range is stated by its gain, and the divider's own range apart from it. The buffer's input coupling of 1.35 pF was tried and taken back, since it cost the single mixer compression at ss_cold. The divider's R_L C is checked again when the divider is drawn.
     - The divider_swing rows in the CI run of commit d386a24 (least 1.017 V at ff_hot, 0.981 V at ss_bcs_hot) and the fault check, which caught the slip. The 2LO sweep at ss_bcs_hot held 10 dB down to -12 dBm a side on commit 13e80f8 and down to about -10.7 dBm a side on the landed design (commit 34067b8, outside CI), which read 10.44 dB at -9 dBm a side there (`signoff sim signoff/crossings.toml iq_conversion --corner ss_bcs_hot --at lo2_amplitude=0.2244` on commit de3655e, whose netlists are those of commit d386a24) (note "Drive of the I/Q pair", sections 6 and 9).
   * - R25
     - A load drop held against the resistor corner needs a voltage that the corners do not move, and the candidates either cancel the correction or move the wrong way at the slow, cold corners.
     - high
     - The voltage was named and shown before any build. The diagnostic bench now prints the load drop, the load and the reference diodes' gate-source voltages. I_Q R_L spans -12.0 to +11.7 % of its typical value over the eight cases, and no voltage available here holds it within 3 %: an NMOS V_GS spans 9.4 % each way, the bleed diode's V_SG 7.8 % and the supply 9.1 %. The lever was not built, and the quad gate shift and the bleed share led (note "Compression stretch", sections 2 and 3).
     - The diagnostic bench of signoff/margins.toml at the eight cases, outside CI on the tree of commit 8426bee, and the compression rows with the core extracted in the CI run of commit d386a24, -9.85 dBm at ss_cold, -8.92 dBm at ss_hot and -10.14 dBm at ff_wcs_cold. The stretch stays unmet at ss_cold and ff_cold and is listed in signoff/pending.
   * - R26
     - A low-power mode through the shared bias would scale the divider's tails and the quad gate shift with the reference, stopping the divider and taking the pair's margin at ss_bcs_hot.
     - medium
     - Planned for the modes, after every block is drawn: the mode switches gate-connected unit groups of the tail, the bleed, the bleed reference and the LO buffer's tail, and keeps vb_tail, the shift's current and the divider at full current, with rows of its own.
     - Not built. The modes are the last step of the plan's work beyond the specification.
   * - R27
     - Extracted finger by finger, the LO chain, the followers and the bias would add about 60 MOS instances to the mixer and 240 to the pair, about 50 CPU minutes on CI.
     - medium
     - Planned for the drawn blocks: each block's drawing is timed first with one extracted conversion and one iq_conversion run, the LO chain is drawn first, and runs are cut only where before and after trials show the figures unmoved.
     - Not built. The CI run of commit eaaef52, with the pair's crossings added, took 16.2 minutes on 8 cores and 105.2 CPU minutes, and that of commit bffebc5, on the same benches on a slower machine, 34.4 minutes and 223.9 CPU minutes, beyond the aim of 30 minutes and 180 CPU minutes, as the README's run-time section gives.

2. Sound as planned
===================

The power sum, the input power convention, the noise folding factor of pi^2/4 and the absence of any loop or self-biased block held in the runs. The work beyond the specification added no loop and no self-biased block. In the CI run of commit d386a24 the supply power is 19.73 mW at typical, and the noise estimate 11.97 dB with the core extracted, with 13.43 dB on the schematic of the same commit.
