* ============================================================================
* ilmix_quad.spice     NMOS switching quad with rppd loads
* ============================================================================

.subckt ilmix_quad vdd vss x_p x_n lo_qp lo_qn out_p out_n

* Switching quad
xm1    out_p lo_qp x_p vss sg13_hv_nmos w=40u l=0.45u ng=4   ; near 0.3 V overdrive at the crossing at 1.08 mA, small LO load
xm2    out_n lo_qn x_p vss sg13_hv_nmos w=40u l=0.45u ng=4
xm3    out_n lo_qp x_n vss sg13_hv_nmos w=40u l=0.45u ng=4
xm4    out_p lo_qn x_n vss sg13_hv_nmos w=40u l=0.45u ng=4

* Loads
xrl1   vdd   out_p vss rppd w=5u l=19.3u                ; 1.0 kohm, 1.1 V drop at 1.08 mA, sized for gain at the pair's gm_eff
xrl2   vdd   out_n vss rppd w=5u l=19.3u

* IF filter
xcf1   out_p vss   cap_cmim w=36u l=36u                 ; 2.0 pF, pole near 80 MHz against the load
xcf2   out_n vss   cap_cmim w=36u l=36u

.ends ilmix_quad
