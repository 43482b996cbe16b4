* ============================================================================
* iq_leaf.inc          I/Q pair with cores from their leaf cells
* ============================================================================
* A copy of the product netlist ilmix_iq in which the two cores are
* ilmix_core_leaf, the schematic core with 30 fF of estimated wiring on each
* quad-source node, since signoff replaces every instance of ilmix_core by its
* extracted netlist. tests/test_iq_leaf.py holds this copy equal to the
* product netlist except for those two names. Needs bench/core_leaf.inc.

.subckt ilmix_iq_leaf vdd vss rf lo2_p lo2_n if_ip if_in if_qp if_qn iref

* Shared bias
xbias   vdd vss iref vb_tail vb_bleed vb_rf vb_lo vb_lobuf ilmix_bias

* Quadrature divider, slave crossed into the Q path
xdiv    vdd vss lo2_p lo2_n lo_ip lo_in lo_sp lo_sn vb_tail vb_rf ilmix_div2

* I path
xcore_i  vdd vss rf gate_ip gate_in out_ip out_in vb_rf vb_tail vb_bleed ilmix_core_leaf
xlobuf_i vdd vss lo_ip lo_in gate_ip gate_in vb_lobuf vb_lo vb_tail ilmix_lobuf
xifbuf_i vdd vss out_ip out_in if_ip if_in vb_tail ilmix_ifbuf

* Q path, LO crossed
xcore_q  vdd vss rf gate_qp gate_qn out_qp out_qn vb_rf vb_tail vb_bleed ilmix_core_leaf
xlobuf_q vdd vss lo_sn lo_sp gate_qp gate_qn vb_lobuf vb_lo vb_tail ilmix_lobuf
xifbuf_q vdd vss out_qp out_qn if_qp if_qn vb_tail ilmix_ifbuf

* Wire estimates of each path
cw_gate_ip  gate_ip vss 40f
cw_gate_in  gate_in vss 40f
cw_out_ip   out_ip  vss 30f
cw_out_in   out_in  vss 30f
cw_gate_qp  gate_qp vss 40f
cw_gate_qn  gate_qn vss 40f
cw_out_qp   out_qp  vss 30f
cw_out_qn   out_qn  vss 30f

* Wire estimates of the shared nets
cw_rf       rf      vss 40f
cw_tail     vb_tail vss 100f
cw_lo_ip    lo_ip   vss 20f
cw_lo_in    lo_in   vss 20f
cw_lo_sp    lo_sp   vss 20f
cw_lo_sn    lo_sn   vss 20f

.ends ilmix_iq_leaf
