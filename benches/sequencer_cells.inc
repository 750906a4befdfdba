* ---------------------------------------------------------------------------
* sequencer_cells.inc  synthesised sar_ctrl on kit cells
* ---------------------------------------------------------------------------
.include $ROOT/build/synth/sar_ctrl.spice

* Ports in the RTL's order, which scripts/logic_spice.tcl writes whatever
* order synthesis leaves in the gate-level header
xctrl  clk rst_src q track sample keep conv hold pre share deliver done
+      d7 d6 d5 d4 d3 d2 d1 d0 vdd vss sar_ctrl

* Code readout for the measures only
bcode  code 0 v = (128*v(d7) + 64*v(d6) + 32*v(d5) + 16*v(d4) + 8*v(d3) + 4*v(d2) + 2*v(d1) + v(d0)) / {vdd}
rcode  code 0 1meg
