* ============================================================================
* ilmix_bias.spice     mirror bias from the reference current
* ============================================================================

.subckt ilmix_bias vdd vss iref vb_tail vb_bleed vb_rf vb_lo vb_lobuf

* Reference diode
xmd    iref  iref  vss vss sg13_hv_nmos w=20u l=1u ng=1    ; 50 uA, one NMOS unit, the tail's finger
* The tail sits near 0.36 V against this diode's 0.84 V, so DIBL leaves each tail unit 95 % of the diode's current.
xrtf   iref  vb_tail vss rppd w=0.5u l=5u                 ; 2.5 kohm, with the decoupling a 5 ns filter
xctf   vb_tail vss cap_cmim w=36u l=36u                   ; 2.0 pF against LO kickback from the sinks

* PMOS mirror reference
xmn1   pd    vb_tail vss vss sg13_hv_nmos w=20u l=1u ng=1  ; 50 uA, one unit
xmpd   pd    pd    vdd vdd sg13_hv_pmos w=20u l=2u ng=2    ; two PMOS units of 10 um by 2 um, 25 uA each

* Pair gate bias
* The stack puts the pair's gate one replica VGS and one degeneration drop above rft,
* and rft copies the tail's drain.
xmprf  vb_rf pd    vdd vdd sg13_hv_pmos w=30u l=2u ng=3    ; 75 uA, three units
xmrf   vb_rf vb_rf rfs vss sg13_hv_nmos w=13.867u l=0.5u  ; pair replica, 75 uA at the pair's density
xrsrf  rfs   rft   vss rsil w=1u l=12.5u                  ; 20 times the degeneration's squares
xcrf   vb_rf vss   cap_cmim w=36u l=36u                   ; 2.0 pF, holds vb_rf against RF from the gate resistors

* Tail drain reference
* A tail replica sinks at rft, and a follower holds rft at the VGS of a six-high
* stack of units less its own VGS. The stack runs at six times the unit density,
* so rft sits a fixed share of the overdrive above the tail's saturation voltage,
* and tracks it over MOS corner and temperature, not over the resistor corner.
xmtt   rft   vb_tail vss vss sg13_hv_nmos w=40u l=1u ng=2  ; tail replica, 2 units at the tail's density, 92 uA
xmfc   vdd   vg    rft vss sg13_hv_nmos w=20u l=1u ng=1    ; follower, one unit, carries 17 uA
xmpg   vg    pd    vdd vdd sg13_hv_pmos w=20u l=2u ng=2    ; 50 uA into the stack, two units
xmg1   vg    vg    g1  vss sg13_hv_nmos w=20u l=1u ng=1    ; stack of six units in series, 6 um of length
xmg2   g1    vg    g2  vss sg13_hv_nmos w=20u l=1u ng=1
xmg3   g2    vg    g3  vss sg13_hv_nmos w=20u l=1u ng=1
xmg4   g3    vg    g4  vss sg13_hv_nmos w=20u l=1u ng=1
xmg5   g4    vg    g5  vss sg13_hv_nmos w=20u l=1u ng=1
xmg6   g5    vg    vss vss sg13_hv_nmos w=20u l=1u ng=1

* Bleed reference
* The tail replica runs at the tail's own drain voltage, so tail and bleed share one mirror error.
xmtr   trep  vb_tail vss vss sg13_hv_nmos w=80u l=1u ng=4   ; tail replica, 4 of the tail's 75 units, 185 uA
xrsb   bs    trep  vss rsil w=1u l=5.769u                 ; the degeneration's drop at 185 uA, 9.2 times its squares
xmpb   bd    vb_rf bs  vss sg13_hv_nmos w=30u l=0.5u ng=3 ; three pair fingers, 62 against the pair's 56 uA a finger
xmbd   bd    bd    vdd vdd sg13_hv_pmos w=15u l=1.5u ng=3  ; bleed diode, 3 of the bleed's fingers, 11 / 3 gives 0.70 mA a side
xrbf   bd    vb_bleed vss rppd w=0.5u l=5u                ; 2.5 kohm filter
xcbl   vdd   vb_bleed cap_cmim w=36u l=36u                ; 2.0 pF to vdd, the bleed sources' reference

* Quad gate bias
* A pair replica follows vb_rf down to the pair's source voltage, and 0.3 V of shift
* in rsh sets the pair's drain-source voltage. A quad replica adds the quad's own VGS.
xmsf   vdd   vb_rf slo vss sg13_hv_nmos w=11.093u l=0.6u  ; pair replica as follower at 50 uA, 0.6 um at vdd, same W/L
xmsk   slo   vb_tail vss vss sg13_hv_nmos w=40u l=1u ng=2  ; 2 units, 100 uA, follower and shift currents
xrsh   hlo   slo   vss rppd w=0.5u l=11.25u               ; 6 kohm, 0.3 V at 50 uA, quad room at 3.0 V
xmqr   vb_lo vb_lo hlo vss sg13_hv_nmos w=4.7u l=0.45u    ; quad replica, 10.6 uA/um against the quad's 13.5 at its crossing
xmplo  vb_lo pd    vdd vdd sg13_hv_pmos w=20u l=2u ng=2    ; 50 uA
xclo   vb_lo vss   cap_cmim w=36u l=36u                   ; 2.0 pF, holds vb_lo against LO from the gate resistors

* LO buffer input bias
xrlb   vb_lo vb_lobuf vss rppd w=0.5u l=20u               ; 10 kohm isolation from the quad gate bias
xclb   vb_lobuf vss cap_cmim w=25u l=25u                  ; 1.0 pF, a 10 ns filter with the isolation resistor

.ends ilmix_bias
