module trovane_ctrl(clk, rst_n, spd, en, we, pch_b, wle, rwle, sae, last);
  input clk;
  input rst_n;
  input spd;
  input en;
  input we;
  output pch_b;
  output wle;
  output rwle;
  output sae;
  output last;
  wire _1_;
  wire \j[0] ;
  sky130_fd_sc_hd__nand2_1 _2_ (
    .A(en),
    .B(\j[0] ),
    .Y(_1_)
  );
  sky130_fd_sc_hd__conb_1 tie (
    .HI(sae)
  );
  sky130_fd_sc_hd__nand2_1 \out$gate  (
    .A(_1_),
   
    .Y(pch_b)
  );
  assign rwle = _1_;
  assign \j[0] = clk;
endmodule
