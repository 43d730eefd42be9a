module mdac_logic (a,
    y);
 input a;
 output y;

 wire n1;

 sky130_fd_sc_hd__inv_1 u1 (.A(a),
    .Y(n1));
 sky130_fd_sc_hd__buf_4 u2 (.A(n1),
    .X(y));
endmodule
