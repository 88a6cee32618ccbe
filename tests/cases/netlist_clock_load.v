/* clock net with a load cell whose output is left open, as after clock-tree synthesis */

module clocked(clk, rst_n, q);
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  output q;
  wire q;
  wire clknet;
  sg13g2_inv_1 clkbuf (.A(clk), .Y(clknet));
  sg13g2_inv_1 clkload0 (.A(clknet));
  sg13g2_dfrbpq_1 flop (.CLK(clknet), .D(q), .Q(q), .RESET_B(rst_n));
endmodule
