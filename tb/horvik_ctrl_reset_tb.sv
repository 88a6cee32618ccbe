// -----------------------------------------------------------------------------
// horvik_ctrl_reset_tb.sv : unknown outputs of the controller after reset
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module horvik_ctrl_reset_tb;

  localparam real PERIOD_NS    = 10000.0;
  localparam int  RESET_CYCLES = 3;
  localparam int  SAMPLES      = 8;

  logic       clk;
  logic       rst_n;
  logic       dout;
  logic       cal;
  logic       half;
  logic       cal_done;
  logic [5:0] code;
  logic [5:0] trim;

  horvik_ctrl dut (
    .clk      (clk),
    .rst_n    (rst_n),
    .dout     (dout),
    .cal      (cal),
    .half     (half),
    .cal_done (cal_done),
    .code     (code),
    .trim     (trim)
  );

  initial begin
    clk = 1'b1;
    forever begin
      #(PERIOD_NS / 2.0) clk = 1'b0;
      #(PERIOD_NS / 2.0) clk = 1'b1;
    end
  end

  // -----------------------------------------------------------------------------
  // Output bits seen unknown at any sample
  // -----------------------------------------------------------------------------

  logic [14:0] unknown_seen;

  task automatic sample();
    logic [14:0] outputs;

    outputs = {cal, half, cal_done, code, trim};
    for (int position = 0; position < 15; position++)
      if ($isunknown(outputs[position])) unknown_seen[position] = 1'b1;
  endtask

  // RST_N is low from time zero with no edge, as the co-simulation starts it.
  initial begin
    rst_n        = 1'b0;
    dout         = 1'b0;
    unknown_seen = '0;

    repeat (RESET_CYCLES) @(posedge clk);
    #(PERIOD_NS / 4.0);
    sample();
    rst_n = 1'b1;

    repeat (SAMPLES) begin
      @(negedge clk);
      #1;
      sample();
    end

    $display("unknowns = %0d", $countones(unknown_seen));
    if (unknown_seen != '0) $fatal(1, "outputs unknown after reset");
    $finish;
  end

endmodule
