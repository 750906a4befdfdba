/* Gate-level netlist of another module */
module count2(clk, keep, rst_n, \count[0] , \count[1] );
  input clk;
  output keep;
  input rst_n;
  output \count[0] ;
  output \count[1] ;
  wire _0_;
  sg13g2_inv_1 _1_ (.A(\count[0] ), .Y(_0_));
  sg13g2_dfrbp_1 _2_ (.CLK(clk), .D(_0_), .Q(\count[0] ), .RESET_B(rst_n));
  sg13g2_dfrbp_1 _3_ (.CLK(clk), .D(\count[0] ), .Q(\count[1] ), .RESET_B(rst_n));
  sg13g2_buf_1 _4_ (.A(\count[1] ), .X(keep));
endmodule
