=====================
ilmix design review
=====================

1. Findings
===========

The plan was reviewed by reading and hand calculation before any design work, and a second reading of the plan added case S1. The table below keeps each failing case, its severity, the fix taken and the test or run that covers it. Figures are from the whole ``signoff run`` of each configuration on commit 4d1c76f, on the schematic, unless the row names another run.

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
     - In the whole run of commit 8184914 the compression bench printed the least quad-half current at each level and corner. It fell below 2 uA between -12 and -8 dBm while the 1 dB point stayed at -9.96 dBm or above. That probe reads the core's devices, so the compression bench no longer prints it, and the diagnostic bench gives the quad-half current at -30 dBm only.
   * - R2
     - A DC sweep gives the model no transconductance, since the coupling capacitor blocks it, and would miss the coupling and C_x losses.
     - high
     - The model's cubic is to be fitted from a transient of the held core and checked against an .ac run.
     - Not built yet. The model and its rows are listed in signoff/pending.
   * - R3
     - The quad current is the difference of two mirrored currents, and a tail mirror at 0.3 V against a diode near 0.8 V reads low.
     - high
     - The bleed reference is a tail replica at the tail's own drain voltage. The tail mirror read 8 % low and was widened to 65 units.
     - The diagnostic bench prints tail, bleed and quad-half currents at every corner and crossing (0.827 to 0.851 mA a half). The mirrors and replicas are whole units of the core's own fingers. Outside CI, ff_cold with the bleed 3 % wide and the tail 5 % narrow gave -8.91 dBm (doc/notes/mirror-error-at-ff-cold.md).
   * - R4
     - The headroom stack was summed at a loose corner and left out the tail's common-mode swing and the quad overdrive at the RF peak.
     - medium
     - Margins are measured at every corner. The quad gate shift was cut to 0.4 V after the first run left -11.3 dBm at ss_cold. The tail's drain is referred to its saturation voltage by a stack of units, not to an rppd drop.
     - The diagnostic bench prints the least margin of the tail, pair, quad, bleed, sinks and LO buffer, with the saturation voltage of each time point, at the five corners and three crossings. The least tail margin is 0.130 V at ss_cold, and the least pair margin 0.117 V at the slow MOS and fast passives crossing, hot.
   * - R5
     - The gain allowance is thin at the hot corners with fast resistors.
     - medium
     - Gain at every corner is measured and a larger pair brought typical to 13.5 dB.
     - The crossing of slow MOS with fast passives at 85 C and 3.0 V read 10.68 dB and is now a row of signoff/crossings.toml. The LO buffer's loads of 1.0 kohm raised it to 11.28 dB on the schematic, and the compression at fast MOS with slow passives, cold, reads -10.96 dBm.
   * - R6
     - Separate compression transients per level would exceed the CPU budget on 2 cores.
     - medium
     - One stepped transient per corner with seven levels, and the fault aimed at the typical gain row.
     - The whole run took 3 min 2 s on 8 cores and 19 min 42 s of CPU. The whole CI run, pinned to 2 cores with taskset, took 9 min 32 s. Both are stated in the README. No machine with only 2 cores was tried.
   * - R7
     - An offset budget near the limit fails for some seeds, since 30 samples give a standard error of 13 % on sigma.
     - medium
     - Loads of 5 um by 27 um and long follower sinks.
     - offset_mismatch reads 20.3 mV at 3 sigma of 30 samples (24.0 mV on the netlists of commit 8184914). Outside CI, ``make offset-200`` gave 21.9 mV at 3 sigma of 200 samples on the netlists of commit 8184914, above the 20 mV internal budget (doc/notes/offset-200-samples.md), and was not run again.
   * - S1
     - A wide tail loads its node at 868 MHz, so the driven half carries more than half of the RF current and starves first.
     - medium
     - Held, with a smaller effect than feared. The tail is 1.3 mm at L of 1 um with a saturation voltage near 0.2 V, and PSP gives 0.28 pF on its drain rather than 2 pF.
     - The diagnostic bench prints the driven half's share, 0.577 to 0.601 over the corners and crossings. The compression row includes it.

2. Sound as planned
===================

The power sum, the input power convention, the noise folding factor of pi^2/4 and the absence of any loop or self-biased block held in the runs. The supply power is 18.22 mW at typical and the noise estimate 14.55 dB.
