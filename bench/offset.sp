* ============================================================================
* offset.sp            differential IF offset with the LO running
* ============================================================================

* Mixer, supply, LO and IF loads
.include bench/mixer.inc

* RF port terminated, no signal
vrf    rf_source 0 0

.save v(if_p) v(if_n)
.tran 23p 0.6u 0 23p

* Mean over 173 whole LO periods after 0.4 us
.meas tran vos_v avg par('v(if_p) - v(if_n)') from=0.4u to=0.59965u
.meas tran vos_mv param='1000 * vos_v'

.end
