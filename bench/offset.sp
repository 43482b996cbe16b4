* ============================================================================
* offset.sp            differential IF offset with the LO running
* ============================================================================

* Mixer, supply, LO and IF loads
.include bench/mixer.inc

* RF port terminated, no signal
vrf    rf_source 0 0

.save v(if_p) v(if_n)
.tran 23p 0.15u 0 23p

* Mean over 43 whole LO periods after 0.1 us
* The differential settle is done by 0.1 us. On four samples this mean lay
* within 2 uV of the one over 173 periods after 0.4 us of a 0.6 us run.
.meas tran vos_v avg par('v(if_p) - v(if_n)') from=0.1u to=0.149625u
.meas tran vos_mv param='1000 * vos_v'

.end
