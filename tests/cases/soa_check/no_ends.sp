* no_ends: a subcircuit with no end
vg g 0 1
xm1 g g 0 0 sg13_lv_nmos
.subckt open a b
r1 a b 1k

vprobe pd 0 pwl(0 0 6n 0 6.5n 1.7 7n 0)
xsoaprobe pd 0 0 0 sg13_lv_nmos
.tran 0.1n 8n
.end
