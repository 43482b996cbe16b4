* ============================================================================
* offset.sp            differential IF offset with the LO running
* ============================================================================

* Mixer, supply, LO and IF loads
.include bench/mixer.inc

* RF port terminated, no signal
vrf    rf_source 0 0

.save v(if_p) v(if_n)
.tran 23p 0.1u 0 23p

* Mean over 43 whole LO periods after 50 ns
* The differential settle is done by 50 ns. On the row's 30 samples this
* mean lay within 7.1 uV of the one over 43 periods after 0.1 us.
.meas tran vos_v avg par('v(if_p) - v(if_n)') from=0.05u to=0.099625u
.meas tran vos_mv param='1000 * vos_v'

.end
