* unresolved: a cell that no file defines
vg g 0 1
xq g 0 0 nosuchcell

vprobe pd 0 pwl(0 0 6n 0 6.5n 1.7 7n 0)
xsoaprobe pd 0 0 0 sg13_lv_nmos
.tran 0.1n 8n
.end
