* toy on sg13g2 standard cells, finished from the Yosys netlist

.subckt toy clk rst_n sel0 sel1 dout0 dout1 flag vdd vss
x1 n9 vdd vss sg13g2_tielo
x2 n10 sel0 sel1 vdd vss sg13g2_nand2b_1
x3 dout0 n10 vdd vss sg13g2_inv_1
x4 dout1 nc_4_Q_N clk n10 rst_n vdd vss sg13g2_dfrbp_1
x5 state_n dout1 vdd vss sg13g2_inv_1
x6 flag n9 state_n sel0 vdd vss sg13g2_mux2_1
.ends toy
