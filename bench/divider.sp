* ============================================================================
* divider.sp           start-up and drive of the quadrature divider
* ============================================================================
* The divider with its bias and both LO buffers, each buffer loaded by its
* quad through the core built from its leaf cells, with the pair's wire
* estimates. The follower and IF loads are left out, since the divider never
* sees them. measure.divider reads the start-up from the seed, the least
* swing at the LO buffers' inputs and the quadrature error, and a divider
* that never starts prints startup_ns = 1e6, a lower bound that fails the row.

.include netlist/ilmix_gm.spice
.include netlist/ilmix_bleed.spice
.include netlist/ilmix_quad.spice
.include netlist/ilmix_lobuf.spice
.include netlist/ilmix_bias.spice
.include netlist/ilmix_div2.spice
.include bench/core_leaf.inc

* Supply and reference
vdd    vdd   0     {vdd}
iref   vdd   iref  50u

* 2LO at -3 dBm a side, 1733 MHz, antiphase
* lo2_amplitude is the peak EMF of each 50 ohm source.
.param lo2_amplitude = 0.447
.param lo2_frequency = 1733meg
vlop   lo2_p_source 0 sin(0 {lo2_amplitude} {lo2_frequency})
rlop   lo2_p_source lo2_p 50
vlon   lo2_n_source 0 sin(0 {-lo2_amplitude} {lo2_frequency})
rlon   lo2_n_source lo2_n 50

* RF port terminated
rrf    rf    0     50

* Bias and divider
xbias  vdd 0 iref vb_tail vb_bleed vb_rf vb_lo vb_lobuf ilmix_bias
xdiv   vdd 0 lo2_p lo2_n lo_ip lo_in lo_sp lo_sn vb_tail vb_rf ilmix_div2

* I path LO buffer and core
xlobuf_i vdd 0 lo_ip lo_in gate_ip gate_in vb_lobuf vb_lo vb_tail ilmix_lobuf
xcore_i  vdd 0 rf gate_ip gate_in out_ip out_in vb_rf vb_tail vb_bleed ilmix_core_leaf

* Q path LO buffer and core, fed crossed from the slave
xlobuf_q vdd 0 lo_sn lo_sp gate_qp gate_qn vb_lobuf vb_lo vb_tail ilmix_lobuf
xcore_q  vdd 0 rf gate_qp gate_qn out_qp out_qn vb_rf vb_tail vb_bleed ilmix_core_leaf

* Wire estimates of the pair
cw_gate_ip  gate_ip 0 40f
cw_gate_in  gate_in 0 40f
cw_gate_qp  gate_qp 0 40f
cw_gate_qn  gate_qn 0 40f
cw_rf       rf      0 40f
cw_tail     vb_tail 0 100f
cw_lo_ip    lo_ip   0 20f
cw_lo_in    lo_in   0 20f
cw_lo_sp    lo_sp   0 20f
cw_lo_sn    lo_sn   0 20f

* Divider seed
* Without mismatch the ring can rest at its balanced point for ever, so the
* master's outputs are held 1 mV apart while the operating point is solved,
* and released at time zero. Their mean is near the latch's own.
.ic v(lo_ip)={vdd - 0.46 + 0.5m} v(lo_in)={vdd - 0.46 - 0.5m}

* 52 LO periods, 60 ns at 1733 MHz
* The divider starts within 10 periods at every corner, and the post script
* reads the last 20. Their swing reads 1.4 % above that of a 250 ns run at tt,
* since the couplings' bias settles slowly.
.param run_periods = 52
.tran 10p {run_periods * 2 / lo2_frequency} 0 10p

.save v(lo_ip) v(lo_in) v(lo_sp) v(lo_sn)

.control
set wr_singlescale
set wr_vecnames
set numdgt=10
run
wrdata divider.txt v(lo_ip) v(lo_in) v(lo_sp) v(lo_sn)
rusage totalcputime
.endc

* LO frequency for the post script
.meas tran lo_frequency_hz param='lo2_frequency / 2'

.end
