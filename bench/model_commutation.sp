* ============================================================================
* model_commutation.sp held core commutated by the LO buffer's waveform
* ============================================================================
* Run by the model command, which puts the kit header and the cells after
* this title line and writes lo_gates.inc, each quad gate's waveform from
* its LO run as a sum of LO harmonics. The conversion of the quad is read at the quad
* drains, so the followers and the rf port stay out of it.

* Supply and reference
vdd    vdd   0     {vdd}
iref   vdd   iref  50u

* RF at -30 dBm available, 868.5 MHz
* An IF of 4 MHz read the coefficient 0.011 dB high at tt and 0.03 dB high
* at ss_hot, so the run keeps the mixer's 2 MHz IF.
vrf    rf_source 0 sin(0 20m 868.5meg)
rrf    rf_source rf 50

* Quad gates, as the LO buffer drives them
.include lo_gates.inc

* Channel filter input
cifp   if_p  0     2p
cifn   if_n  0     2p

xbias  vdd 0 iref vb_tail vb_bleed vb_rf vb_lo vb_lobuf ilmix_bias
xcore  vdd 0 rf lo_qp lo_qn out_p out_n vb_rf vb_tail vb_bleed ilmix_core
xifbuf vdd 0 out_p out_n if_p if_n vb_tail ilmix_ifbuf

* Wire estimates, as in the top level
cw_outp out_p   0 30f
cw_outn out_n   0 30f
cw_rf   rf      0 20f
cw_tail vb_tail 0 50f

.control
set wr_singlescale
set wr_vecnames
set numdgt=10
save v(out_p) v(out_n) v(rf) v(lo_qp) v(lo_qn)
tran 23p 530n 0 23p
wrdata commutation.txt v(out_p) v(out_n) v(rf) v(lo_qp) v(lo_qn)
rusage totalcputime
.endc

.end
