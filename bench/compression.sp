* ============================================================================
* compression.sp       input 1 dB compression from a stepped RF level
* ============================================================================

.include netlist/ilmix_core.spice
.include netlist/ilmix.spice

* Supply and reference
vdd    vdd   0     {vdd}
iref   vdd   iref  50u

* RF stepped every 0.6 us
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
rrf    rf_source rf 50

* LO at -3 dBm a side, 866.5 MHz, antiphase
vlop   lo_p_source 0 sin(0 0.447 866.5meg)
rlop   lo_p_source lo_p 50
vlon   lo_n_source 0 sin(0 -0.447 866.5meg)
rlon   lo_n_source lo_n 50

* Channel filter input
cifp   if_p  0     2p
cifn   if_n  0     2p

xdut   vdd 0 rf lo_p lo_n if_p if_n iref ilmix

* Ports only, so the bench runs on the drawn core as well
.save v(if_p) v(if_n) v(rf) v(rf_source)

.control
set wr_singlescale
set wr_vecnames
tran 23p 4.6u 0 23p
wrdata compression.txt v(if_p) v(if_n) v(rf) v(rf_source)
.endc

.end
