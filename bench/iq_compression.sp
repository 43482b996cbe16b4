* ============================================================================
* iq_compression.sp    input 1 dB compression of each path of the pair
* ============================================================================

* Pair, supply, 2LO and IF loads
.include bench/iq_pair.inc

* 2LO 4 MHz below the datasheet's, for a 4 MHz IF
* The LO is half the 2LO, so the IF is 4 MHz as in the mixer's stepped benches.
.param lo2_frequency = 1729meg

* RF stepped every 0.28 us
.include bench/rf_steps.inc

* Divider seed, as in the conversion bench
.ic v(xdut.lo_ip)={vdd - 0.46 + 0.5m} v(xdut.lo_in)={vdd - 0.46 - 0.5m}

.save v(if_ip) v(if_in) v(if_qp) v(if_qn) v(rf) v(rf_source)

.control
set wr_singlescale
set wr_vecnames
tran 23p 1.80u 0 23p
wrdata iq_compression.txt v(if_ip) v(if_in) v(if_qp) v(if_qn) v(rf) v(rf_source)
.endc

.end
