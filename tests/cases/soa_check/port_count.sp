* port_count: two nodes on a cell of three ports
vg g 0 1
xw g 0 wrap

vprobe pd 0 pwl(0 0 6n 0 6.5n 1.7 7n 0)
xsoaprobe pd 0 0 0 sg13_lv_nmos
.tran 0.1n 8n
.end
