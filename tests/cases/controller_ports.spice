* controller subcircuit with its ports in the order of the stock flow's netlist

.subckt horvik_ctrl cal cal_done clk dout half rst_n code_5 code_4 code_3 code_2 code_1 code_0
+ trim_5 trim_4 trim_3 trim_2 trim_1 trim_0 VDD VSS
.ends horvik_ctrl
