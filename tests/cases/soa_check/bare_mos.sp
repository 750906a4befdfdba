* bare_mos: a MOS element with no kit subcircuit
vg g 0 1
m1 g g 0 0 nmos1
.model nmos1 nmos level=1

vprobe pd 0 pwl(0 0 6n 0 6.5n 1.7 7n 0)
xsoaprobe pd 0 0 0 sg13_lv_nmos
.tran 0.1n 8n
.end
