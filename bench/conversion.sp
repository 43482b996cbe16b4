* ============================================================================
* conversion.sp        conversion gain and IF harmonics at -30 dBm
* ============================================================================

.include netlist/ilmix_core.spice
.include netlist/ilmix.spice

* Supply and reference
vdd    vdd   0     {vdd}
iref   vdd   iref  50u

* RF at -30 dBm available, 868.5 MHz
vrf    rf_source 0 sin(0 20m 868.5meg)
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

.save v(if_p) v(if_n) v(rf) v(xdut.xcore.xgm.tail) v(xdut.xcore.x_p) v(xdut.xcore.x_n)
+ v(xdut.xcore.xgm.s_p) v(xdut.xcore.xgm.s_n) v(xdut.out_p) v(xdut.out_n) i(vdd)
+ @n.xdut.xcore.xgm.xmt.nsg13_hv_nmos[ids] @n.xdut.xcore.xbleed.xmb1.nsg13_hv_pmos[ids]
+ @n.xdut.xcore.xquad.xm1.nsg13_hv_nmos[ids] @n.xdut.xcore.xquad.xm2.nsg13_hv_nmos[ids]

.control
set wr_singlescale
set wr_vecnames

* Saturation voltages at rest
* They go to the const plot, which the transient's plot can read.
op
let quad_rest_op = v(xdut.out_p) - v(xdut.xcore.x_p)
let out_rest_op  = v(xdut.out_p)
setplot const
let tail_vdss    = @n.xdut.xcore.xgm.xmt.nsg13_hv_nmos[vdss]
let pair_vdss    = @n.xdut.xcore.xgm.xm1.nsg13_hv_nmos[vdss]
let quad_vdss    = @n.xdut.xcore.xquad.xm1.nsg13_hv_nmos[vdss]
let sink_vdss    = @n.xdut.xifbuf.xms1.nsg13_hv_nmos[vdss]
let quad_rest    = op1.quad_rest_op
let out_rest     = op1.out_rest_op

* Mixing
tran 23p 1.5u 0 23p
let source_p = v(xdut.xcore.xgm.s_p)
let source_n = v(xdut.xcore.xgm.s_n)
let tail = v(xdut.xcore.xgm.tail)
wrdata conversion.txt v(if_p) v(if_n) v(rf) source_p source_n tail

* Branch currents over the read window
* Taken from the transient, since a failed operating point falls back to a transient one silently.
let quad_half_a = @n.xdut.xcore.xquad.xm1.nsg13_hv_nmos[ids] + @n.xdut.xcore.xquad.xm2.nsg13_hv_nmos[ids]
meas tran tail_a avg @n.xdut.xcore.xgm.xmt.nsg13_hv_nmos[ids] from=0.5u to=1.5u
meas tran bleed_a avg @n.xdut.xcore.xbleed.xmb1.nsg13_hv_pmos[ids] from=0.5u to=1.5u
meas tran quad_half_mean_a avg quad_half_a from=0.5u to=1.5u
let tail_ma = 1000 * tail_a
let bleed_ma = 1000 * bleed_a
let quad_half_ma = 1000 * quad_half_mean_a
print tail_ma bleed_ma quad_half_ma

* Least saturation margins over the read window
meas tran tail_vds_least min v(xdut.xcore.xgm.tail) from=0.5u to=1.5u
let pair_p_vds = v(xdut.xcore.x_p) - v(xdut.xcore.xgm.s_p)
let pair_n_vds = v(xdut.xcore.x_n) - v(xdut.xcore.xgm.s_n)
meas tran pair_p_vds_least min pair_p_vds from=0.5u to=1.5u
meas tran pair_n_vds_least min pair_n_vds from=0.5u to=1.5u
meas tran out_p_least min v(xdut.out_p) from=0.5u to=1.5u
meas tran out_n_least min v(xdut.out_n) from=0.5u to=1.5u
meas tran sink_p_least min v(if_p) from=0.5u to=1.5u
meas tran sink_n_least min v(if_n) from=0.5u to=1.5u
let margin_tail_v = tail_vds_least - tail_vdss
let margin_pair_v = min(pair_p_vds_least, pair_n_vds_least) - pair_vdss
* The quad may enter triode at the LO peak, so its margin is the rest margin less the IF trough.
let margin_quad_v = quad_rest - quad_vdss - (out_rest - min(out_p_least, out_n_least))
let margin_sink_v = min(sink_p_least, sink_n_least) - sink_vdss
let margin_least_v = min(min(margin_tail_v, margin_pair_v), min(margin_quad_v, margin_sink_v))
print margin_tail_v margin_pair_v margin_quad_v margin_sink_v margin_least_v
.endc

.end
