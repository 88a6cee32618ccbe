// -----------------------------------------------------------------------------
// horvik_model_tb.sv : calibration run of the controller with the model
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

// vvp -n build/rtl/horvik_model_tb.vvp +OFFSET_MV=-7.3 +STEP_MV=1.32 +GAIN=0.93
//     +HALF_MV=0.66 +DELAY_NS=10 +IVDD_NA=450 +IVCM_NA=250

module horvik_model_tb;

  // -----------------------------------------------------------------------------
  // Bench constants
  // -----------------------------------------------------------------------------

  localparam real PERIOD_NS   = 10000.0;
  localparam real RELEASE_NS  = 22500.0;
  localparam real VCM_V       = 0.6;
  localparam int  CYCLE_LIMIT = 80;

  // residual bisection, +/-256 mV to below 0.001 mV
  localparam real SPAN_MV     = 256.0;
  localparam int  BISECTIONS  = 20;

  // -----------------------------------------------------------------------------
  // Controller and model
  // -----------------------------------------------------------------------------

  logic       clk;
  logic       rst_n;
  logic       dout;
  logic       cal;
  logic       half;
  logic       cal_done;
  logic [5:0] code;
  logic [5:0] trim;
  real        inp;
  real        inn;
  real        ivdd_na;
  real        ivcm_na;

  horvik_ctrl ctrl (
    .clk      (clk),
    .rst_n    (rst_n),
    .dout     (dout),
    .cal      (cal),
    .half     (half),
    .cal_done (cal_done),
    .code     (code),
    .trim     (trim)
  );

  horvik_slicer_model slicer (
    .inp     (inp),
    .inn     (inn),
    .vcm     (VCM_V),
    .clk     (clk),
    .cal     (cal),
    .half    (half),
    .code    (code),
    .thr     (6'b000000),
    .dout    (dout),
    .ivdd_na (ivdd_na),
    .ivcm_na (ivcm_na)
  );

  // -----------------------------------------------------------------------------
  // Clock, rising edges on multiples of the period
  // -----------------------------------------------------------------------------

  initial begin
    clk = 1'b1;
    forever begin
      #(PERIOD_NS / 2.0) clk = 1'b0;
      #(PERIOD_NS / 2.0) clk = 1'b1;
    end
  end

  // -----------------------------------------------------------------------------
  // Model figures from the command line
  // -----------------------------------------------------------------------------

  int errors = 0;

  // The whole argument must read as one finite number, because Icarus's own %f
  // conversion turns text into 0 with only a warning.
  task automatic read_figure(input string name, output real value);
    string text;
    string rest;
    int    fields;

    value = 0.0;
    if (!$value$plusargs({name, "=%s"}, text)) begin
      $display("error: +%s missing", name);
      errors++;
      return;
    end
    fields = $sscanf(text, "%f%s", value, rest);
    if (fields != 1 || value != value || value > 1.0e300 || value < -1.0e300) begin
      $display("error: +%s=%s is not a number", name, text);
      errors++;
    end
  endtask

  task automatic require(input bit condition, input string what);
    if (!condition) begin
      $display("error: %s", what);
      errors++;
    end
  endtask

  // -----------------------------------------------------------------------------
  // Input difference, differential around VCM
  // -----------------------------------------------------------------------------

  task automatic apply_mv(input real vdiff_mv);
    inp = VCM_V + 0.5e-3 * vdiff_mv;
    inn = VCM_V - 0.5e-3 * vdiff_mv;
  endtask

  // one decision, inputs set at the falling edge and DOUT read at the next
  task automatic decide_at(input real vdiff_mv, output logic decision);
    @(negedge clk);
    apply_mv(vdiff_mv);
    @(negedge clk);
    decision = dout;
  endtask

  // -----------------------------------------------------------------------------
  // Run
  // -----------------------------------------------------------------------------

  initial begin
    real        offset_mv;
    real        step_mv;
    real        gain;
    real        half_mv;
    real        delay_ns;
    real        ivdd;
    real        ivcm;
    int         rises;
    logic       decision;
    logic       low_decision;
    logic       high_decision;
    real        low_mv;
    real        high_mv;
    real        middle_mv;

    rst_n = 1'b0;
    apply_mv(0.0);

    read_figure("OFFSET_MV", offset_mv);
    read_figure("STEP_MV",   step_mv);
    read_figure("GAIN",      gain);
    read_figure("HALF_MV",   half_mv);
    read_figure("DELAY_NS",  delay_ns);
    read_figure("IVDD_NA",   ivdd);
    read_figure("IVCM_NA",   ivcm);
    if (errors == 0) begin
      require(step_mv > 0.0, "STEP_MV must be positive");
      require(gain > 0.0, "GAIN must be positive");
      require(delay_ns > 0.0 && delay_ns < PERIOD_NS / 2.0, "DELAY_NS must lie within half a period");
      require(ivdd >= 0.0 && ivcm >= 0.0, "currents must not be negative");
    end
    if (errors != 0) $fatal(1, "model figures incomplete, no run");

    slicer.offset_mv         = offset_mv;
    slicer.step_mv           = step_mv;
    slicer.gain              = gain;
    slicer.half_mv           = half_mv;
    slicer.delay_ns          = delay_ns;
    slicer.supply_current_na = ivdd;
    slicer.vcm_current_na    = ivcm;

    // calibration, rising edges counted from the release
    #(RELEASE_NS);
    rst_n = 1'b1;
    rises = 0;
    while (!cal_done && rises < CYCLE_LIMIT) begin
      @(posedge clk or posedge cal_done);
      if (clk && !cal_done) rises++;
    end
    if (!cal_done) $fatal(1, "no CAL_DONE within %0d cycles", CYCLE_LIMIT);

    // trip point with the inputs released and HALF moved
    decide_at(-SPAN_MV, low_decision);
    decide_at(SPAN_MV, high_decision);
    if (low_decision !== 1'b0 || high_decision !== 1'b1)
      $fatal(1, "no trip point within +/-%0.0f mV", SPAN_MV);

    low_mv  = -SPAN_MV;
    high_mv = SPAN_MV;
    repeat (BISECTIONS) begin
      middle_mv = 0.5 * (low_mv + high_mv);
      decide_at(middle_mv, decision);
      if (decision !== 1'b0 && decision !== 1'b1) $fatal(1, "DOUT unknown in the bisection");
      if (decision) high_mv = middle_mv;
      else          low_mv  = middle_mv;
    end
    middle_mv = 0.5 * (low_mv + high_mv);

    $display("final_code = %0d", code);
    $display("final_trim = %0d", $signed(trim));
    $display("cal_cycles = %0d", rises);
    $display("residual_mv = %0.4f", middle_mv < 0.0 ? -middle_mv : middle_mv);
    $display("residual_signed_mv = %0.4f", middle_mv);
    $display("ivdd_na = %0.2f", ivdd_na);
    $display("ivcm_na = %0.2f", ivcm_na);
    $finish;
  end

endmodule
