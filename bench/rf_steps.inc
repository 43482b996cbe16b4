* ============================================================================
* rf_steps.inc         RF source stepped in level every 0.28 us
* ============================================================================
* EMF peaks for -30, -15, -12, -10, -8 and -6 dBm available from 50 ohm.
* Each deck sets a 4 MHz IF, and each level is read over one IF period,
* 0.25 us, from 30 ns after its change. The first level is read from
* 0.15 us, because its gain still falls by 0.002 dB between 0.1 and 0.15 us
* of the start-up. The sweep ends at -6 dBm, 1.06 dB above the highest 1 dB
* point, that of ff_hot, where the gain has fallen 1.28 dB. A knee above
* -6 dBm makes the measurement stop with an error, never pass.

brf    rf_source 0 v = pwl(time,
+        0,      0.02000, 0.40u,  0.02000,
+        0.402u, 0.11247, 0.68u,  0.11247,
+        0.682u, 0.15887, 0.96u,  0.15887,
+        0.962u, 0.20000, 1.24u,  0.20000,
+        1.242u, 0.25179, 1.52u,  0.25179,
+        1.522u, 0.31698, 1.80u,  0.31698) * sin(2 * pi * 868.5meg * time)
