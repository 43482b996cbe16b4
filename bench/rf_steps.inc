* ============================================================================
* rf_steps.inc         RF source stepped in level every 0.55 us
* ============================================================================
* EMF peaks for -30, -15, -12, -10, -8, -6 and -4 dBm available from 50 ohm.
* The first level also covers the 50 ns of start-up, so its read starts at
* 0.1 us. A level settles within 20 ns of its change, and each is read over
* one IF period after 50 ns. The -4 dBm step keeps the sweep about 3 dB above
* the highest 1 dB point, that of ff_hot.

brf    rf_source 0 v = pwl(time,
+        0,      0.02000, 0.60u,  0.02000,
+        0.602u, 0.11247, 1.15u,  0.11247,
+        1.152u, 0.15887, 1.70u,  0.15887,
+        1.702u, 0.20000, 2.25u,  0.20000,
+        2.252u, 0.25179, 2.80u,  0.25179,
+        2.802u, 0.31698, 3.35u,  0.31698,
+        3.352u, 0.39905, 3.90u,  0.39905) * sin(2 * pi * 868.5meg * time)
