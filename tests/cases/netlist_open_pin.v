/* two-bit counter, gate level */

module counter(clk, rst_n, count);
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  output [1:0] count;
  wire [1:0] count;
  wire _0_;
  wire \carry$1 ;
  // bit 0 toggles
  sg13g2_inv_1 _1_ (
    .A(count[0]),
    .Y(_0_)
  );
  sg13g2_dfrbpq_1 \count$_DFF_[0] (
    .RESET_B(rst_n),
    .D(),
    .CLK(clk),
    .Q(count[0])
  );
  sg13g2_nand2_1 _2_ (.B(count[1]), .A(count[0]), .Y(\carry$1 ));
  sg13g2_dfrbpq_1 \count$_DFF_[1] (
    .CLK(clk),
    .D(\carry$1 ),
    .Q(count[1]),
    .RESET_B(rst_n)
  );
endmodule
