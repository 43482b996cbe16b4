* ============================================================================
* diagnostic.sp        branch currents and saturation margins, schematic only
* ============================================================================
* Reads nets and devices inside the core, which a drawn core renames, so the
* bench runs on the schematic alone (signoff/margins.toml has no layout).

* Mixer, supply, LO and IF loads
.include bench/mixer.inc

* RF at -30 dBm available, 868.5 MHz
* signoff sim --at rf_dbm=LEVEL reads the margins at another level. signoff
* wants {rf_dbm} written whole in the deck, so rf_level carries it into the EMF.
.param rf_dbm = -30
.param rf_level = {rf_dbm}
.param rf_emf = {sqrt(8 * 50 * 1m * pow(10, rf_level / 10))}
vrf    rf_source 0 sin(0 {rf_emf} 868.5meg)

* Nets
.save v(vdd) v(if_p) v(if_n) v(xdut.out_p) v(xdut.out_n) v(xdut.lo_qp) v(xdut.lo_qn)
+ v(xdut.xcore.x_p) v(xdut.xcore.x_n) v(xdut.xcore.xgm.s_p) v(xdut.xcore.xgm.s_n) v(xdut.xcore.xgm.tail)
+ v(xdut.xlobuf.t) v(xdut.xlobuf.d_p) v(xdut.xlobuf.d_n) v(xdut.xlobuf.a_p) v(xdut.xlobuf.a_n)
+ v(xdut.vb_tail) v(xdut.vb_bleed)

* Branch currents
.save @n.xdut.xcore.xgm.xmt.nsg13_hv_nmos[ids]
+ @n.xdut.xcore.xbleed.xmb1.nsg13_hv_pmos[ids] @n.xdut.xcore.xbleed.xmb2.nsg13_hv_pmos[ids]
+ @n.xdut.xcore.xquad.xm1.nsg13_hv_nmos[ids] @n.xdut.xcore.xquad.xm2.nsg13_hv_nmos[ids]
+ @n.xdut.xcore.xquad.xm3.nsg13_hv_nmos[ids] @n.xdut.xcore.xquad.xm4.nsg13_hv_nmos[ids]

* Saturation voltages in the transient
* PSP gives vdss at every time point, so each margin is read at the instant
* where it is least, not from the operating point at rest.
.save @n.xdut.xcore.xgm.xmt.nsg13_hv_nmos[vdss]
+ @n.xdut.xcore.xgm.xm1.nsg13_hv_nmos[vdss] @n.xdut.xcore.xgm.xm2.nsg13_hv_nmos[vdss]
+ @n.xdut.xcore.xquad.xm1.nsg13_hv_nmos[vdss] @n.xdut.xcore.xquad.xm2.nsg13_hv_nmos[vdss]
+ @n.xdut.xcore.xquad.xm3.nsg13_hv_nmos[vdss] @n.xdut.xcore.xquad.xm4.nsg13_hv_nmos[vdss]
+ @n.xdut.xcore.xbleed.xmb1.nsg13_hv_pmos[vdss] @n.xdut.xcore.xbleed.xmb2.nsg13_hv_pmos[vdss]
+ @n.xdut.xifbuf.xms1.nsg13_hv_nmos[vdss] @n.xdut.xifbuf.xms2.nsg13_hv_nmos[vdss]
+ @n.xdut.xlobuf.xmt.nsg13_hv_nmos[vdss]
+ @n.xdut.xlobuf.xm1.nsg13_hv_nmos[vdss] @n.xdut.xlobuf.xm2.nsg13_hv_nmos[vdss]

.control
set wr_singlescale
set wr_vecnames
* Settle of 0.3 us, then one IF period read
tran 23p 0.8u 0 23p

