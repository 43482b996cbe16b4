* ============================================================================
* rf_steps.inc         RF source stepped in level every 0.55 us
* ============================================================================
* EMF peaks for -30, -15, -12, -10, -8, -6 and -4 dBm available from 50 ohm.
* The first level also covers the 0.2 us of start-up, so its read starts at
* 0.25 us. A level settles within 20 ns of its change, and each is read over
* one IF period after 50 ns. The -4 dBm step keeps the sweep about 3 dB above
* the highest 1 dB point, that of ff_hot.

brf    rf_source 0 v = pwl(time,
+        0,      0.02000, 0.75u,  0.02000,
+        0.752u, 0.11247, 1.3u,   0.11247,
+        1.302u, 0.15887, 1.85u,  0.15887,
+        1.852u, 0.20000, 2.4u,   0.20000,
+        2.402u, 0.25179, 2.95u,  0.25179,
+        2.952u, 0.31698, 3.5u,   0.31698,
+        3.502u, 0.39905, 4.05u,  0.39905) * sin(2 * pi * 868.5meg * time)
