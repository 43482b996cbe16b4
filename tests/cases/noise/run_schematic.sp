noise bench top level, schematic core
.include netlist/core.spice
.include netlist/core.spice
.lib /opt/kit/models.lib mos_tt
vdd    vdd   0     3.3
vqp    lo_qp 0     2.5
vqn    lo_qn 0     1.5
xcore  vdd 0 lo_qp lo_qn out_p out_n core
xbuf   vdd 0 out_p out_n if_p if_n bias buffer
.end
