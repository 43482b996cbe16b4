* ============================================================================
* ilmix_core.spice     Gilbert core: transconductor, bleed and quad
* ============================================================================

.subckt ilmix_core vdd vss rf lo_qp lo_qn out_p out_n vb_rf vb_tail vb_bleed

xgm    rf    x_p x_n vb_rf vb_tail vss ilmix_gm
xbleed vdd   x_p x_n vb_bleed ilmix_bleed
xquad  vdd   vss x_p x_n lo_qp lo_qn out_p out_n ilmix_quad

.ends ilmix_core
