* ============================================================================
* ilmix_iq.spice       I/Q pair behind the quadrature divider
* ============================================================================

.subckt ilmix_iq vdd vss rf lo2_p lo2_n if_ip if_in if_qp if_qn iref

* Shared bias
* One reference feeds both paths and the divider, so the two paths' currents
* share its error and only their own mirrors and devices set the gain imbalance.
xbias   vdd vss iref vb_tail vb_bleed vb_rf vb_lo vb_lobuf ilmix_bias

* Quadrature divider
* The clock pairs sit at vb_rf, a pair's VGS above a tail at its own drain
* reference, so the divider's tails keep 0.35 V or more over the corners.
* The slave lags the master, so its outputs go crossed into the Q path and the
* Q LO leads: I + jQ then turns at +f_IF for an RF above the LO.
xdiv    vdd vss lo2_p lo2_n lo_ip lo_in lo_sp lo_sn vb_tail vb_rf ilmix_div2

* I path
xcore_i  vdd vss rf gate_ip gate_in out_ip out_in vb_rf vb_tail vb_bleed ilmix_core
xlobuf_i vdd vss lo_ip lo_in gate_ip gate_in vb_lobuf vb_lo vb_tail ilmix_lobuf
xifbuf_i vdd vss out_ip out_in if_ip if_in vb_tail ilmix_ifbuf

* Q path, LO crossed
xcore_q  vdd vss rf gate_qp gate_qn out_qp out_qn vb_rf vb_tail vb_bleed ilmix_core
xlobuf_q vdd vss lo_sn lo_sp gate_qp gate_qn vb_lobuf vb_lo vb_tail ilmix_lobuf
xifbuf_q vdd vss out_qp out_qn if_qp if_qn vb_tail ilmix_ifbuf

* Wire estimates of each path, as in the single mixer
cw_gate_ip  gate_ip vss 40f
cw_gate_in  gate_in vss 40f
cw_out_ip   out_ip  vss 30f
cw_out_in   out_in  vss 30f
cw_gate_qp  gate_qp vss 40f
cw_gate_qn  gate_qn vss 40f
cw_out_qp   out_qp  vss 30f
cw_out_qn   out_qn  vss 30f

* Wire estimates of the shared nets
* rf and vb_tail run to both paths, and the divider's outputs about 100 um each.
cw_rf       rf      vss 40f
cw_tail     vb_tail vss 100f
cw_lo_ip    lo_ip   vss 20f
cw_lo_in    lo_in   vss 20f
cw_lo_sp    lo_sp   vss 20f
cw_lo_sn    lo_sn   vss 20f

.ends ilmix_iq
