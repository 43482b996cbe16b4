* ============================================================================
* iq_power.sp          supply power of the pair with the 2LO running
* ============================================================================

* Pair, supply, 2LO and IF loads
.include bench/iq_pair.inc

* RF port terminated, no signal
vrf    rf_source 0 0

* Divider seed, as in the conversion bench
.ic v(xdut.lo_ip)={vdd - 0.46 + 0.5m} v(xdut.lo_in)={vdd - 0.46 - 0.5m}

.save i(vdd)
.tran 23p 0.3u 0 23p

* Mean over 43 whole LO periods after 0.25 us, as the mixer's power bench
.meas tran idd_a avg i(vdd) from=0.25u to=0.299625u
.meas tran pdc_mw param='-1000 * vdd * idd_a'

.end
