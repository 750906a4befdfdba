* threshold_pass: VDS of one device at +1.599 V and VGS of another at -1.599 V
vmid mid 0 0.8
vd1 d1 0 pwl(0 0 1n 1.599 2n 0)
xm1 d1 mid 0 mid sg13_lv_nmos
vs2 s2 0 pwl(0 0 2n 0.3 3n 1.599 4n 0)
xm2 mid 0 s2 mid sg13_lv_pmos

vprobe pd 0 pwl(0 0 6n 0 6.5n 1.7 7n 0)
xsoaprobe pd 0 0 0 sg13_lv_nmos
.tran 0.1n 8n
.end
