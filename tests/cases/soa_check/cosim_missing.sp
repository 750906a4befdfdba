* cosim_missing: an image that does not exist fails the check
.param period = 333.333n
vclk clk 0 pulse(0 {vdd} {period+0.37n} 1n 1n {period/2-1n} {period})
vrst rst_src 0 pwl(0 {vdd} 10n {vdd} 11n 0 400n 0 401n {vdd})
vq q 0 0
.include cosim_missing.inc

xm1 0 track 0 0 sg13_lv_nmos
vprobe pd 0 pwl(0 0 6n 0 6.5n 1.7 7n 0)
xsoaprobe pd 0 0 0 sg13_lv_nmos
.meas tran track_peak max v(track)
.tran 1n 3u 0 5n
.end
