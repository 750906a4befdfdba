* known: six pair maxima of one device inside a cell
* The source of M1 is NB plus VMID of the cell, so at the corners of the
* sources the pairs peak at VGS 1.4 V (2 ns), VGD 1.2 V (2 ns), VDS 0.95 V
* (1 ns), VDB 1.25 V (1 ns), VSB 1.0 V (3 ns) and VGB 1.5 V (2 ns).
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
