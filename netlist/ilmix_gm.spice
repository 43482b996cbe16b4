* ============================================================================
* ilmix_gm.spice       degenerated NMOS transconductor pair with tail
* ============================================================================

.subckt ilmix_gm rf x_p x_n vb_rf vb_tail vss

* RF coupling and gate bias
xcin   rf    g_p   cap_cmim w=45u l=45u                 ; 3.0 pF, 20x the bootstrapped gate for -0.4 dB
xrgp   vb_rf g_p   vss rppd w=0.5u l=40u                ; 20 kohm, RC 64 ns, settles before 0.5 us

* Other gate held at AC ground
xcgnd  g_n   vss   cap_cmim w=45u l=45u                 ; 3.0 pF, 61 ohm at 868 MHz against the RF gate's 50 ohm
xrgn   vb_rf g_n   vss rppd w=0.5u l=40u                ; matches the RF side's bias resistor

* Pair
xm1    x_p   g_p   s_p vss sg13_hv_nmos w=320u l=0.5u ng=32 ; 1.78 mA near 0.23 V overdrive, gm for the noise stretch
xm2    x_n   g_n   s_n vss sg13_hv_nmos w=320u l=0.5u ng=32

* Degeneration
xrs1   s_p   tail  vss rsil w=4u l=2.5u                 ; 5 ohm for low noise, the model's IIP3 keeps -1.63 dBm at ss_cold
xrs2   s_n   tail  vss rsil w=4u l=2.5u

* Tail
xmt    tail  vb_tail vss vss sg13_hv_nmos w=1500u l=1u ng=75  ; 3.57 mA, 75 units, 10 of them for the quad's current

.ends ilmix_gm
