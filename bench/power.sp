* ============================================================================
* power.sp             supply power with the LO running
* ============================================================================

* Mixer, supply, LO and IF loads
.include bench/mixer.inc

* RF port terminated, no signal
vrf    rf_source 0 0

.save i(vdd)
.tran 23p 0.6u 0 23p

* Mean over 173 whole LO periods after 0.4 us
.meas tran idd_a avg i(vdd) from=0.4u to=0.59965u
.meas tran pdc_mw param='-1000 * vdd * idd_a'

.end
