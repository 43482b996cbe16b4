* ============================================================================
* conversion.sp        conversion gain and IF harmonics at -30 dBm
* ============================================================================

.include netlist/ilmix_core.spice
.include netlist/ilmix.spice

* Supply and reference
vdd    vdd   0     {vdd}
iref   vdd   iref  50u

* RF at -30 dBm available, 868.5 MHz
vrf    rf_source 0 sin(0 20m 868.5meg)
rrf    rf_source rf 50

* LO at -3 dBm a side, 866.5 MHz, antiphase
vlop   lo_p_source 0 sin(0 0.447 866.5meg)
rlop   lo_p_source lo_p 50
vlon   lo_n_source 0 sin(0 -0.447 866.5meg)
rlon   lo_n_source lo_n 50

* Channel filter input
cifp   if_p  0     2p
cifn   if_n  0     2p

xdut   vdd 0 rf lo_p lo_n if_p if_n iref ilmix

* Ports only, so the bench runs on the drawn core as well. The branch currents
* and margins are read by the diagnostic bench on the schematic.
.save v(if_p) v(if_n) v(rf)

.control
set wr_singlescale
set wr_vecnames
tran 23p 1.5u 0 23p
wrdata conversion.txt v(if_p) v(if_n) v(rf)
.endc

.end
