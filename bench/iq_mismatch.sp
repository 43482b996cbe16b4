* ============================================================================
* iq_mismatch.sp       image rejection of the pair under mismatch
* ============================================================================
* One mismatch sample of the whole pair from its operating point. The cores
* are built from their leaf cells on the schematic, with 30 fF of estimated
* wiring on each quad-source node, since 30 samples with extracted cores would
* cost about an hour of CPU (the plan, section 7.4).

* Leaf cells and the pair
.include netlist/ilmix_gm.spice
.include netlist/ilmix_bleed.spice
.include netlist/ilmix_quad.spice
.include netlist/ilmix_lobuf.spice
.include netlist/ilmix_bias.spice
.include netlist/ilmix_ifbuf.spice
.include netlist/ilmix_div2.spice
.include bench/core_leaf.inc
.include bench/iq_leaf.inc

* Supply, 2LO and IF loads
.include bench/iq_sources.inc
xdut   vdd 0 rf lo2_p lo2_n if_ip if_in if_qp if_qn iref ilmix_iq_leaf

* RF at -30 dBm available, the LO plus a 17.33 MHz IF
* An IF of a fiftieth of the LO puts whole periods of the LO, the 2LO and the
* RF in one IF period, so none of them leaks into the read.
.param if_frequency = {lo2_frequency / 100}
.param rf_frequency = {lo2_frequency / 2 + if_frequency}
vrf    rf_source 0 sin(0 20m {rf_frequency})

* No divider seed
* The sample's mismatch starts the divider within two LO periods. The post
* script refuses a sample whose divider swings less than the LO buffer's need
* in any LO period from 10 ns on.
.save v(if_ip) v(if_in) v(if_qp) v(if_qn) v(rf)
.save v(xdut.lo_ip) v(xdut.lo_in) v(xdut.lo_sp) v(xdut.lo_sn)

* One IF period after 30 ns
.control
set wr_singlescale
set wr_vecnames
tran 23p 87.71n 0 23p
wrdata iq_mismatch.txt v(if_ip) v(if_in) v(if_qp) v(if_qn) v(rf) v(xdut.lo_ip) v(xdut.lo_in) v(xdut.lo_sp) v(xdut.lo_sn)
.endc

* Tone frequencies for the post script
.meas tran rf_frequency_hz param='rf_frequency'
.meas tran lo_frequency_hz param='lo2_frequency / 2'

.end
