* ============================================================================
* iq_compression.sp    input 1 dB compression of each path of the pair
* ============================================================================

* Pair, supply, 2LO and IF loads
.include bench/iq_pair.inc

* RF stepped every 0.53 us
.include bench/rf_steps.inc

* Divider seed, as in the conversion bench
.ic v(xdut.lo_ip)={vdd - 0.46 + 0.5m} v(xdut.lo_in)={vdd - 0.46 - 0.5m}

.save v(if_ip) v(if_in) v(if_qp) v(if_qn) v(rf) v(rf_source)

.control
set wr_singlescale
set wr_vecnames
tran 23p 3.25u 0 23p
wrdata iq_compression.txt v(if_ip) v(if_in) v(if_qp) v(if_qn) v(rf) v(rf_source)
.endc

.end
