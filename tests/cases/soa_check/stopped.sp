* stopped: the run stops at 3.45 ns when the B source leaves its range
vg g 0 pwl(0 0 3n 0 4n 1)
b1 y 0 v = sqrt(0.5 - v(g))
r1 y 0 1k
xm1 y g 0 0 sg13_lv_nmos

vprobe pd 0 pwl(0 0 6n 0 6.5n 1.7 7n 0)
xsoaprobe pd 0 0 0 sg13_lv_nmos
.tran 0.1n 8n
.end
