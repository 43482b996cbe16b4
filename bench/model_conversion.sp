* ============================================================================
* model_conversion.sp  transistor conversion gain beside the model
* ============================================================================
* Run by the model command, which puts the kit header and the cells after
* this title line. The bench of the conversion row at -30 dBm, read over
* one IF period after 50 ns, which gives the same gain as one period after
* 0.25 us to 0.001 dB at tt and 0.003 dB at ss_cold.

.include netlist/ilmix.spice
.include bench/sources.inc

* RF at -30 dBm available, 868.5 MHz
vrf    rf_source 0 sin(0 20m 868.5meg)

.control
set wr_singlescale
set wr_vecnames
set numdgt=10
save v(if_p) v(if_n) v(rf)
tran 23p 550n 0 23p
wrdata conversion.txt v(if_p) v(if_n) v(rf)
rusage totalcputime
.endc

.end
