* Mapped netlist excerpt for the routed netlist tests

.subckt mdac_logic vdd vss a y
Xu1 a vss vss vdd vdd n1 sky130_fd_sc_hd__inv_1
Xu2 n1 vss vss vdd vdd y sky130_fd_sc_hd__buf_4
.ends mdac_logic
