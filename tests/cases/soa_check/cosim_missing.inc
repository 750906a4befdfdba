* cosim_missing.inc  sequencer_icarus.inc with an image that is never built
* One threshold, no unknown band: Icarus takes 0 to x to 1 as two rising
* edges, so a time point inside the band would count a clock edge twice.
abclk  [clk] [clk_d] bridge_in
abrst  [rst_src] [rst_d] bridge_in
abq    [q] [q_d] bridge_in
.model bridge_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
actrl  [clk_d rst_d q_d]
+      [track_d sample_d keep_d conv_d hold_d pre_d share_d deliver_d done_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d]
+      sar_ctrl_icarus
.model sar_ctrl_icarus d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/no_such_image.vvp"]

* Levels to the drivers' standard-cell inputs
* Edges of 1 ns: with 100 ps edges ngspice stopped now and then with
* 'timestep too small' as a bridge ramp met a clock edge.
alev   [track_d sample_d keep_d conv_d hold_d pre_d share_d deliver_d]
+      [track sample keep conv hold pre share deliver] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

* Code readout for the measures only
acode  [done_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d] [done d7 d6 d5 d4 d3 d2 d1 d0] bridge_code
.model bridge_code dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n
bcode  code 0 v = 128*v(d7) + 64*v(d6) + 32*v(d5) + 16*v(d4) + 8*v(d3) + 4*v(d2) + 2*v(d1) + v(d0)
rcode  code 0 1meg
