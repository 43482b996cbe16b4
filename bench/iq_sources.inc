* ============================================================================
* iq_sources.inc       supply, 2LO drive and IF loads of the I/Q pair
* ============================================================================
* Each deck instantiates the pair as xdut and drives rf_source. The defaults
* are the datasheet's values, and signoff sim --at sets others.

* Charge tolerance
* With reltol at 1e-4 the step control's charge floor, reltol times chgtol,
* sits ten times below ngspice's default, and the divider's small latch nodes
* then force steps far finer than the signals need. chgtol of 1e-13 puts the
* floor back at the default 1e-17 C and halves the pair's CPU time, while every
* other tolerance stays as configured (note "Run time of the I/Q pair").
.options chgtol=1e-13

* Supply and reference
vdd    vdd   0     {vdd}
.param iref_current = 50u
iref   vdd   iref  {iref_current}

* RF source impedance
rrf    rf_source rf 50

* 2LO at -3 dBm a side, 1733 MHz, antiphase
* lo2_amplitude is the peak EMF of each 50 ohm source.
.param lo2_amplitude = 0.447
.param lo2_frequency = 1733meg
vlop   lo2_p_source 0 sin(0 {lo2_amplitude} {lo2_frequency})
rlop   lo2_p_source lo2_p 50
vlon   lo2_n_source 0 sin(0 {-lo2_amplitude} {lo2_frequency})
rlon   lo2_n_source lo2_n 50

* Channel filter inputs
cifip  if_ip 0     2p
cifin  if_in 0     2p
cifqp  if_qp 0     2p
cifqn  if_qn 0     2p
