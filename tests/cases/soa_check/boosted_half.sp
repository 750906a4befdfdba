* boosted_half: VGB 1.7 V on a boosted gate whose channel is on at the drain end only (VGS 0.2 V, VGD 1.4 V)
va a 0 pwl(0 0 1n 1.5 2n 1.5 3n 0)
vb b 0 pwl(0 0 1n 0.3 2n 0.3 3n 0)
vg g 0 pwl(0 0 1n 1.7 2n 1.7 3n 0)
xboot a b g 0 boot

vprobe pd 0 pwl(0 0 6n 0 6.5n 1.7 7n 0)
xsoaprobe pd 0 0 0 sg13_lv_nmos
.tran 0.1n 8n
.end
