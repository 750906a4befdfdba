* boosted_off: a boosted gate at VGB 1.65 V while its channel is off (VGS 0.3 V), then 1.7 V while on
vab ab 0 pwl(0 0 1n 1.35 2n 1.35 3n 0.45 5n 0.45 6n 0)
vgb gb 0 pwl(0 0 1n 1.65 3n 1.65 4n 1.7 5n 1.7 6n 0)
xboot ab ab gb 0 boot

vprobe pd 0 pwl(0 0 6n 0 6.5n 1.7 7n 0)
xsoaprobe pd 0 0 0 sg13_lv_nmos
.tran 0.1n 8n
.end
