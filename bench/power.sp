* ============================================================================
* power.sp             supply power with the LO running
* ============================================================================

* Mixer, supply, LO and IF loads
.include bench/mixer.inc

* RF port terminated, no signal
vrf    rf_source 0 0

.save i(vdd)
.tran 23p 0.3u 0 23p

* Mean over 43 whole LO periods after 0.25 us
* The supply current settles with a time constant of about 55 ns, slower
* than the differential offset, so this read starts later than the offset's.
.meas tran idd_a avg i(vdd) from=0.25u to=0.299625u
.meas tran pdc_mw param='-1000 * vdd * idd_a'

.end
