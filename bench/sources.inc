* ============================================================================
* sources.inc          supply, LO drive and IF loads of the mixer
* ============================================================================
* The mixer's own netlists come from mixer.inc, or from the cells that the
* model command puts in its decks. Each bench drives rf_source. The defaults
* of iref_current, lo_amplitude and lo_frequency are the datasheet's values,
* and a deck after the include or signoff sim --at sets others, since the
* last .param wins.

* Supply and reference
* The reference current is drawn from vdd, so the supply power counts it.
vdd    vdd   0     {vdd}
.param iref_current = 50u
iref   vdd   iref  {iref_current}

* RF source impedance
rrf    rf_source rf 50

* LO at -3 dBm a side, 866.5 MHz, antiphase
* lo_amplitude is the peak EMF of each 50 ohm source.
.param lo_amplitude = 0.447
.param lo_frequency = 866.5meg
vlop   lo_p_source 0 sin(0 {lo_amplitude} {lo_frequency})
rlop   lo_p_source lo_p 50
vlon   lo_n_source 0 sin(0 {-lo_amplitude} {lo_frequency})
rlon   lo_n_source lo_n 50

* Channel filter input
cifp   if_p  0     2p
cifn   if_n  0     2p

xdut   vdd 0 rf lo_p lo_n if_p if_n iref ilmix
