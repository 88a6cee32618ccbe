// -----------------------------------------------------------------------------
// horvik_slicer_logic_tb.sv : slicer bench logic around an ideal comparator
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module horvik_slicer_logic_tb;

  // -----------------------------------------------------------------------------
  // Bench constants, the clock of the whole-circuit deck
  // -----------------------------------------------------------------------------

  localparam real PERIOD_NS    = 10000.0;
  localparam real FIRST_RISE   = 10000.0;
  localparam real RELEASE_NS   = 22500.0;
  localparam real RUN_NS       = 1040000.0;
  localparam real CASES_RUN_NS = 1140000.0;
  localparam real LSB_MV       = 0.05;
  localparam real DECISION_NS  = 20.0;
  localparam int  PATTERN_LEN  = 16;
  localparam int  HOLD_LEN     = 7;
  localparam int  HOLD_LAST    = 2;
  localparam int  SETUP_LEN    = 3;

  // threshold bisection start above the first trip, and the set-up input
  localparam int  THRESHOLD_OFFSET = 384;
  localparam int  SETUP_SCALE      = 14;
  localparam int  SETUP_DIVISOR    = 16;

  logic        clk;
  logic        rst_n;
  logic        dout;
  logic        threshold_cases;
  logic        cal;
  logic        half;
  logic        cal_done;
  logic [5:0]  code;
  logic [5:0]  trim;
  logic [3:0]  phase;
  logic [10:0] diff_code;
  logic        supply_move;
  logic        vcm_move;
  logic [5:0]  thr;

  horvik_slicer_logic dut (
    .clk             (clk),
    .rst_n           (rst_n),
    .dout            (dout),
    .threshold_cases (threshold_cases),
    .cal             (cal),
    .half            (half),
    .code            (code),
    .trim            (trim),
    .cal_done        (cal_done),
    .phase           (phase),
    .diff_code       (diff_code),
    .supply_move     (supply_move),
    .vcm_move        (vcm_move),
    .thr             (thr)
  );

  initial begin
    clk = 1'b0;
    #(FIRST_RISE);
    forever begin
      clk = 1'b1;
      #(PERIOD_NS / 2.0) clk = 1'b0;
      #(PERIOD_NS / 2.0);
    end
  end

  // -----------------------------------------------------------------------------
  // Checks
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

  // phase changes follow the falling edge by the logic's 1 ns output delay
  function automatic bit starts_at(input real actual_us, input real edge_us);
    return actual_us - (edge_us + 0.001) < 1e-6 && (edge_us + 0.001) - actual_us < 1e-6;
  endfunction

  function automatic bit same_ns(input real actual_ns, input real wanted_ns);
    return actual_ns - wanted_ns < 1e-3 && wanted_ns - actual_ns < 1e-3;
  endfunction

  // -----------------------------------------------------------------------------
  // Ideal comparator, decides at the rising edge
  // -----------------------------------------------------------------------------

  // The supply and common-mode moves shift the trip point by their own
  // amounts, and THR by its steps once CAL is low.
  real vos_mv;
  real step_mv;
  real supply_shift_mv;
  real vcm_shift_mv;

  function automatic real trip_mv(input logic [5:0] trial, input logic half_cell);
    return vos_mv + (real'(trial) - 32.0) * step_mv - (half_cell ? 0.5 * step_mv : 0.0)
           + (cal ? 0.0 : real'($signed(thr)) * step_mv)
           + (supply_move ? supply_shift_mv : 0.0) + (vcm_move ? vcm_shift_mv : 0.0);
  endfunction

  function automatic real input_mv();
    return cal ? 0.0 : real'($signed(diff_code)) * LSB_MV;
  endfunction

  // -----------------------------------------------------------------------------
  // THR as each decision saw it
  // -----------------------------------------------------------------------------

  int  thr_value;
  int  thr_previous;
  real thr_moved_ns;
  int  decided_thr;
  int  decided_from;
  real decided_lead_ns;
  int  search_errors;
  int  search_zero_votes;
  int  cal_fall_thr;
  real cal_fall_lead_ns;

  always @(thr) begin
    thr_previous = thr_value;
    thr_value    = $signed(thr);
    thr_moved_ns = $realtime;
  end

  always @(posedge clk) begin
    dout <= #(DECISION_NS) (input_mv() > trip_mv(code, half));
    decided_thr     = $signed(thr);
    decided_from    = thr_previous;
    decided_lead_ns = $realtime - thr_moved_ns;

    // +31 at every vote of the search but the last, which has zero
    if (cal === 1'b1) begin
      if (thr == 6'b000000)      search_zero_votes++;
      else if (thr != 6'b011111) search_errors++;
    end
  end

  always @(negedge cal)
    if (rst_n) begin
      cal_fall_thr     = $signed(thr);
      cal_fall_lead_ns = $realtime - thr_moved_ns;
    end

  // -----------------------------------------------------------------------------
  // Reads at falling edges, before the stimulus moves on
  // -----------------------------------------------------------------------------

  // held rows: 0 supply, 1 common mode, 2 threshold
  int  bisection_reads;
  int  pattern_reads;
  int  pattern_errors;
  int  below_code;
  int  above_code;
  real phase_start_us [16];
  int  level_errors;
  real origin_ns;
  int  last_code;
  int  hold_reads [3];
  int  hold_first [3];
  int  hold_below [3];
  int  hold_above [3];
  int  move_errors;
  int  thr_errors;
  int  setup_reads;
  int  setup_input [SETUP_LEN];
  int  setup_dout [SETUP_LEN];
  int  setup_thr [SETUP_LEN];
  int  setup_from [SETUP_LEN];
  real setup_lead_ns [SETUP_LEN];

  task automatic read_hold(input int row, input int value);
    if (hold_reads[row] == 0) hold_first[row] = value;
    hold_reads[row]++;
    if (dout) hold_above[row] = (value < hold_above[row]) ? value : hold_above[row];
    else      hold_below[row] = (value > hold_below[row]) ? value : hold_below[row];
  endtask

  task automatic read_setup(input int value);
    if (setup_reads < SETUP_LEN) begin
      setup_input[setup_reads]   = value;
      setup_dout[setup_reads]    = dout;
      setup_thr[setup_reads]     = decided_thr;
      setup_from[setup_reads]    = decided_from;
      setup_lead_ns[setup_reads] = decided_lead_ns;
    end
    setup_reads++;
  endtask

  always @(negedge clk) begin
    int value;

    value = $signed(diff_code);
    case (phase)
      4'd1: begin
        bisection_reads++;
        last_code = value;
        if (dout) above_code = (value < above_code) ? value : above_code;
        else      below_code = (value > below_code) ? value : below_code;
      end
      4'd2: begin
        pattern_reads++;
        if (value != 100 && value != -100) level_errors++;
        if (dout != (value > 0)) pattern_errors++;
      end
      4'd4: read_hold(0, value);
      4'd6: read_hold(1, value);
      4'd8: read_hold(2, value);
      4'd9: read_setup(value);
      default: ;
    endcase

    // THR zero at every decision after the search but the threshold cases
    if (phase >= 4'd1 && phase <= 4'd6) begin
      if (decided_thr != 0) thr_errors++;
    end else if (phase == 4'd8) begin
      if (decided_thr != 16) thr_errors++;
    end

    // supply moved in phases 3 and 4 only, common mode in phases 5 to 7
    if (supply_move !== (phase == 4'd3 || phase == 4'd4)) move_errors++;
    if (vcm_move !== (phase >= 4'd5 && phase <= 4'd7)) move_errors++;
  end

  always @(phase)
    if (rst_n) phase_start_us[phase] = ($realtime - origin_ns) / 1000.0;

  // -----------------------------------------------------------------------------
  // Cases
  // -----------------------------------------------------------------------------

  real wanted_start_us [16];

  task automatic check_starts;
    foreach (wanted_start_us[number]) begin
      if (wanted_start_us[number] < 0.0)
        check(phase_start_us[number] < 0.0, $sformatf("phase %0d at %0.3f us, never wanted", number,
                                                       phase_start_us[number]));
      else
        check(starts_at(phase_start_us[number], wanted_start_us[number]),
              $sformatf("phase %0d starts at %0.3f us, not %0.3f us", number, phase_start_us[number],
                        wanted_start_us[number]));
    end
  endtask

  task automatic run_case(input real offset_mv, input real supply_mv, input real vcm_mv, input real trim_step_mv,
                          input bit cases);
    real operating_mv;
    real moved_mv;
    int  threshold_trip;
    int  setup_code;
    int  wanted_dout [SETUP_LEN];
    int  wanted_thr [SETUP_LEN];
    int  wanted_from [SETUP_LEN];
    real wanted_lead_ns [SETUP_LEN];

    case_name         = $sformatf("vos %0.2f mV, moves %0.2f and %0.2f mV, step %0.3f mV, cases %0d",
                                  offset_mv, supply_mv, vcm_mv, trim_step_mv, cases);
    vos_mv            = offset_mv;
    step_mv           = trim_step_mv;
    supply_shift_mv   = supply_mv;
    vcm_shift_mv      = vcm_mv;
    threshold_cases   = cases;
    rst_n             = 1'b0;
    bisection_reads   = 0;
    pattern_reads     = 0;
    pattern_errors    = 0;
    level_errors      = 0;
    below_code        = -2048;
    above_code        = 2048;
    move_errors       = 0;
    thr_errors        = 0;
    setup_reads       = 0;
    search_errors     = 0;
    search_zero_votes = 0;
    cal_fall_thr      = 99;
    cal_fall_lead_ns  = -1.0;
    foreach (hold_reads[row]) begin
      hold_reads[row] = 0;
      hold_below[row] = -2048;
      hold_above[row] = 2048;
    end
    foreach (phase_start_us[index]) phase_start_us[index] = -1.0;

    // release 2.5 us after a rising edge, times kept as in the deck
    @(posedge clk);
    #(PERIOD_NS / 4.0);
    check(thr == 6'b011111, "THR +31 in reset");
    origin_ns = $realtime - RELEASE_NS;
    rst_n     = 1'b1;
    #((cases ? CASES_RUN_NS : RUN_NS) - RELEASE_NS);

    // search
    check(search_errors == 0, $sformatf("%0d votes of the search without THR +31", search_errors));
    check(search_zero_votes == 1, $sformatf("%0d votes of the search with THR zero, not the last alone",
                                            search_zero_votes));
    check(cal_fall_thr == 0 && same_ns(cal_fall_lead_ns, PERIOD_NS),
          $sformatf("THR %0d when CAL falls, moved %0.3f ns before", cal_fall_thr, cal_fall_lead_ns));

    // phase starts
    foreach (wanted_start_us[number]) wanted_start_us[number] = -1.0;
    wanted_start_us[1] = 615.0;
    wanted_start_us[2] = 715.0;
    if (cases) begin
      wanted_start_us[8] = 875.0;
      wanted_start_us[9] = 945.0;
    end
    wanted_start_us[3] = cases ? 975.0 : 875.0;
    wanted_start_us[4] = wanted_start_us[3] + 10.0;
    wanted_start_us[5] = wanted_start_us[4] + 70.0;
    wanted_start_us[6] = wanted_start_us[5] + 10.0;
    wanted_start_us[7] = wanted_start_us[6] + 70.0;
    check_starts();

    operating_mv = vos_mv + (real'(code) - 32.0) * step_mv - (half ? 0.5 * step_mv : 0.0);
    check(phase == 4'd7 && diff_code == 11'd0 && thr == 6'b000000, "stimulus finished with zero input and THR");
    check(move_errors == 0, $sformatf("%0d reads with a move out of its phases", move_errors));
    check(thr_errors == 0, $sformatf("%0d reads with another THR than their phase's", thr_errors));
    check(bisection_reads == 10, $sformatf("%0d bisection reads", bisection_reads));
    check(above_code - below_code == 1, $sformatf("bracket %0d to %0d codes", below_code, above_code));
    check(real'(below_code) * LSB_MV <= operating_mv && real'(above_code) * LSB_MV >= operating_mv,
          $sformatf("bracket holds the trip %0.3f mV", operating_mv));
    check(pattern_reads == PATTERN_LEN && level_errors == 0, "16 pattern bits of +/-100 codes");
    check(pattern_errors == 0, $sformatf("%0d pattern errors", pattern_errors));

    // held rows
    foreach (hold_reads[row]) begin
      if (row == 2 && !cases) begin
        check(hold_reads[row] == 0 && setup_reads == 0,
              $sformatf("%0d threshold and %0d set-up reads without the cases", hold_reads[row], setup_reads));
        continue;
      end
      moved_mv = operating_mv + (row == 0 ? supply_mv : row == 1 ? vcm_mv : 16.0 * step_mv);
      check(hold_reads[row] == HOLD_LEN, $sformatf("row %0d: %0d reads", row, hold_reads[row]));
      check(hold_first[row] == last_code + (row == 2 ? THRESHOLD_OFFSET : 0),
            $sformatf("row %0d starts at %0d codes, first trip %0d", row, hold_first[row], last_code));
      check(hold_above[row] - hold_below[row] == HOLD_LAST, $sformatf("row %0d: bracket %0d to %0d codes", row,
                                                               hold_below[row], hold_above[row]));
      check(real'(hold_below[row]) * LSB_MV <= moved_mv && real'(hold_above[row]) * LSB_MV >= moved_mv,
            $sformatf("row %0d: bracket holds the trip %0.3f mV", row, moved_mv));
    end
    if (!cases) return;

    // set-up decisions at 30 steps: +31, -32, and -32 moved to +31 late
    threshold_trip = (hold_below[2] + hold_above[2]) / 2;
    setup_code     = threshold_trip + (threshold_trip - last_code) * SETUP_SCALE / SETUP_DIVISOR;
    wanted_dout    = '{0, 1, 0};
    wanted_thr     = '{31, -32, 31};
    wanted_from    = '{16, 31, -32};
    wanted_lead_ns = '{PERIOD_NS / 2.0 - 1.0, PERIOD_NS / 2.0 - 1.0, 2500.0};
    check(setup_reads == SETUP_LEN, $sformatf("%0d set-up reads", setup_reads));
    foreach (wanted_dout[index]) begin
      check(setup_input[index] == setup_code, $sformatf("set-up %0d: input %0d codes, not %0d", index,
                                                        setup_input[index], setup_code));
      check(setup_thr[index] == wanted_thr[index] && setup_from[index] == wanted_from[index],
            $sformatf("set-up %0d: THR %0d after %0d", index, setup_thr[index], setup_from[index]));
      check(same_ns(setup_lead_ns[index], wanted_lead_ns[index]),
            $sformatf("set-up %0d: THR moved %0.3f ns before the edge", index, setup_lead_ns[index]));
      check(setup_dout[index] == wanted_dout[index], $sformatf("set-up %0d: DOUT %0d", index, setup_dout[index]));
    end
  endtask

  initial begin
    rst_n           = 1'b0;
    dout            = 1'b0;
    threshold_cases = 1'b0;
    vos_mv          = 0.0;

    run_case(-10.0, 0.0, 0.0, 1.18, 1'b1);
    run_case(-10.0, 0.0, 0.0, 1.18, 1'b0);
    run_case(7.77, 3.43, -2.05, 1.098, 1'b1);
    run_case(7.77, 3.43, -2.05, 1.098, 1'b0);
    run_case(0.0, -6.2, 6.2, 1.25, 1'b1);
    run_case(0.0, -6.2, 6.2, 1.25, 1'b0);
    run_case(-0.31, 0.41, 0.0, 1.219, 1'b1);
    run_case(-0.31, 0.41, 0.0, 1.219, 1'b0);

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "slicer logic bench failed");
    $finish;
  end

endmodule
