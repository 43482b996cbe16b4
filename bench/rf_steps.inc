* ============================================================================
* rf_steps.inc         RF source stepped in level every 0.6 us
* ============================================================================
* EMF peaks for -30, -15, -12, -10, -8, -6 and -4 dBm available from 50 ohm.
* The first level also covers the 0.4 us of start-up before the first read.

brf    rf_source 0 v = pwl(time,
+        0,      0.02000, 1.0u,   0.02000,
+        1.002u, 0.11247, 1.6u,   0.11247,
+        1.602u, 0.15887, 2.2u,   0.15887,
+        2.202u, 0.20000, 2.8u,   0.20000,
+        2.802u, 0.25179, 3.4u,   0.25179,
+        3.402u, 0.31698, 4.0u,   0.31698,
+        4.002u, 0.39905, 4.6u,   0.39905) * sin(2 * pi * 868.5meg * time)
