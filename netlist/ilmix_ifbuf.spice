* ============================================================================
* ilmix_ifbuf.spice    source-follower IF buffers
* ============================================================================

.subckt ilmix_ifbuf vdd vss out_p out_n if_p if_n vb_tail

* Followers
xm1    vdd   out_p if_p vss sg13_hv_nmos w=80u l=0.6u ng=8   ; wide for noise and sink headroom, drain at vdd, so 0.6 um
xm2    vdd   out_n if_n vss sg13_hv_nmos w=80u l=0.6u ng=8

* Sinks
xms1   if_p  vb_tail vss vss sg13_hv_nmos w=100u l=1u ng=5   ; 0.25 mA, five units of the tail's finger
xms2   if_n  vb_tail vss vss sg13_hv_nmos w=100u l=1u ng=5

.ends ilmix_ifbuf
