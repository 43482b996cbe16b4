* ============================================================================
* offset.sp            differential IF offset with the LO running
* ============================================================================

.include netlist/ilmix_core.spice
.include netlist/ilmix.spice

* Supply and reference
vdd    vdd   0     {vdd}
iref   vdd   iref  50u

* RF port terminated, no signal
vrf    rf_source 0 0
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

.save v(if_p) v(if_n)
.tran 23p 0.6u 0 23p

* Mean over 173 whole LO periods after 0.4 us
.meas tran vos_v avg par('v(if_p) - v(if_n)') from=0.4u to=0.59965u
.meas tran vos_mv param='1000 * vos_v'

.end
