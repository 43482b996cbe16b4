* ============================================================================
* rf_steps.inc         RF source stepped in level every 0.53 us
* ============================================================================
* EMF peaks for -30, -15, -12, -10, -8 and -6 dBm available from 50 ohm.
* The first level also covers the start-up, so its read starts at 0.1 us.
* A level settles within 20 ns of its change, and each is read over one IF
* period after 30 ns. The sweep ends at -6 dBm, 1.06 dB above the highest
* 1 dB point, that of ff_hot, where the gain has fallen 1.28 dB. A knee
* above -6 dBm makes the measurement stop with an error, never pass.

brf    rf_source 0 v = pwl(time,
+        0,      0.02000, 0.60u,  0.02000,
+        0.602u, 0.11247, 1.13u,  0.11247,
+        1.132u, 0.15887, 1.66u,  0.15887,
+        1.662u, 0.20000, 2.19u,  0.20000,
+        2.192u, 0.25179, 2.72u,  0.25179,
+        2.722u, 0.31698, 3.25u,  0.31698) * sin(2 * pi * 868.5meg * time)
