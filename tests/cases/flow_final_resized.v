// Routed netlist excerpt for the flow tests: the kept cells, ph1e_driver resized
module mdac_logic (ph1_in);
 input ph1_in;
 sky130_fd_sc_hd__clkdlybuf4s50_1 ph2_late_delay ();
 sky130_fd_sc_hd__clkdlybuf4s50_1 ph1_delay_1 ();
 sky130_fd_sc_hd__clkdlybuf4s25_1 ph1_delay_2 ();
 sky130_fd_sc_hd__buf_8 ph1e_driver ();
 sky130_fd_sc_hd__inv_4 ph1e_b_driver ();
 sky130_fd_sc_hd__buf_4 ph1_driver ();
 sky130_fd_sc_hd__inv_4 ph1_b_driver ();
 sky130_fd_sc_hd__clkdlybuf4s50_1 ph2_delay ();
 sky130_fd_sc_hd__clkdlybuf4s50_1 ph2_hold_delay ();
 sky130_fd_sc_hd__clkdlybuf4s50_1 ph1_late_delay ();
 sky130_fd_sc_hd__buf_4 ph2_driver ();
 sky130_fd_sc_hd__inv_4 ph2_b_driver ();
 sky130_fd_sc_hd__inv_4 rst_driver ();
 sky130_fd_sc_hd__buf_4 rst_b_driver ();
 sky130_fd_sc_hd__buf_4 comp_clk_driver ();
 sky130_fd_sc_hd__dlrtp_1 hi_latch ();
 sky130_fd_sc_hd__dlrtp_1 lo_latch ();
 sky130_fd_sc_hd__buf_4 dp_driver ();
 sky130_fd_sc_hd__inv_4 dp_b_driver ();
 sky130_fd_sc_hd__buf_4 dz_driver ();
 sky130_fd_sc_hd__inv_4 dz_b_driver ();
 sky130_fd_sc_hd__buf_4 dm_driver ();
 sky130_fd_sc_hd__inv_4 dm_b_driver ();
 sky130_fd_sc_hd__buf_4 d1_driver ();
 sky130_fd_sc_hd__buf_4 d0_driver ();
endmodule
