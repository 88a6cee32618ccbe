/* an inverter whose input is left out of the instance */

module floating(y);
  output y;
  wire y;
  sg13g2_inv_1 stray (.Y(y));
endmodule
