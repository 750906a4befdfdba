* cosim_missing: an image that does not exist fails the check
* The sequencer of sequencer_icarus.inc, its image named after a file that
* no build writes.
.param period = 333.333n
vclk clk 0 pulse(0 {vdd} {period+0.37n} 1n 1n {period/2-1n} {period})
vrst rst_src 0 pwl(0 {vdd} 10n {vdd} 11n 0 400n 0 401n {vdd})
vq q 0 0
abin   [clk rst_src q] [clk_d rst_d q_d] bridge_in
.model bridge_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
actrl  [clk_d rst_d q_d]
+      [track_d sample_d keep_d conv_d hold_d pre_d share_d deliver_d done_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d]
+      sar_ctrl_icarus
.model sar_ctrl_icarus d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/no_such_image.vvp"]
alev   [track_d] [track] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

xm1 0 track 0 0 sg13_lv_nmos
vprobe pd 0 pwl(0 0 6n 0 6.5n 1.7 7n 0)
xsoaprobe pd 0 0 0 sg13_lv_nmos
.meas tran track_peak max v(track)
.tran 1n 3u 0 5n
.end