* Currents
let tail_i     = @n.xdut.xcore.xgm.xmt.nsg13_hv_nmos[ids]
let bleed_p_i  = @n.xdut.xcore.xbleed.xmb1.nsg13_hv_pmos[ids]
let bleed_n_i  = @n.xdut.xcore.xbleed.xmb2.nsg13_hv_pmos[ids]
let quad_p_i   = @n.xdut.xcore.xquad.xm1.nsg13_hv_nmos[ids] + @n.xdut.xcore.xquad.xm2.nsg13_hv_nmos[ids]
let quad_n_i   = @n.xdut.xcore.xquad.xm3.nsg13_hv_nmos[ids] + @n.xdut.xcore.xquad.xm4.nsg13_hv_nmos[ids]

* Drain-source voltages over saturation voltages
let tail_m     = v(xdut.xcore.xgm.tail) - @n.xdut.xcore.xgm.xmt.nsg13_hv_nmos[vdss]
let pair_p_m   = v(xdut.xcore.x_p) - v(xdut.xcore.xgm.s_p) - @n.xdut.xcore.xgm.xm1.nsg13_hv_nmos[vdss]
let pair_n_m   = v(xdut.xcore.x_n) - v(xdut.xcore.xgm.s_n) - @n.xdut.xcore.xgm.xm2.nsg13_hv_nmos[vdss]
let quad_1_m   = v(xdut.out_p) - v(xdut.xcore.x_p) - @n.xdut.xcore.xquad.xm1.nsg13_hv_nmos[vdss]
let quad_2_m   = v(xdut.out_n) - v(xdut.xcore.x_p) - @n.xdut.xcore.xquad.xm2.nsg13_hv_nmos[vdss]
let quad_3_m   = v(xdut.out_n) - v(xdut.xcore.x_n) - @n.xdut.xcore.xquad.xm3.nsg13_hv_nmos[vdss]
let quad_4_m   = v(xdut.out_p) - v(xdut.xcore.x_n) - @n.xdut.xcore.xquad.xm4.nsg13_hv_nmos[vdss]
let bleed_p_m  = v(vdd) - v(xdut.xcore.x_p) - @n.xdut.xcore.xbleed.xmb1.nsg13_hv_pmos[vdss]
let bleed_n_m  = v(vdd) - v(xdut.xcore.x_n) - @n.xdut.xcore.xbleed.xmb2.nsg13_hv_pmos[vdss]
let sink_p_m   = v(if_p) - @n.xdut.xifbuf.xms1.nsg13_hv_nmos[vdss]
let sink_n_m   = v(if_n) - @n.xdut.xifbuf.xms2.nsg13_hv_nmos[vdss]
let lo_tail_m  = v(xdut.xlobuf.t) - @n.xdut.xlobuf.xmt.nsg13_hv_nmos[vdss]
let lo_pair_p_m = v(xdut.xlobuf.d_n) - v(xdut.xlobuf.t) - @n.xdut.xlobuf.xm1.nsg13_hv_nmos[vdss]
let lo_pair_n_m = v(xdut.xlobuf.d_p) - v(xdut.xlobuf.t) - @n.xdut.xlobuf.xm2.nsg13_hv_nmos[vdss]

* Drives that mark the crossings
let lo_quad    = v(xdut.lo_qp) - v(xdut.lo_qn)
let lo_buffer  = v(xdut.xlobuf.a_p) - v(xdut.xlobuf.a_n)

wrdata diagnostic.txt v(vdd) v(xdut.out_p) v(xdut.out_n) v(xdut.vb_tail) v(xdut.vb_bleed)
+ v(xdut.xcore.xgm.s_p) v(xdut.xcore.xgm.s_n) v(xdut.xcore.xgm.tail)
+ tail_i bleed_p_i bleed_n_i quad_p_i quad_n_i
+ tail_m pair_p_m pair_n_m quad_1_m quad_2_m quad_3_m quad_4_m bleed_p_m bleed_n_m sink_p_m sink_n_m
+ lo_tail_m lo_pair_p_m lo_pair_n_m lo_quad lo_buffer
.endc

.end
