// -----------------------------------------------------------------------------
// horvik_ctrl_model_tb.sv : self-checking controller testbench around the model
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module horvik_ctrl_model_tb;

  // -----------------------------------------------------------------------------
  // Bench constants
  // -----------------------------------------------------------------------------

  localparam real PERIOD_NS     = 10000.0;
  localparam real VCM_V         = 0.6;
  localparam int  FALLS_TO_DONE = 59;
  localparam int  CYCLE_LIMIT   = 80;
  localparam int  VOTES         = 24;

  // model figures, tt without mismatch
  localparam real STEP_MV       = 1.231;
  localparam real GAIN          = 0.970;
  localparam real HALF_MV       = 0.615;
  localparam real DELAY_NS      = 10.0;
  localparam real STEP_IN_MV    = GAIN * STEP_MV;

  // trip bisection after CAL_DONE, +/-256 mV to 0.0005 mV
  localparam real SPAN_MV       = 256.0;
  localparam int  BISECTIONS    = 20;
  localparam real TRIP_TOL_MV   = 0.002;

  // offset that forces a decision, far beyond the trim range
  localparam real FORCE_MV      = 1000.0;

  // stand-in modes of the comparator's decision
  localparam int  TRIP          = 0;
  localparam int  ALTERNATE     = 1;
  localparam int  WINDOW        = 2;

  // THR plans of a calibration
  localparam int  HELD          = 0;
  localparam int  STEPPED       = 1;
  localparam int  UNKNOWN       = 2;

  // first vote after a release while CLK is high
  localparam int  FIRST_VOTE    = 35;

  // THR codes of the trip sweep after CAL_DONE, and offsets calibrated under THR
  int  thresholds [6]        = '{-32, -16, -1, 1, 16, 31};
  real threshold_offsets [5] = '{-10.0, 10.0, -36.0, 17.3, 0.3};

  // release times after a rising edge, four within 1 ns of the fall
  real sweep_ns [13] = '{1.0, 1000.0, 2500.0, 4000.0, 4999.0, 4999.5, 4999.9,
                         5000.1, 5000.5, 5001.0, 6000.0, 8000.0, 9999.0};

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
  logic [5:0] thr;
  real        inp;
  real        inn;
  real        ivdd_na;
  real        ivcm_na;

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

  horvik_slicer_model #(
    .STEP_MV  (STEP_MV),
    .GAIN     (GAIN),
    .HALF_MV  (HALF_MV),
    .DELAY_NS (DELAY_NS)
  ) slicer (
    .inp     (inp),
    .inn     (inn),
    .vcm     (VCM_V),
    .clk     (clk),
    .cal     (cal),
    .half    (half),
    .code    (code),
    .thr     (thr),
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
  // Check bookkeeping
  // -----------------------------------------------------------------------------

  int    passed = 0;
  int    failed = 0;
  int    ties   = 0;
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
  // Expected trip points, independent of the model's own function
  // -----------------------------------------------------------------------------

  real offset_mv;

  function automatic real calibration_trip_mv(input int trial);
    return offset_mv + STEP_IN_MV * (real'(trial) - 32.0);
  endfunction

  function automatic real operating_trip_mv(input int trial);
    return calibration_trip_mv(trial) + GAIN * HALF_MV;
  endfunction

  // shift of the operating trip by a two's-complement THR
  function automatic real threshold_mv(input logic [5:0] threshold);
    return STEP_IN_MV * real'($signed(threshold));
  endfunction

  // largest code whose calibration trip lies below zero, 0 if none
  function automatic int expected_code();
    int best;

    best = 0;
    for (int candidate = 0; candidate < 64; candidate++)
      if (calibration_trip_mv(candidate) < 0.0) best = candidate;
    return best;
  endfunction

  function automatic logic [5:0] twos_complement(input int offset_binary);
    return 6'(offset_binary - 32);
  endfunction

  // -----------------------------------------------------------------------------
  // Decisions forced on the model
  // -----------------------------------------------------------------------------

  // The offset is set half a period ahead of each rise. In the forced modes it
  // jumps by FORCE_MV, which stands in for a kick or noise on one decision.
  int  mode;
  int  flip_phase;
  int  window_first;
  int  rises;
  int  falls;

  function automatic real offset_for_rise(input int rise);
    logic natural;

    if (cal_done === 1'b1) return offset_mv;
    case (mode)
      ALTERNATE: return rise % 2 == 1 ? -FORCE_MV : FORCE_MV;
      WINDOW:    return (rise == window_first || rise == window_first + 1) ? -FORCE_MV : FORCE_MV;
      default: begin
        if (flip_phase < 0 || rise % 4 != flip_phase || (^code) === 1'bx) return offset_mv;
        natural = (cal ? 0.0 : 1.0e3 * (inp - inn)) > calibration_trip_mv(int'(code)) + (half ? 0.0 : GAIN * HALF_MV);
        return natural ? FORCE_MV : -FORCE_MV;
      end
    endcase
  endfunction

  always @(negedge clk) begin
    #1;
    slicer.offset_mv = offset_for_rise(rises + 1);
  end

  // -----------------------------------------------------------------------------
  // THR during the calibration
  // -----------------------------------------------------------------------------

  // A stepped THR is +31 through the wait and -32 from the first vote, then
  // alternates between -1 and +16 from the third vote of CODE[3]. Each value is
  // set a quarter period after the rise before its own, while the controller
  // still waits for that rise's decision. An unknown THR is replaced by -1 as
  // CAL falls.
  int threshold_plan;

  function automatic logic [5:0] threshold_for_rise(input int rise);
    if (rise < FIRST_VOTE)      return 6'(31);
    if (rise < FIRST_VOTE + 10) return 6'(-32);
    return (rise % 2 == 1) ? 6'(-1) : 6'(16);
  endfunction

  always @(posedge clk) begin
    #(PERIOD_NS / 4.0);
    if (threshold_plan == STEPPED && rst_n && !cal_done) thr = threshold_for_rise(rises + 1);
  end

  always @(negedge cal)
    if (threshold_plan == UNKNOWN) thr = 6'(-1);

  // -----------------------------------------------------------------------------
  // Record of rises, trial codes and decisions
  // -----------------------------------------------------------------------------

  // Rises and falls are counted from the release of RST_N up to CAL_DONE. The
  // counters read cal_done before the flops update, so the fall that raises it
  // is counted and its decision recorded.
  logic [5:0] trial_at    [1:CYCLE_LIMIT];
  logic       decision_at [1:CYCLE_LIMIT];

  always @(posedge clk)
    if (rst_n && !cal_done && rises < CYCLE_LIMIT) begin
      rises              = rises + 1;
      trial_at[rises]    = code;
      decision_at[rises] = 1'bx;
    end

  always @(negedge clk)
    if (rst_n && !cal_done) begin
      falls = falls + 1;
      if (rises > 0) decision_at[rises] = dout;
    end

  // -----------------------------------------------------------------------------
  // Inputs and decisions after release
  // -----------------------------------------------------------------------------

  task automatic apply_mv(input real vdiff_mv);
    inp = VCM_V + 0.5e-3 * vdiff_mv;
    inn = VCM_V - 0.5e-3 * vdiff_mv;
  endtask

  // inputs set at the falling edge, DOUT read at the next
  task automatic decide_at(input real vdiff_mv, output logic decision);
    @(negedge clk);
    apply_mv(vdiff_mv);
    @(negedge clk);
    decision = dout;
  endtask

  // decision with a new THR, set at the falling edge together with the inputs
  task automatic decide_with(input logic [5:0] threshold, input real vdiff_mv, output logic decision);
    @(negedge clk);
    thr = threshold;
    apply_mv(vdiff_mv);
    @(negedge clk);
    decision = dout;
  endtask

  // trip point at the pins by bisection, found low without a crossing
  task automatic bisect_trip(output real trip_mv, output bit found);
    logic decision;
    logic low_decision;
    logic high_decision;
    real  low_mv;
    real  high_mv;
    real  middle_mv;

    decide_at(-SPAN_MV, low_decision);
    decide_at(SPAN_MV, high_decision);
    found   = (low_decision === 1'b0 && high_decision === 1'b1);
    low_mv  = -SPAN_MV;
    high_mv = SPAN_MV;
    repeat (BISECTIONS) begin
      middle_mv = 0.5 * (low_mv + high_mv);
      decide_at(middle_mv, decision);
      if (decision !== 1'b0 && decision !== 1'b1) found = 1'b0;
      if (decision === 1'b1) high_mv = middle_mv;
      else                   low_mv  = middle_mv;
    end
    trip_mv = 0.5 * (low_mv + high_mv);
    apply_mv(0.0);
  endtask

  // Half a step either side of the residual plus THR x GAIN x STEP_MV, with the
  // decision below taken right after THR moves up the range.
  task automatic sweep_thresholds();
    logic [5:0] held;
    logic       below;
    logic       above;
    logic       decision;
    real        expected_mv;

    held = thr;
    foreach (thresholds[index]) begin
      expected_mv = operating_trip_mv(int'(code)) + STEP_IN_MV * thresholds[index];
      decide_with(6'(thresholds[index]), expected_mv - 0.5 * STEP_IN_MV, below);
      decide_at(expected_mv + 0.5 * STEP_IN_MV, above);
      check(below === 1'b0 && above === 1'b1,
            $sformatf("THR %0d: DOUT %b and %b half a step either side of %0.4f mV",
                      thresholds[index], below, above, expected_mv));
    end

    decide_with(6'b00x000, 200.0, decision);
    check(decision === 1'bx, $sformatf("DOUT %b with THR[3] unknown", decision));
    decide_with(held, 0.0, decision);
  endtask

  // -----------------------------------------------------------------------------
  // Sequences
  // -----------------------------------------------------------------------------

  task automatic check_first_row(input string when);
    check(code === 6'b100000, {when, ": CODE at mid scale"});
    check(trim === 6'b000000, {when, ": TRIM zero"});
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
    slicer.offset_mv = offset_for_rise(1);
    rst_n = 1'b1;

    sequence_ok = 1'b1;
    finished    = 1'b0;
    for (int cycle = 0; cycle < CYCLE_LIMIT; cycle++) begin
      @(negedge clk);
      #2;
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
      check_first_row("reset during calibration");
    end
  endtask

  // Trial codes and the kept bits follow the recorded votes. The last VOTES
  // decisions before CAL_DONE are the votes, four a bit from CODE[5] down.
  task automatic check_votes();
    logic [5:0] partial;
    int         first;
    int         highs;
    bit         trials_ok;
    bit         votes_known;

    first       = rises - VOTES + 1;
    partial     = 6'b000000;
    trials_ok   = 1'b1;
    votes_known = 1'b1;
    check(first >= 1, $sformatf("%0d rises hold the votes", rises));
    if (first < 1) return;

    for (int bit_index = 5; bit_index >= 0; bit_index--) begin
      partial[bit_index] = 1'b1;
      highs = 0;
      for (int vote = 0; vote < 4; vote++) begin
        int rise;

        rise = first + 4 * (5 - bit_index) + vote;
        if (trial_at[rise] !== partial) trials_ok = 1'b0;
        if (decision_at[rise] !== 1'b0 && decision_at[rise] !== 1'b1) votes_known = 1'b0;
        if (decision_at[rise] === 1'b1) highs++;
      end
      if (highs == 2) ties++;
      partial[bit_index] = (highs >= 2);
    end
    check(votes_known, "every vote known");
    check(trials_ok, "trial codes of the search follow the votes");
    check(code === partial, $sformatf("CODE %b, votes give %b", code, partial));
  endtask

  task automatic check_done(input real release_ns, input bit exact);
    int         expected;
    int         expected_rises;
    int         gated_falls;
    logic [5:0] held;
    real        trip_mv;
    bit         found;
    logic       decision;
    bit         follows;
    logic [5:0] threshold;
    real        operating_mv;

    expected       = expected_code();
    expected_rises = (release_ns < PERIOD_NS / 2.0) ? 58 : 59;

    check(cal_done === 1'b1, "CAL_DONE high");
    check(cal === 1'b0, "CAL low after CAL_DONE");
    check(half === 1'b0, "HALF low after CAL_DONE");
    check(falls == FALLS_TO_DONE, $sformatf("%0d falls from release to CAL_DONE", falls));
    check(rises == expected_rises, $sformatf("cal_cycles %0d, expected %0d", rises, expected_rises));
    check_votes();

    if (exact)
      check(code === 6'(expected), $sformatf("CODE %b, expected %b", code, 6'(expected)));
    else
      check(int'(code) >= expected - 1 && int'(code) <= expected + 1,
            $sformatf("CODE %0d within one code of %0d", code, expected));
    check(trim === twos_complement(int'(code)), $sformatf("TRIM %b for CODE %b", trim, code));
    check($signed(trim) == int'(code) - 32, $sformatf("signed TRIM %0d", $signed(trim)));

    // clock stopped while the slicer goes on deciding
    held         = code;
    threshold    = thr;
    operating_mv = operating_trip_mv(int'(code)) + threshold_mv(threshold);
    gated_falls  = 0;
    fork
      begin
        bisect_trip(trip_mv, found);
        follows = 1'b1;
        for (int cycle = 0; cycle < 10; cycle++) begin
          decide_at(cycle % 2 == 0 ? 200.0 : -200.0, decision);
          if (decision !== (cycle % 2 == 0)) follows = 1'b0;
        end
        sweep_thresholds();
      end
      forever @(negedge dut.clock_gated) gated_falls++;
    join_any
    disable fork;

    check(follows, "DOUT follows a +/-200 mV input after release");
    check(found, "trip point found after CAL_DONE");
    check(found && trip_mv > operating_mv - TRIP_TOL_MV && trip_mv < operating_mv + TRIP_TOL_MV,
          $sformatf("operating trip %0.4f mV, CODE, HALF and THR %0d give %0.4f mV",
                    trip_mv, $signed(threshold), operating_mv));

    // residual within half an input-referred step wherever the range reaches
    if (exact && expected != 0 && expected != 63)
      check(found && trip_mv - threshold_mv(threshold) >= -0.5 * STEP_IN_MV - TRIP_TOL_MV
                  && trip_mv - threshold_mv(threshold) <= 0.5 * STEP_IN_MV + TRIP_TOL_MV,
            $sformatf("residual %0.4f mV", trip_mv - threshold_mv(threshold)));

    check(gated_falls == 0, $sformatf("%0d gated clock falls after CAL_DONE", gated_falls));
    check(dut.clock_gated === 1'b1, "gated clock parked high");
    check(code === held && cal_done === 1'b1, "CODE and CAL_DONE held");
    check(cal === 1'b0 && half === 1'b0, "CAL and HALF held low through the THR sweep");
  endtask

  task automatic run_case(input string name, input real trip_offset_mv, input real release_ns,
                          input int stand_in, input int phase);
    bit finished;

    case_name        = name;
    offset_mv        = trip_offset_mv;
    mode             = stand_in;
    flip_phase       = phase;
    threshold_plan   = HELD;
    thr              = 6'b000000;
    slicer.noise_mv  = 0.0;
    slicer.delay_ns  = DELAY_NS;
    apply_mv(0.0);
    calibrate(release_ns, 0, finished);
    check(finished, "CAL_DONE reached");
    if (finished) check_done(release_ns, 1'b1);
  endtask

  // seeded input noise on every decision, so that votes split
  task automatic run_noisy(input string name, input real trip_offset_mv, input real sigma_mv, input int seed);
    bit finished;

    case_name        = name;
    offset_mv        = trip_offset_mv;
    mode             = TRIP;
    flip_phase       = -1;
    threshold_plan   = HELD;
    thr              = 6'b000000;
    slicer.noise_mv  = sigma_mv;
    slicer.seed      = seed;
    slicer.delay_ns  = DELAY_NS;
    apply_mv(0.0);
    calibrate(2500.0, 0, finished);
    slicer.noise_mv  = 0.0;
    check(finished, "CAL_DONE reached");
    if (finished) check_done(2500.0, 1'b0);
  endtask

  // calibration at the offset of the case before, under a held or changing THR
  task automatic run_threshold_case(input string name, input int plan, input logic [5:0] held,
                                    input logic [5:0] reference);
    bit finished;

    case_name      = $sformatf("%s, offset %+0.1f mV", name, offset_mv);
    threshold_plan = plan;
    thr            = (plan == STEPPED) ? threshold_for_rise(1) : held;
    apply_mv(0.0);
    calibrate(2500.0, 0, finished);
    check(finished, "CAL_DONE reached");
    check(code === reference, $sformatf("CODE %b, THR 0 gave %b", code, reference));
    if (finished) check_done(2500.0, 1'b1);
  endtask

  // -----------------------------------------------------------------------------
  // Cases
  // -----------------------------------------------------------------------------

  initial begin
    bit         finished;
    int         ties_before;
    logic [5:0] reference;

    rst_n          = 1'b0;
    thr            = 6'b000000;
    threshold_plan = HELD;
    offset_mv      = 0.0;
    mode           = TRIP;
    flip_phase     = -1;
    window_first   = 0;
    rises          = 0;
    falls          = 0;
    apply_mv(0.0);

    // offsets of the plan, in range and beyond both ends
    run_case("offset -10 mV", -10.0, 2500.0, TRIP, -1);
    run_case("offset +10 mV",  10.0, 2500.0, TRIP, -1);
    run_case("offset -40 mV", -40.0, 2500.0, TRIP, -1);
    run_case("offset +40 mV",  40.0, 2500.0, TRIP, -1);

    // near zero and near the ends of the range
    run_case("offset 0 mV",      0.0,  2500.0, TRIP, -1);
    run_case("offset -0.3 mV",  -0.3,  2500.0, TRIP, -1);
    run_case("offset +0.3 mV",   0.3,  2500.0, TRIP, -1);
    run_case("offset +37 mV",   37.0,  2500.0, TRIP, -1);
    run_case("offset -36 mV",  -36.0,  2500.0, TRIP, -1);

    // far beyond both ends
    run_case("offset -120 mV", -120.0, 2500.0, TRIP, -1);
    run_case("offset +120 mV",  120.0, 2500.0, TRIP, -1);

    // across the range, off the step grid
    for (int index = 0; index < 79; index++)
      run_case($sformatf("sweep offset %+0.3f mV", -38.2 + 0.97 * index),
               -38.2 + 0.97 * index, 2500.0, TRIP, -1);

    // one vote in four flipped, every phase
    for (int phase = 0; phase < 4; phase++) begin
      run_case($sformatf("flipped offset -10 mV, phase %0d", phase), -10.0, 2500.0, TRIP, phase);
      run_case($sformatf("flipped offset +17.3 mV, phase %0d", phase), 17.3, 2500.0, TRIP, phase);
    end

    // two high votes in every four keep every bit
    case_name   = "tie";
    offset_mv   = 0.0;
    mode        = ALTERNATE;
    flip_phase  = -1;
    ties_before = ties;
    calibrate(2500.0, 0, finished);
    check(finished && code === 6'b111111, $sformatf("tie keeps every bit, CODE %b", code));
    if (finished) check_votes();
    check(ties - ties_before == 6, $sformatf("%0d ties of two votes", ties - ties_before));

    // high votes only at rises 38 and 39 split across the first two bits
    case_name    = "vote window";
    mode         = WINDOW;
    window_first = 38;
    calibrate(2500.0, 0, finished);
    check(finished && code === 6'b000000, $sformatf("votes on rises 35 to 58, CODE %b", code));
    if (finished) check_votes();

    // seeded noise near a trip, ties of two votes among them
    ties_before = ties;
    for (int seed = 1; seed <= 12; seed++)
      run_noisy($sformatf("noise 0.4 mV, seed %0d", seed), -6.9 + 1.13 * seed, 0.4, seed);
    case_name = "noise";
    check(ties > ties_before, $sformatf("%0d ties of two votes under noise", ties - ties_before));

    // decision 10 ns before the falling edge
    case_name       = "late decision";
    offset_mv       = 8.8;
    mode            = TRIP;
    flip_phase      = -1;
    slicer.delay_ns = 4990.0;
    calibrate(2500.0, 0, finished);
    check(finished, "CAL_DONE reached");
    if (finished) check_done(2500.0, 1'b1);
    slicer.delay_ns = DELAY_NS;

    // release swept across one period
    foreach (sweep_ns[index])
      run_case($sformatf("release %0.1f ns after rise", sweep_ns[index]), -6.5, sweep_ns[index], TRIP, -1);

    // THR held or changed through the calibration, against THR 0 at the same offset
    foreach (threshold_offsets[index]) begin
      run_case($sformatf("THR 0, offset %+0.1f mV", threshold_offsets[index]),
               threshold_offsets[index], 2500.0, TRIP, -1);
      reference = code;
      run_threshold_case("THR +31", HELD, 6'(31), reference);
      run_threshold_case("THR -32", HELD, 6'(-32), reference);
      run_threshold_case("THR -1", HELD, 6'(-1), reference);
      run_threshold_case("THR +16", HELD, 6'(16), reference);
      run_threshold_case("THR stepped", STEPPED, 6'b000000, reference);
      run_threshold_case("THR unknown until CAL falls", UNKNOWN, 6'bxxxxxx, reference);
    end
    threshold_plan = HELD;
    thr            = 6'b000000;

    // reset during the wait, the search and after CAL_DONE
    case_name  = "reset in wait";
    offset_mv  = 12.0;
    mode       = TRIP;
    flip_phase = -1;
    calibrate(2500.0, 20, finished);
    run_case("restart after wait", 12.0, 2500.0, TRIP, -1);

    case_name = "reset in search";
    offset_mv = -23.0;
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
    $finish;
  end

endmodule
