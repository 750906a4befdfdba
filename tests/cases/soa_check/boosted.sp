* boosted: the same switch at VGB 2.0 V in a boosted cell and 1.9 V in a plain one
vab ab 0 pwl(0 0 1n 0.8 3n 0.8 4n 0)
vgb gb 0 pwl(0 0 1n 0.8 2n 2.0 3n 0.8 4n 0)
xboot ab ab gb 0 boot
vap ap 0 pwl(0 0 1n 0.7 3n 0.7 4n 0)
vgp gp 0 pwl(0 0 1n 0.7 2n 1.9 3n 0.7 4n 0)
xplain ap ap gp 0 plain

vprobe pd 0 pwl(0 0 6n 0 6.5n 1.7 7n 0)
xsoaprobe pd 0 0 0 sg13_lv_nmos
.tran 0.1n 8n
.end
