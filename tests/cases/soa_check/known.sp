* known: six pair maxima of one device inside a cell
.param tstop = 8n
vd nd 0 pwl(0 0 1n 1.25 2n 0.2 3n 0.5 4n 0 5n 0)
vg ng 0 pwl(0 0 1n 0.1 2n 1.4 3n 0.4 4n 0.9 5n 0)
vb nb 0 pwl(0 0 1n 0 2n -0.1 3n 0 4n 0.1 5n 0)
xw ng nd nb wrap

vprobe pd 0 pwl(0 0 6n 0 6.5n 1.7 7n 0)
xsoaprobe pd 0 0 0 sg13_lv_nmos
.meas tran gate_peak max v(ng)
.tran 0.1n {tstop}
.end
