* cosim_image: the sequencer runs from the run folder's copy of its image
* sar_ctrl (build/rtl/sar_ctrl.vvp) comes out of reset at 0.4 us and raises
* TRACK at a clock edge after it, so TRACK peaks at VDD only when Icarus
* found the image.
.param period = 333.333n
vclk clk 0 pulse(0 {vdd} {period+0.37n} 1n 1n {period/2-1n} {period})
vrst rst_src 0 pwl(0 {vdd} 10n {vdd} 11n 0 400n 0 401n {vdd})
vq q 0 0
.include ../../../benches/sequencer_icarus.inc

xm1 0 track 0 0 sg13_lv_nmos
vprobe pd 0 pwl(0 0 6n 0 6.5n 1.7 7n 0)
xsoaprobe pd 0 0 0 sg13_lv_nmos
.meas tran track_peak max v(track)
.tran 1n 3u 0 5n
.end
