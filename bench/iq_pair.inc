* ============================================================================
* iq_pair.inc          I/Q pair with its supply, 2LO drive and IF loads
* ============================================================================
* Included by every bench of the whole pair with drawn cores. Each bench
* drives rf_source and seeds the divider.

.include netlist/ilmix_core.spice
.include netlist/ilmix_lobuf.spice
.include netlist/ilmix_bias.spice
.include netlist/ilmix_ifbuf.spice
.include netlist/ilmix_div2.spice
.include netlist/ilmix_iq.spice

.include bench/iq_sources.inc

xdut   vdd 0 rf lo2_p lo2_n if_ip if_in if_qp if_qn iref ilmix_iq
