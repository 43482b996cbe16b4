* ============================================================================
* ilmix_bias.spice     mirror bias from the reference current
* ============================================================================

.subckt ilmix_bias vdd vss iref vb_tail vb_bleed vb_rf vb_lo vb_lobuf

* Reference diode
xmd    iref  iref  vss vss sg13_hv_nmos w=20u l=1u ng=2    ; 50 uA, one unit of every NMOS sink
* The tail sits at 0.33 V against this diode's 0.84 V, so DIBL leaves its 65 units carrying 60 units' current.
xrtf   iref  vb_tail vss rppd w=0.5u l=5u                 ; 2.5 kohm, with the decoupling a 5 ns filter
xctf   vb_tail vss cap_cmim w=36u l=36u                   ; 2.0 pF against LO kickback from the sinks

* PMOS mirror reference
xmn1   pd    vb_tail vss vss sg13_hv_nmos w=20u l=1u ng=2  ; 50 uA, one unit
xmpd   pd    pd    vdd vdd sg13_hv_pmos w=20u l=2u ng=2    ; PMOS unit, 0.6 V overdrive

* Pair gate bias
* The stack puts the tail's drain at 75 uA times rt and the pair's gate one replica VGS above.
xmprf  vb_rf pd    vdd vdd sg13_hv_pmos w=30u l=2u ng=3    ; 75 uA
xmrf   vb_rf vb_rf rfs vss sg13_hv_nmos w=8u l=0.5u       ; pair replica, 1/20 of its width at 1/20 of its current
xrsrf  rfs   rft   vss rsil w=1u l=50u                    ; 20 times the degeneration
xrt    rft   vss   vss rppd w=1u l=16.5u                  ; 4.4 kohm, 0.33 V on the tail at 75 uA
xcrf   vb_rf vss   cap_cmim w=36u l=36u                   ; 2.0 pF, holds vb_rf against RF from the gate resistors

* Bleed reference
* The tail replica runs at the tail's own drain voltage, so tail and bleed share one mirror error.
xmtr   trep  vb_tail vss vss sg13_hv_nmos w=32.5u l=1u ng=3 ; tail replica at 1/40, 75 uA
xrsb   bs    trep  vss rsil w=1u l=50u                    ; 20 times the degeneration
xmpb   bd    vb_rf bs  vss sg13_hv_nmos w=8u l=0.5u       ; pair replica at the pair's current density
xmbd   bd    bd    vdd vdd sg13_hv_pmos w=12.7u l=2u ng=1  ; bleed diode, 110u / 12.7u gives 0.65 mA a side
xrbf   bd    vb_bleed vss rppd w=0.5u l=5u                ; 2.5 kohm filter
xcbl   vdd   vb_bleed cap_cmim w=36u l=36u                ; 2.0 pF to vdd, the bleed sources' reference

* Quad gate bias
* A pair replica follows vb_rf down to the pair's source voltage, and 0.4 V of shift
* in rsh sets the pair's drain-source voltage. A quad replica adds the quad's own VGS.
xmsf   vdd   vb_rf slo vss sg13_hv_nmos w=9.6u l=0.6u     ; pair replica as follower, 0.6 um at vdd, same W/L
xmsk   slo   vb_tail vss vss sg13_hv_nmos w=50u l=1u ng=5  ; 125 uA, follower and shift currents
xrsh   hlo   slo   vss rppd w=0.5u l=15u                  ; 8 kohm, 0.4 V at 50 uA
xmqr   vb_lo vb_lo hlo vss sg13_hv_nmos w=4.7u l=0.45u    ; quad replica at the crossing current density
xmplo  vb_lo pd    vdd vdd sg13_hv_pmos w=20u l=2u ng=2    ; 50 uA
xclo   vb_lo vss   cap_cmim w=36u l=36u                   ; 2.0 pF, holds vb_lo against LO from the gate resistors

* LO buffer input bias
xrlb   vb_lo vb_lobuf vss rppd w=0.5u l=20u               ; 10 kohm isolation from the quad gate bias
xclb   vb_lobuf vss cap_cmim w=25u l=25u                  ; 1.0 pF, a 10 ns filter with the isolation resistor

.ends ilmix_bias
