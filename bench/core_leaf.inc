* ============================================================================
* core_leaf.inc        Gilbert core from its leaf cells, schematic
* ============================================================================
* signoff replaces every instance of ilmix_core by its extracted netlist, so
* a bench that wants the schematic core uses this one. Its quad-source nodes
* carry 30 fF of estimated wiring each, as the schematic runs before layout.

.subckt ilmix_core_leaf vdd vss rf lo_qp lo_qn out_p out_n vb_rf vb_tail vb_bleed

xgm    rf    x_p x_n vb_rf vb_tail vss ilmix_gm
xbleed vdd   x_p x_n vb_bleed ilmix_bleed
xquad  vdd   vss x_p x_n lo_qp lo_qn out_p out_n ilmix_quad

* Wire estimates
cw_xp  x_p   vss 30f
cw_xn  x_n   vss 30f

.ends ilmix_core_leaf
