* ============================================================================
* model_conversion.sp  transistor conversion gain beside the model
* ============================================================================
* Run by the model command, which puts the kit header and the cells after
* this title line. The bench of the conversion row at -30 dBm, with the RF
* moved up to an 8 MHz IF so that one IF period lasts 125 ns, read after
* 30 ns. At tt a read after 50 ns gave 0.002 dB less and one after 175 ns
* 0.009 dB less. The model predicts its gain at the same IF.

.include netlist/ilmix.spice
.include bench/sources.inc

* RF at -30 dBm available, 874.5 MHz
vrf    rf_source 0 sin(0 20m 874.5meg)

.control
set wr_singlescale
set wr_vecnames
set numdgt=10
save v(if_p) v(if_n) v(rf)
tran 23p 155n 0 23p
wrdata conversion.txt v(if_p) v(if_n) v(rf)
rusage totalcputime
.endc

.end
