* high_voltage: a device model with no limit here
vg g 0 1
xh g g 0 0 sg13_hv_nmos

vprobe pd 0 pwl(0 0 6n 0 6.5n 1.7 7n 0)
xsoaprobe pd 0 0 0 sg13_lv_nmos
.tran 0.1n 8n
.end
