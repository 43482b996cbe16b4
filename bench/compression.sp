* ============================================================================
* compression.sp       input 1 dB compression from a stepped RF level
* ============================================================================

* Mixer, supply, LO and IF loads
.include bench/mixer.inc

* RF stepped every 0.53 us
.include bench/rf_steps.inc

* Ports only, so the bench runs on the drawn core as well
.save v(if_p) v(if_n) v(rf) v(rf_source)

.control
set wr_singlescale
set wr_vecnames
tran 23p 3.25u 0 23p
wrdata compression.txt v(if_p) v(if_n) v(rf) v(rf_source)
.endc

.end
