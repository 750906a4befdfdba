* adc_offset: input-referred offset at the last decision

* ---------------------------------------------------------------------------
* Stimulus from the search sequencer
* ---------------------------------------------------------------------------
* search.sv sets the input word: a conversion at 0 V, three bit-7 trials
* around the threshold that its code gives, and a repeat of the first trial.
.param period = 333.333n
.param vcm_in = 0.6
.param step = {1.2/256/32}
.param tstop = {33.5*period}
.param settled_at = {31*period}

vvdd vdd_src 0 {vdd}

.include converter.inc

* One threshold, no unknown band: Icarus takes 0 to x to 1 as two edges.
abclk  [clk] [clk_d] bridge_in
abrst  [rst_src] [rst_d] bridge_in
abq    [q] [q_d] bridge_in
.model bridge_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
actrl  [clk_d rst_d q_d]
+      [track_d sample_d keep_d conv_d hold_d pre_d share_d deliver_d done_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d
+       w9_d w8_d w7_d w6_d w5_d w4_d w3_d w2_d w1_d w0_d r9_d r8_d r7_d r6_d r5_d r4_d r3_d r2_d r1_d r0_d
+       first_d again_d near_d edge_d]
+      search_icarus
.model search_icarus d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/search.vvp"]
alev   [track_d sample_d keep_d conv_d hold_d pre_d share_d deliver_d]
+      [track sample keep conv hold pre share deliver] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

* Readout and input word, bench instruments only
aread  [d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d w9_d w8_d w7_d w6_d w5_d w4_d w3_d w2_d w1_d w0_d
+       r9_d r8_d r7_d r6_d r5_d r4_d r3_d r2_d r1_d r0_d first_d again_d near_d edge_d]
+      [d7 d6 d5 d4 d3 d2 d1 d0 w9 w8 w7 w6 w5 w4 w3 w2 w1 w0
+       r9 r8 r7 r6 r5 r4 r3 r2 r1 r0 first again near edge] bridge_unit
.model bridge_unit dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n
bword  vin_word 0 v = step*(512*v(w9) + 256*v(w8) + 128*v(w7) + 64*v(w6) + 32*v(w5)
+      + 16*v(w4) + 8*v(w3) + 4*v(w2) + 2*v(w1) + v(w0) - 512)
bres   threshold 0 v = step*(512*v(r9) + 256*v(r8) + 128*v(r7) + 64*v(r6) + 32*v(r5)
+      + 16*v(r4) + 8*v(r3) + 4*v(r2) + 2*v(r1) + v(r0) - 512)
binp   inp_src 0 v = vcm_in + v(vin_word)/2
binn   inn_src 0 v = vcm_in - v(vin_word)/2

* ---------------------------------------------------------------------------
* Measures
* ---------------------------------------------------------------------------
.save v(inp_src) v(inn_src) v(xadc.outp) v(xadc.outn) v(threshold) v(first) v(again) v(near) v(edge)
+ v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)

* First conversion: cycle 0 at 2 periods, bit 7 decided at 5, bit 0 at 12
.meas tran vin_first_p find v(inp_src) at={4*period}
.meas tran vin_first_n find v(inn_src) at={4*period}
.meas tran vin_first param='vin_first_p-vin_first_n'
.meas tran flip_od_p find v(xadc.outp) at={5*period+2n}
.meas tran flip_od_n find v(xadc.outn) at={5*period+2n}
.meas tran flip_od param='flip_od_p-flip_od_n'
.meas tran last_od_p find v(xadc.outp) at={12*period+2n}
.meas tran last_od_n find v(xadc.outn) at={12*period+2n}
.meas tran last_od param='last_od_p-last_od_n'
.meas tran b7 find v(d7) at={13.5*period}
.meas tran b6 find v(d6) at={13.5*period}
.meas tran b5 find v(d5) at={13.5*period}
.meas tran b4 find v(d4) at={13.5*period}
.meas tran b3 find v(d3) at={13.5*period}
.meas tran b2 find v(d2) at={13.5*period}
.meas tran b1 find v(d1) at={13.5*period}
.meas tran b0 find v(d0) at={13.5*period}
.meas tran first_code param='128*b7 + 64*b6 + 32*b5 + 16*b4 + 8*b3 + 4*b2 + 2*b1 + b0'

* Residue expected before bit 0 from the input and bits 7 to 1
.meas tran dac param='0.3*(2*b7-1) + 0.15*(2*b6-1) + 0.075*(2*b5-1) + 0.0375*(2*b4-1)
+ + 0.01875*(2*b3-1) + 0.009375*(2*b2-1) + 0.0046875*(2*b1-1)'
.meas tran drift_mv param='1000*((last_od - (vin_first - dac)) - (flip_od - vin_first))'

* Trials: the repeat decides at 32 periods
.meas tran threshold_v find v(threshold) at={33.4*period}
.meas tran first_decision find v(first) at={33.4*period}
.meas tran repeat_decision find v(again) at={33.4*period}
.meas tran repeat_near find v(near) at={33.4*period}
.meas tran bracket_edge find v(edge) at={33.4*period}
.meas tran offset_bit7_mv param='1000*threshold_v'
.meas tran repeat_differs param='abs((first_decision > 0.5) - (repeat_decision > 0.5))'

* A repeated input that decides otherwise although it lies outside the final
* bracket, or a threshold at the edge of the bracket, voids the offset: it is
* printed as 1e6 mV, which no row passes.
.meas tran offset_mv param='((repeat_differs > 0.5 && repeat_near < 0.5) || bracket_edge > 0.5) ? 1e6 : offset_bit7_mv - drift_mv'
.end
