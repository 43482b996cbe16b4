* ============================================================================
* ilmix.spice          mixer top level
* ============================================================================

.subckt ilmix vdd vss rf lo_p lo_n if_p if_n iref

xcore  vdd vss rf lo_qp lo_qn out_p out_n vb_rf vb_tail vb_bleed ilmix_core
xlobuf vdd vss lo_p lo_n lo_qp lo_qn vb_lobuf vb_lo vb_tail ilmix_lobuf
xbias  vdd vss iref vb_tail vb_bleed vb_rf vb_lo vb_lobuf ilmix_bias
xifbuf vdd vss out_p out_n if_p if_n vb_tail ilmix_ifbuf

* Wire estimates
cw_loqp  lo_qp  vss 40f
cw_loqn  lo_qn  vss 40f
cw_outp  out_p  vss 30f
cw_outn  out_n  vss 30f
cw_rf    rf     vss 20f
cw_tail  vb_tail vss 50f

.ends ilmix
