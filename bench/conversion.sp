* ============================================================================
* conversion.sp        conversion gain and IF harmonics at -30 dBm
* ============================================================================

* Mixer, supply, LO and IF loads
.include bench/mixer.inc

* RF at -30 dBm available, 868.5 MHz
vrf    rf_source 0 sin(0 20m 868.5meg)

* Ports only, so the bench runs on the drawn core as well. The branch currents
* and margins are read by the diagnostic bench on the schematic.
.save v(if_p) v(if_n) v(rf)

* Settled by 0.05 us at tt and ss_cold, read over one IF period after 0.1 us
.control
set wr_singlescale
set wr_vecnames
tran 23p 0.6u 0 23p
wrdata conversion.txt v(if_p) v(if_n) v(rf)
.endc

.end
