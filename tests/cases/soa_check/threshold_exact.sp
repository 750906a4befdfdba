* threshold_exact: VDS of one device at exactly 1.6 V, which is within the limit
vmid mid 0 0.8
vd1 d1 0 pwl(0 0 1n 1.6 2n 0)
xm1 d1 mid 0 mid sg13_lv_nmos

vprobe pd 0 pwl(0 0 6n 0 6.5n 1.7 7n 0)
xsoaprobe pd 0 0 0 sg13_lv_nmos
.tran 0.1n 8n
.end
