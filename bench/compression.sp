* ============================================================================
* compression.sp       input 1 dB compression from a stepped RF level
* ============================================================================

* Mixer, supply, LO and IF loads
.include bench/mixer.inc

* LO 2 MHz below the datasheet's, for a 4 MHz IF
* One IF period then reads a level in 0.25 us. The RF stays at 868.5 MHz.
.param lo_frequency = 864.5meg

* RF stepped every 0.28 us
.include bench/rf_steps.inc

* Ports only, so the bench runs on the drawn core as well
.save v(if_p) v(if_n) v(rf) v(rf_source)

.control
set wr_singlescale
set wr_vecnames
tran 23p 1.80u 0 23p
wrdata compression.txt v(if_p) v(if_n) v(rf) v(rf_source)
.endc

.end
