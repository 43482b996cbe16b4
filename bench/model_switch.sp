* ============================================================================
* model_switch.sp      quad steering against gate voltage, held core
* ============================================================================
* Run by the model command, which puts the kit header and the cells after
* this title line. The coupling cap blocks a DC current, so a small RF
* tone carries the steered current, and the gate difference ramps up and
* back down slowly enough that each cycle sees a fixed share. The two ramps
* are averaged so that the lag of the loads cancels.

* Supply and reference
vdd    vdd   0     {vdd}
iref   vdd   iref  50u

* Carrier at -30 dBm, 868.5 MHz
vrf    rf_source 0 sin(0 20m 868.5meg)
rrf    rf_source rf 50

* Gate difference from -1 V to +1 V and back about vb_lo
vqp    lo_qp vb_lo pwl(0 -0.5 100n 0.5 200n -0.5)
vqn    lo_qn vb_lo pwl(0 0.5 100n -0.5 200n 0.5)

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
save v(out_p) v(out_n) v(lo_qp) v(lo_qn)
tran 23p 200n 0 23p
wrdata switch.txt v(out_p) v(out_n) v(lo_qp) v(lo_qn)
rusage totalcputime
.endc

.end
