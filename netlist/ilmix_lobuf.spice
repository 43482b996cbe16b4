* ============================================================================
* ilmix_lobuf.spice    CML LO buffer driving the quad gates
* ============================================================================

.subckt ilmix_lobuf vdd vss lo_p lo_n lo_qp lo_qn vb_lobuf vb_lo vb_tail

* Input coupling and bias
xcip   lo_p  a_p   cap_cmim w=20u l=20u                   ; 0.6 pF, 0.6 dB against the pair's gate
xcin   lo_n  a_n   cap_cmim w=20u l=20u
xrip   vb_lobuf a_p vss rppd w=0.5u l=20u                 ; 10 kohm, 200 times the 50 ohm drive
xrin   vb_lobuf a_n vss rppd w=0.5u l=20u

* CML pair
xm1    d_n   a_p   t   vss sg13_hv_nmos w=20u l=0.45u ng=2   ; switches fully on 0.9 V differential LO
xm2    d_p   a_n   t   vss sg13_hv_nmos w=20u l=0.45u ng=2
xmt    t     vb_tail vss vss sg13_hv_nmos w=560u l=1u ng=28  ; 1.4 mA, 28 units

* Loads
xrl1   vdd   d_n   vss rppd w=5u l=19u                    ; 1.0 kohm, LO swing for gain at slow MOS with low loads
xrl2   vdd   d_p   vss rppd w=5u l=19u

* Output coupling to the quad gates
xcop   d_p   lo_qp cap_cmim w=30u l=30u                   ; 1.35 pF, six times the two quad gates
xcon   d_n   lo_qn cap_cmim w=30u l=30u
xrop   vb_lo lo_qp vss rppd w=0.5u l=20u                  ; 10 kohm, RC 14 ns with the coupling
xron   vb_lo lo_qn vss rppd w=0.5u l=20u

.ends ilmix_lobuf
