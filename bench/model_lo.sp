* ============================================================================
* model_lo.sp          LO at the quad gates for the model
* ============================================================================
* Run by the model command, which puts the kit header and the cells after
* this title line. No RF, so the LO buffer sees only the quad's gates.
* The LO is read over 10 periods after 30 ns, two time constants of the
* gate coupling, which moves the LO amplitude by 0.2 %.

.include netlist/ilmix.spice
.include bench/sources.inc

vrf    rf_source 0 0

.control
set wr_singlescale
set wr_vecnames
set numdgt=10
save v(xdut.lo_qp) v(xdut.lo_qn)
tran 23p 42n 0 23p
wrdata lo.txt v(xdut.lo_qp) v(xdut.lo_qn)
rusage totalcputime
.endc

.end
