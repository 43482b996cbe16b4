* ============================================================================
* iq_conversion.sp     gain, imbalance and image rejection of the pair
* ============================================================================

* Pair, supply, 2LO and IF loads
.include bench/iq_pair.inc

* RF at -30 dBm available, 868.5 MHz, above the LO
.param rf_frequency = 868.5meg
vrf    rf_source 0 sin(0 20m {rf_frequency})

* Divider seed
* Without mismatch the ring can rest at its balanced point for ever, so the
* master's outputs are held 1 mV apart while the operating point is solved,
* and released at time zero. Their mean is near the latch's own.
.ic v(xdut.lo_ip)={vdd - 0.46 + 0.5m} v(xdut.lo_in)={vdd - 0.46 - 0.5m}

.save v(if_ip) v(if_in) v(if_qp) v(if_qn) v(rf)

.control
set wr_singlescale
set wr_vecnames
tran 23p 0.6u 0 23p
wrdata iq_conversion.txt v(if_ip) v(if_in) v(if_qp) v(if_qn) v(rf)
.endc

* Tone frequencies for the post script
.meas tran rf_frequency_hz param='rf_frequency'
.meas tran lo_frequency_hz param='lo2_frequency / 2'

.end
