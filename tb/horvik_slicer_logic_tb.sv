// -----------------------------------------------------------------------------
// horvik_slicer_logic_tb.sv : slicer bench logic around an ideal comparator
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module horvik_slicer_logic_tb;

  // -----------------------------------------------------------------------------
  // Bench constants, the clock of the whole-circuit deck
  // -----------------------------------------------------------------------------

  localparam real PERIOD_NS   = 10000.0;
  localparam real FIRST_RISE  = 10000.0;
  localparam real RELEASE_NS  = 22500.0;
  localparam real RUN_NS      = 1040000.0;
  localparam real LSB_MV      = 0.05;
  localparam real STEP_MV     = 1.18;
  localparam real DECISION_NS = 20.0;
  localparam int  PATTERN_LEN = 16;
  localparam int  HOLD_LEN    = 7;
  localparam int  HOLD_LAST   = 2;

  logic        clk;
  logic        rst_n;
  logic        dout;
  logic        cal;
  logic        half;
  logic        cal_done;
  logic [5:0]  code;
  logic [5:0]  trim;
  logic [2:0]  phase;
  logic [10:0] diff_code;
  logic        supply_move;
  logic        vcm_move;

  horvik_slicer_logic dut (
    .clk       (clk),
    .rst_n     (rst_n),
    .dout      (dout),
    .cal       (cal),
    .half      (half),
    .code      (code),
    .trim      (trim),
    .cal_done  (cal_done),
    .phase       (phase),
    .diff_code   (diff_code),
    .supply_move (supply_move),
    .vcm_move    (vcm_move)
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

  // -----------------------------------------------------------------------------
  // Ideal comparator, decides at the rising edge
  // -----------------------------------------------------------------------------

  // the supply and common-mode moves shift the trip point by their own amounts
  real vos_mv;
  real supply_shift_mv;
  real vcm_shift_mv;

  function automatic real trip_mv(input logic [5:0] trial, input logic half_cell);
    return vos_mv + (real'(trial) - 32.0) * STEP_MV - (half_cell ? 0.5 * STEP_MV : 0.0)
           + (supply_move ? supply_shift_mv : 0.0) + (vcm_move ? vcm_shift_mv : 0.0);
  endfunction

  function automatic real input_mv();
    return cal ? 0.0 : real'($signed(diff_code)) * LSB_MV;
  endfunction

  always @(posedge clk)
    dout <= #(DECISION_NS) (input_mv() > trip_mv(code, half));

  // -----------------------------------------------------------------------------
  // Reads at falling edges, before the stimulus moves on
  // -----------------------------------------------------------------------------

  int  bisection_reads;
  int  pattern_reads;
  int  pattern_errors;
  int  below_code;
  int  above_code;
  real phase_start_us [8];
  int  level_errors;
  real origin_ns;
  int  last_code;
  int  hold_reads [2];
  int  hold_first [2];
  int  hold_below [2];
  int  hold_above [2];
  int  move_errors;

  task automatic read_hold(input int row, input int value);
    if (hold_reads[row] == 0) hold_first[row] = value;
    hold_reads[row]++;
    if (dout) hold_above[row] = (value < hold_above[row]) ? value : hold_above[row];
    else      hold_below[row] = (value > hold_below[row]) ? value : hold_below[row];
  endtask

  always @(negedge clk) begin
    int value;

    value = $signed(diff_code);
    case (phase)
      3'd1: begin
        bisection_reads++;
        last_code = value;
        if (dout) above_code = (value < above_code) ? value : above_code;
        else      below_code = (value > below_code) ? value : below_code;
      end
      3'd2: begin
        pattern_reads++;
        if (value != 100 && value != -100) level_errors++;
        if (dout != (value > 0)) pattern_errors++;
      end
      3'd4: read_hold(0, value);
      3'd6: read_hold(1, value);
      default: ;
    endcase

    // supply moved in phases 3 and 4 only, common mode from phase 5 on
    if (supply_move !== (phase == 3'd3 || phase == 3'd4)) move_errors++;
    if (vcm_move !== (phase >= 3'd5)) move_errors++;
  end

  always @(phase)
    if (rst_n) phase_start_us[phase] = ($realtime - origin_ns) / 1000.0;

  // -----------------------------------------------------------------------------
  // Cases
  // -----------------------------------------------------------------------------

  task automatic run_case(input real offset_mv, input real supply_mv, input real vcm_mv);
    real operating_mv;
    real moved_mv;

    case_name       = $sformatf("vos %0.2f mV, moves %0.2f and %0.2f mV", offset_mv, supply_mv, vcm_mv);
    vos_mv          = offset_mv;
    supply_shift_mv = supply_mv;
    vcm_shift_mv    = vcm_mv;
    rst_n           = 1'b0;
    bisection_reads = 0;
    pattern_reads   = 0;
    pattern_errors  = 0;
    level_errors    = 0;
    below_code      = -2048;
    above_code      = 2048;
    move_errors     = 0;
    foreach (hold_reads[row]) begin
      hold_reads[row] = 0;
      hold_below[row] = -2048;
      hold_above[row] = 2048;
    end
    foreach (phase_start_us[index]) phase_start_us[index] = -1.0;

    // release 2.5 us after a rising edge, times kept as in the deck
    @(posedge clk);
    #(PERIOD_NS / 4.0);
    origin_ns = $realtime - RELEASE_NS;
    rst_n     = 1'b1;
    #(RUN_NS - RELEASE_NS);

    operating_mv = vos_mv + (real'(code) - 32.0) * STEP_MV - (half ? 0.5 * STEP_MV : 0.0);
    check(phase == 3'd7 && diff_code == 11'd0, "stimulus finished with zero input");
    check(starts_at(phase_start_us[1], 615.0), $sformatf("bisection starts at %0.3f us", phase_start_us[1]));
    check(starts_at(phase_start_us[2], 715.0), $sformatf("pattern starts at %0.3f us", phase_start_us[2]));
    check(starts_at(phase_start_us[3], 875.0), $sformatf("pattern ends at %0.3f us", phase_start_us[3]));
    check(starts_at(phase_start_us[4], 885.0), $sformatf("supply bisection starts at %0.3f us", phase_start_us[4]));
    check(starts_at(phase_start_us[5], 955.0), $sformatf("supply bisection ends at %0.3f us", phase_start_us[5]));
    check(starts_at(phase_start_us[6], 965.0), $sformatf("common-mode bisection starts at %0.3f us", phase_start_us[6]));
    check(starts_at(phase_start_us[7], 1035.0), $sformatf("common-mode bisection ends at %0.3f us", phase_start_us[7]));
    check(move_errors == 0, $sformatf("%0d reads with a move out of its phases", move_errors));
    check(bisection_reads == 10, $sformatf("%0d bisection reads", bisection_reads));
    check(above_code - below_code == 1, $sformatf("bracket %0d to %0d codes", below_code, above_code));
    check(real'(below_code) * LSB_MV <= operating_mv && real'(above_code) * LSB_MV >= operating_mv,
          $sformatf("bracket holds the trip %0.3f mV", operating_mv));
    check(pattern_reads == PATTERN_LEN && level_errors == 0, "16 pattern bits of +/-100 codes");
    check(pattern_errors == 0, $sformatf("%0d pattern errors", pattern_errors));

    foreach (hold_reads[row]) begin
      moved_mv = operating_mv + (row == 0 ? supply_mv : vcm_mv);
      check(hold_reads[row] == HOLD_LEN, $sformatf("row %0d: %0d reads", row, hold_reads[row]));
      check(hold_first[row] == last_code, $sformatf("row %0d starts at %0d codes, not %0d", row,
                                                     hold_first[row], last_code));
      check(hold_above[row] - hold_below[row] == HOLD_LAST, $sformatf("row %0d: bracket %0d to %0d codes", row,
                                                               hold_below[row], hold_above[row]));
      check(real'(hold_below[row]) * LSB_MV <= moved_mv && real'(hold_above[row]) * LSB_MV >= moved_mv,
            $sformatf("row %0d: bracket holds the trip %0.3f mV", row, moved_mv));
    end
  endtask

  initial begin
    rst_n  = 1'b0;
    dout   = 1'b0;
    vos_mv = 0.0;

    run_case(-10.0, 0.0, 0.0);
    run_case(7.77, 3.43, -2.05);
    run_case(0.0, -6.2, 6.2);
    run_case(-0.31, 0.41, 0.0);

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "slicer logic bench failed");
    $finish;
  end

endmodule
