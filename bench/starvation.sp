* ============================================================================
* starvation.sp        least quad-half current over stepped RF levels
* ============================================================================
* Reads the quad's devices, which a drawn core renames, so the bench runs on
* the schematic alone (signoff/margins.toml has no layout). It stops after
* the -12 dBm step, since the rule it checks is set at -15 dBm.

* Mixer, supply, LO and IF loads
.include bench/mixer.inc

* LO 2 MHz below the datasheet's, for a 4 MHz IF
* One IF period then reads a level in 0.25 us. The RF stays at 868.5 MHz.
.param lo_frequency = 864.5meg

* RF stepped every 0.28 us
.include bench/rf_steps.inc

.save v(if_p) v(if_n) v(rf) v(rf_source)
+ @n.xdut.xcore.xquad.xm1.nsg13_hv_nmos[ids] @n.xdut.xcore.xquad.xm2.nsg13_hv_nmos[ids]
+ @n.xdut.xcore.xquad.xm3.nsg13_hv_nmos[ids] @n.xdut.xcore.xquad.xm4.nsg13_hv_nmos[ids]

.control
set wr_singlescale
set wr_vecnames
tran 23p 0.96u 0 23p

* Quad half currents
let quad_p_i = @n.xdut.xcore.xquad.xm1.nsg13_hv_nmos[ids] + @n.xdut.xcore.xquad.xm2.nsg13_hv_nmos[ids]
let quad_n_i = @n.xdut.xcore.xquad.xm3.nsg13_hv_nmos[ids] + @n.xdut.xcore.xquad.xm4.nsg13_hv_nmos[ids]
wrdata starvation.txt v(if_p) v(if_n) v(rf) v(rf_source) quad_p_i quad_n_i
.endc

.end
