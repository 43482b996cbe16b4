* ============================================================================
* extracted_astray.spice    flat core with a quad finger astray
* ============================================================================

.subckt core vdd vss lo_qp lo_qn out_p out_n
x0     out_p lo_qp x_p vss sg13_hv_nmos w=10u l=0.45u
x1     out_p lo_qp x_p vss sg13_hv_nmos w=10u l=0.45u
x2     out_n lo_qn x_p vss sg13_hv_nmos w=10u l=0.45u
x3     out_n lo_qn x_p vss sg13_hv_nmos w=10u l=0.45u
x4     out_n lo_qp x_n vss sg13_hv_nmos w=10u l=0.45u
x5     x_n   lo_qp out_n vss sg13_hv_nmos w=10u l=0.45u
x6     out_p lo_qn x_n vss sg13_hv_nmos w=10u l=0.45u
x7     xquad_out_p lo_qn x_n vss sg13_hv_nmos w=10u l=0.45u
x8     vdd   out_p vss rppd w=5u l=27u
x9     out_n vdd   vss rppd w=2.5u l=27u
x11    vdd   out_n vss rppd w=2.5u l=27u
x10    x_p   x_n   vss vss sg13_hv_nmos w=10u l=1u
c0     x_p   vss   12f
.ends core
