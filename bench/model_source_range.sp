* ============================================================================
* model_source_range.sp  quad-source range under the LO, whole mixer
* ============================================================================
* Run outside signoff through model.simulate, which puts the kit header and the
* cells after this title line. rf_emf is the RF source's peak EMF, 20 mV
* for -30 dBm, and a .param line added after this deck's own sets others.
* One IF period is read after 30 ns, so that every phase of the RF against
* the LO is passed.

.include netlist/ilmix.spice
.include bench/sources.inc

.param rf_emf = 20m
vrf    rf_source 0 sin(0 {rf_emf} 868.5meg)

.control
set wr_singlescale
set wr_vecnames
set numdgt=10
save v(xdut.xcore.x_p) v(xdut.xcore.x_n) v(xdut.vb_lo) v(xdut.lo_qp) v(xdut.lo_qn) v(xdut.out_p) v(xdut.out_n)
tran 23p 530n 0 23p
wrdata source_range.txt v(xdut.xcore.x_p) v(xdut.xcore.x_n) v(xdut.vb_lo) v(xdut.lo_qp) v(xdut.lo_qn) v(xdut.out_p) v(xdut.out_n)
rusage totalcputime
.endc

.end
