// Output list of mdac_logic for the tests, in the form Yosys writes it
module mdac_logic(ph1_in, ph2_in, rst_n, q_hi, done_hi, q_lo, done_lo, ph1, ph1_b, ph1e, ph1e_b, ph2, ph2_b, comp_clk, dp, dp_b, dz, dz_b, dm, dm_b, d1
, d0, rst, rst_b);
  input ph1_in;
  input ph2_in;
  input rst_n;
  input q_hi;
  input done_hi;
  input q_lo;
  input done_lo;
  output ph1;
  output ph1_b;
  output ph1e;
  output ph1e_b;
  output ph2;
  output ph2_b;
  output comp_clk;
  output dp;
  output dp_b;
  output dz;
  output dz_b;
  output dm;
  output dm_b;
  output d1;
  output d0;
  output rst;
  output rst_b;
endmodule
