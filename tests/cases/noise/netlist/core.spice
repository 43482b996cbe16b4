* ============================================================================
* core.spice           small schematic for the noise device classes
* ============================================================================

.subckt core vdd vss lo_qp lo_qn out_p out_n
xquad  vdd vss x_p x_n lo_qp lo_qn out_p out_n quad
xmt    x_p x_n vss vss sg13_hv_nmos w=10u l=1u
.ends core

.subckt quad vdd vss x_p x_n lo_qp lo_qn out_p out_n
xm1    out_p lo_qp x_p vss sg13_hv_nmos w=20u l=0.45u ng=2
xm2    out_n lo_qn x_p vss sg13_hv_nmos w=20u l=0.45u ng=2
xm3    out_n lo_qp x_n vss sg13_hv_nmos w=20u l=0.45u ng=2
xm4    out_p lo_qn x_n vss sg13_hv_nmos w=20u l=0.45u ng=2
xrl1   vdd   out_p vss rppd w=5u l=27u
xrl2   vdd   out_n vss rppd w=5u l=27u
.ends quad

.subckt buffer vdd vss out_p out_n if_p if_n bias
xm1    vdd   out_p if_p vss sg13_hv_nmos w=40u l=0.6u ng=4
xm2    vdd   out_n if_n vss sg13_hv_nmos w=40u l=0.6u ng=4
xms1   if_p  bias  vss  vss sg13_hv_nmos w=100u l=1u ng=10
xms2   if_n  bias  vss  vss sg13_hv_nmos
+      w=100u l=1u ng=10
.ends buffer
