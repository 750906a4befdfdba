* worst_last: VGS 1.7 V on the first device, 1.9 V on the second
vg1 g1 0 pwl(0 0 1n 1.7 2n 0)
xm1 0 g1 0 0 sg13_lv_nmos
vg2 g2 0 pwl(0 0 2n 1.9 3n 0)
xm2 0 g2 0 0 sg13_lv_nmos

vprobe pd 0 pwl(0 0 6n 0 6.5n 1.7 7n 0)
xsoaprobe pd 0 0 0 sg13_lv_nmos
.tran 0.1n 8n
.end
