// -----------------------------------------------------------------------------
// horvik_ctrl_tb.sv : self-checking controller testbench, behavioural comparator
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module horvik_ctrl_tb;

  // -----------------------------------------------------------------------------
  // Bench constants
  // -----------------------------------------------------------------------------

  localparam real PERIOD_NS      = 10000.0;
  localparam real STEP_MV        = 1.18;
  localparam real DECISION_NS    = 20.0;
  localparam int  FALLS_TO_DONE  = 59;
  localparam int  CYCLE_LIMIT    = 80;

  // stand-in modes
  localparam int  TRIP           = 0;
  localparam int  ALTERNATE      = 1;
  localparam int  WINDOW         = 2;

  // release times after a rising edge, two within 1 ns of the fall
  real sweep_ns [11] = '{1.0, 1000.0, 2500.0, 4000.0, 4999.0, 4999.5,
                         5000.5, 5001.0, 6000.0, 8000.0, 9999.0};

  // -----------------------------------------------------------------------------
  // Device under test
  // -----------------------------------------------------------------------------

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
  // Check bookkeeping
  // -----------------------------------------------------------------------------

  int    passed = 0;
  int    failed = 0;
  string case_name;

  task automatic check(input bit condition, input string what);
    if (condition) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL %s: %s (t = %0.1f us)", case_name, what, $realtime / 1000.0);
    end
  endtask

  // -----------------------------------------------------------------------------
  // Comparator stand-in
  // -----------------------------------------------------------------------------

  // A 1 on CODE raises the trip point, and the half cell on REFP (HALF = 1)
  // lowers it by half a step. vos_mv is the trip at mid code with HALF = 0.
  real vos_mv;
  real vin_mv;
  int  mode;
  int  noise_phase;
  int  window_first;
  int  rises;
  int  falls;

  function automatic real trip_mv(input logic [5:0] trial, input logic half_cell);
    return vos_mv + (real'(trial) - 32.0) * STEP_MV - (half_cell ? 0.5 * STEP_MV : 0.0);
  endfunction

  function automatic logic decide();
    logic decision;
    real  input_mv;

    input_mv = cal ? 0.0 : vin_mv;
    case (mode)
      ALTERNATE: decision = rises[0];
      WINDOW:    decision = (rises == window_first) || (rises == window_first + 1);
      default:   decision = (input_mv > trip_mv(code, half));
    endcase

    // one vote in four flipped
    if (noise_phase >= 0 && (rises % 4) == noise_phase) decision = ~decision;
    return decision;
  endfunction

  // Rises and falls are counted from the release of RST_N up to CAL_DONE. The
  // counters read cal_done before the flops update, so the fall that raises it
  // is counted.
  always @(posedge clk) begin
    if (rst_n && !cal_done) rises = rises + 1;
    dout <= #(DECISION_NS) decide();
  end

  always @(negedge clk)
    if (rst_n && !cal_done) falls = falls + 1;

  // -----------------------------------------------------------------------------
  // Expected results, independent of the search
  // -----------------------------------------------------------------------------

  // largest code whose calibration trip lies below zero, 0 if none
  function automatic logic [5:0] expected_code();
    logic [5:0] best;

    best = 6'd0;
    for (int candidate = 0; candidate < 64; candidate++)
      if (trip_mv(6'(candidate), 1'b1) < 0.0) best = 6'(candidate);
    return best;
  endfunction

  function automatic logic [5:0] twos_complement(input logic [5:0] offset_binary);
    int value;

    value = int'(offset_binary) - 32;
    return 6'(value);
  endfunction

  // -----------------------------------------------------------------------------
  // Sequences
  // -----------------------------------------------------------------------------

  task automatic check_first_row(input string when);
    check(code == 6'b100000, {when, ": CODE at mid scale"});
    check(trim == 6'b000000, {when, ": TRIM zero"});
    check(cal === 1'b1 && half === 1'b1 && cal_done === 1'b0, {when, ": CAL, HALF high, CAL_DONE low"});
  endtask

  // Assert RST_N, release it release_ns after a rising edge, and let the
  // calibration run, or stop it with a reset after abort_falls falls.
  task automatic calibrate(input real release_ns, input int abort_falls, output bit finished);
    bit sequence_ok;

    rst_n = 1'b0;
    #1;
    check_first_row("in reset");
    repeat (2) @(posedge clk);

    #(release_ns);
    rises = 0;
    falls = 0;
    rst_n = 1'b1;

    sequence_ok = 1'b1;
    finished    = 1'b0;
    for (int cycle = 0; cycle < CYCLE_LIMIT; cycle++) begin
      @(negedge clk);
      #1;
      if (cal_done) begin
        finished = 1'b1;
        break;
      end
      if (cal !== 1'b1 || half !== 1'b1) sequence_ok = 1'b0;
      if (abort_falls > 0 && falls == abort_falls) break;
    end
    check(sequence_ok, "CAL and HALF high until CAL_DONE");

    if (abort_falls > 0) begin
      check(!finished, "reset lands before CAL_DONE");
      rst_n = 1'b0;
      #1;
      check_first_row("reset during search");
    end
  endtask

  task automatic check_done(input real release_ns);
    logic [5:0] expected;
    logic [5:0] held;
    int         expected_rises;
    int         gated_falls;
    real        residual_mv;

    expected       = expected_code();
    expected_rises = (release_ns < PERIOD_NS / 2.0) ? 58 : 59;

    check(cal_done === 1'b1, "CAL_DONE high");
    check(cal === 1'b0, "CAL low after CAL_DONE");
    check(half === 1'b0, "HALF low after CAL_DONE");
    check(code === expected, $sformatf("CODE %b, expected %b", code, expected));
    check(trim === twos_complement(expected), $sformatf("TRIM %b, expected %b", trim, twos_complement(expected)));
    check(falls == FALLS_TO_DONE, $sformatf("%0d falls from release to CAL_DONE", falls));
    check(rises == expected_rises, $sformatf("cal_cycles %0d, expected %0d", rises, expected_rises));

    // operating trip within half a step of zero when in range
    residual_mv = trip_mv(code, half);
    if (expected != 6'd0 && expected != 6'd63)
      check(residual_mv >= -0.5 * STEP_MV && residual_mv < 0.5 * STEP_MV,
            $sformatf("operating trip %0.3f mV", residual_mv));

    // clock stopped, code held under a toggling DOUT
    held        = code;
    gated_falls = 0;
    mode        = ALTERNATE;
    fork
      repeat (10) @(posedge clk);
      forever @(negedge dut.clock_gated) gated_falls++;
    join_any
    disable fork;
    check(gated_falls == 0, $sformatf("%0d gated clock falls after CAL_DONE", gated_falls));
    check(dut.clock_gated === 1'b1, "gated clock parked high");
    check(code === held && cal_done === 1'b1, "CODE and CAL_DONE held");
  endtask

  task automatic run_case(input string name, input real offset_mv, input real release_ns,
                          input int stand_in, input int flip_phase);
    bit finished;

    case_name   = name;
    vos_mv      = offset_mv;
    vin_mv      = 0.0;
    mode        = stand_in;
    noise_phase = flip_phase;
    calibrate(release_ns, 0, finished);
    check(finished, "CAL_DONE reached");
    if (finished) check_done(release_ns);
  endtask

  // -----------------------------------------------------------------------------
  // Cases
  // -----------------------------------------------------------------------------

  initial begin
    bit finished;

    rst_n        = 1'b0;
    dout         = 1'b0;
    vos_mv       = 0.0;
    vin_mv       = 0.0;
    mode         = TRIP;
    noise_phase  = -1;
    window_first = 0;
    rises        = 0;
    falls        = 0;

    // offsets of the plan, in range and beyond both ends
    run_case("vos -10 mV", -10.0, 2500.0, TRIP, -1);
    run_case("vos +10 mV",  10.0, 2500.0, TRIP, -1);
    run_case("vos -40 mV", -40.0, 2500.0, TRIP, -1);
    run_case("vos +40 mV",  40.0, 2500.0, TRIP, -1);

    // near zero and near the ends of the range
    run_case("vos 0 mV",      0.0,  2500.0, TRIP, -1);
    run_case("vos -0.3 mV",  -0.3,  2500.0, TRIP, -1);
    run_case("vos +0.3 mV",   0.3,  2500.0, TRIP, -1);
    run_case("vos +37 mV",   37.0,  2500.0, TRIP, -1);
    run_case("vos -36 mV",  -36.0,  2500.0, TRIP, -1);

    // one vote in four flipped, every phase
    for (int phase = 0; phase < 4; phase++) begin
      run_case($sformatf("noisy vos -10 mV, flip %0d", phase), -10.0, 2500.0, TRIP, phase);
      run_case($sformatf("noisy vos +17 mV, flip %0d", phase),  17.3, 2500.0, TRIP, phase);
    end

    // two high votes in every four keep every bit
    case_name   = "tie";
    vos_mv      = 0.0;
    mode        = ALTERNATE;
    noise_phase = -1;
    calibrate(2500.0, 0, finished);
    check(finished && code === 6'b111111, $sformatf("tie keeps every bit, CODE %b", code));

    // high votes only at rises 38 and 39 split across the first two bits
    case_name    = "vote window";
    mode         = WINDOW;
    window_first = 38;
    calibrate(2500.0, 0, finished);
    check(finished && code === 6'b000000, $sformatf("votes on rises 35 to 58, CODE %b", code));

    // release swept across one period
    foreach (sweep_ns[index])
      run_case($sformatf("release %0.1f ns after rise", sweep_ns[index]), -6.5, sweep_ns[index], TRIP, -1);

    // reset during the wait, the search and after CAL_DONE
    case_name   = "reset in wait";
    vos_mv      = 12.0;
    mode        = TRIP;
    noise_phase = -1;
    calibrate(2500.0, 20, finished);
    run_case("restart after wait", 12.0, 2500.0, TRIP, -1);

    case_name = "reset in search";
    vos_mv    = -23.0;
    calibrate(2500.0, 47, finished);
    run_case("restart after search", -23.0, 2500.0, TRIP, -1);

    case_name = "reset after done";
    #(PERIOD_NS * 0.3);
    rst_n = 1'b0;
    #1;
    check_first_row("reset after CAL_DONE");
    run_case("restart after done", 3.1, 7500.0, TRIP, -1);

    // summary
    $display("%0d passed, %0d failed", passed, failed);
    $display("checks = %0d", passed + failed);
    $display("failures = %0d", failed);
    if (failed != 0) $fatal(1, "controller bench failed");
    $finish;
  end

endmodule
