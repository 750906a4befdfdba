* no_tran: no transient analysis
vg g 0 1
xm1 g g 0 0 sg13_lv_nmos

vprobe pd 0 pwl(0 0 6n 0 6.5n 1.7 7n 0)
xsoaprobe pd 0 0 0 sg13_lv_nmos
.end
