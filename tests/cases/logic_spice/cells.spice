* Port lines of three sg13g2_stdcell cells, typed for the logic_spice cases
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_buf_1 X A VDD VSS
.ends
.subckt sg13g2_dfrbp_1 CLK D Q Q_N RESET_B VDD VSS
.ends
