* ============================================================================
* noise.sp             SSB noise estimate with the quad held
* ============================================================================
* ngspice has no periodic noise analysis, so the quad is held by DC and the
* switching loss is applied afterwards. The figure is an estimate.

.include netlist/ilmix_core.spice

* Supply and reference
vdd    vdd   0     {vdd}
iref   vdd   iref  50u

* RF source, 50 ohm
vrf    rf_source 0 dc 0 ac 1
rrf    rf_source rf 50

* Quad held, one pair on
vqp    lo_qp vb_lo 0.5
vqn    lo_qn vb_lo -0.5

* Differential test current at the quad drains
itest  out_p out_n dc 0 ac 0

* Channel filter input
cifp   if_p  0     2p
cifn   if_n  0     2p

xbias  vdd 0 iref vb_tail vb_bleed vb_rf vb_lo vb_lobuf ilmix_bias
xcore  vdd 0 rf lo_qp lo_qn out_p out_n vb_rf vb_tail vb_bleed ilmix_core
xifbuf vdd 0 out_p out_n if_p if_n vb_tail ilmix_ifbuf

* Wire estimates, as in the top level
cw_outp out_p 0 30f
cw_outn out_n 0 30f
cw_rf   rf    0 20f

.control
set wr_singlescale
set wr_vecnames

* Held gain at the RF
ac lin 1 868.5meg 868.5meg
let held_gain = mag((v(out_p) - v(out_n)) / v(rf_source))
print held_gain

* Transimpedances from the quad drains
alter vrf acmag = 0
alter itest acmag = 1
ac lin 1 868.5meg 868.5meg
let transimpedance_rf = mag(v(out_p) - v(out_n))
print transimpedance_rf
ac lin 1 2meg 2meg
let transimpedance_if = mag(v(if_p) - v(if_n))
print transimpedance_if
alter itest acmag = 0
alter vrf acmag = 1

* RF-stage noise at the RF, referred to the source
noise v(out_p, out_n) vrf lin 1 868.5meg 868.5meg 1
let held_input_density = inoise_spectrum
print held_input_density
print all > noise_rf.txt

* IF-side noise at the IF outputs, device by device
* Only the quad, its loads and the followers count here. The transconductor's
* low-frequency noise is commutated to the LO harmonics, not to the IF.
noise v(if_p, if_n) vrf lin 1 2meg 2meg 1
print all > noise_if.txt
.endc

.end
