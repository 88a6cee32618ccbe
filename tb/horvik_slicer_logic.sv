// -----------------------------------------------------------------------------
// horvik_slicer_logic.sv : controller and stimulus for the whole-circuit bench
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

// ngspice runs this module through d_cosim with Icarus (simulation="ivlng").
// The shim builds one digital vector of the input ports and one of the output
// ports, each in declaration order, and lays every bus on it MSB first:
//
//   inputs   0 clk      1 rst_n     2 dout        3 threshold_cases
//   outputs  0 cal      1 half      2-7 code[5:0]     8-13 trim[5:0]
//            14 cal_done            15-18 phase[3:0]  19-29 diff_code[10:0]
//            30 supply_move         31 vcm_move       32-37 thr[5:0]
//
// so the instance lists code5 before code0 and d10 before d0. The inputs start
// at 0 before the first bridge event, and this module must stay the only root
// of its image, because the shim takes the first top-level module it finds.
//
// An adc_bridge sends X while its input lies between in_low and in_high, so a
// slow CLK edge arrives as 1 -> X -> 0, two falling edges. Each input is
// therefore held at its last known level, which also gives the bridges the
// hysteresis of their two thresholds.

module horvik_slicer_logic (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        dout,
  input  logic        threshold_cases,
  output logic        cal,
  output logic        half,
  output logic [5:0]  code,
  output logic [5:0]  trim,
  output logic        cal_done,
  output logic [3:0]  phase,
  output logic [10:0] diff_code,
  output logic        supply_move,
  output logic        vcm_move,
  output logic [5:0]  thr
);

  // -----------------------------------------------------------------------------
  // Stimulus constants, diff_code LSB 0.05 mV
  // -----------------------------------------------------------------------------

  localparam logic [3:0]  IDLE             = 4'd0;
  localparam logic [3:0]  BISECT           = 4'd1;
  localparam logic [3:0]  PATTERN          = 4'd2;
  localparam logic [3:0]  SUPPLY_SETTLE    = 4'd3;
  localparam logic [3:0]  SUPPLY_BISECT    = 4'd4;
  localparam logic [3:0]  VCM_SETTLE       = 4'd5;
  localparam logic [3:0]  VCM_BISECT       = 4'd6;
  localparam logic [3:0]  FINISHED         = 4'd7;
  localparam logic [3:0]  THRESHOLD_BISECT = 4'd8;
  localparam logic [3:0]  THRESHOLD_SETUP  = 4'd9;

  localparam int          DECISIONS      = 10;
  localparam logic [10:0] FIRST_STEP     = 11'd256;
  localparam logic [15:0] BITS           = 16'b1011_0010_0111_0001;
  localparam logic [10:0] HIGH_LEVEL     = 11'd100;
  localparam logic [10:0] LOW_LEVEL      = -11'sd100;

  // bisections after the supply and common-mode moves, around the first trip
  // (seven decisions from 64 codes, +/-6.3 mV, end on a bracket of 2 codes,
  // 0.1 mV, against a 2.5 mV row; one settling period, as REFP - REFN settle
  // in 0.24 us a time constant)
  localparam int          HOLD_DECISIONS = 7;
  localparam logic [10:0] HOLD_STEP      = 11'd64;
  localparam int          SETTLE_PERIODS = 1;

  // threshold codes, two's complement
  localparam logic [5:0]  THR_ZERO       = 6'b000000;
  localparam logic [5:0]  THR_HIGH       = 6'b011111;
  localparam logic [5:0]  THR_CASE       = 6'b010000;
  localparam logic [5:0]  THR_LOW        = 6'b100000;

  // threshold bisection from 16 steps of 24 codes above the first trip, and
  // the set-up input at 14/16 of that distance above its result
  localparam logic [10:0] THRESHOLD_OFFSET = 11'd384;
  localparam int          SETUP_SCALE      = 14;
  localparam int          SETUP_DIVISOR    = 16;
  localparam int          SETUP_DECISIONS  = 3;

  // low phase of the deck's clock, and the set-up time before the rising edge
  localparam int          CLOCK_LOW_NS   = 5000;
  localparam int          SETUP_NS       = 2500;

  // controller state that runs the search
  localparam logic [1:0]  SEARCH_STATE   = 2'd2;

  // -----------------------------------------------------------------------------
  // Inputs held through the bridge's unknown band
  // -----------------------------------------------------------------------------

  // The shim writes the first input values before any process waits on them,
  // so these blocks must also run once at time zero.
  logic clk_level;
  logic rst_n_level;
  logic dout_level;
  logic threshold_cases_level;

  always_latch if (!$isunknown(clk))             clk_level             = clk;
  always_latch if (!$isunknown(rst_n))           rst_n_level           = rst_n;
  always_latch if (!$isunknown(dout))            dout_level            = dout;
  always_latch if (!$isunknown(threshold_cases)) threshold_cases_level = threshold_cases;

  // -----------------------------------------------------------------------------
  // Outputs one clock-to-output delay after the edge
  // -----------------------------------------------------------------------------

  // The shim advances Icarus in whole time units, rounded down from the SPICE
  // time of an input event, so an output made in the same unit would land before
  // the analog step that caused it. d_cosim then forces a breakpoint just after
  // that step, and at a clock edge the run can stop with 'timestep too small'.
  // Every output therefore follows its flop by 1 ns, a clock-to-output delay.
  logic        cal_now;
  logic        half_now;
  logic        cal_done_now;
  logic [5:0]  code_now;
  logic [5:0]  trim_now;
  logic [3:0]  phase_now;
  logic [10:0] diff_code_now;
  logic        supply_move_now;
  logic        vcm_move_now;
  logic [5:0]  thr_now;
  logic        late_move;

  assign #1 cal         = cal_now;
  assign #1 half        = half_now;
  assign #1 cal_done    = cal_done_now;
  assign #1 code        = code_now;
  assign #1 trim        = trim_now;
  assign #1 phase       = phase_now;
  assign #1 diff_code   = diff_code_now;
  assign #1 supply_move = supply_move_now;
  assign #1 vcm_move    = vcm_move_now;
  assign #1 thr         = late_move ? THR_HIGH : thr_now;

  // -----------------------------------------------------------------------------
  // Controller
  // -----------------------------------------------------------------------------

  horvik_ctrl controller (
    .clk      (clk_level),
    .rst_n    (rst_n_level),
    .dout     (dout_level),
    .cal      (cal_now),
    .half     (half_now),
    .cal_done (cal_done_now),
    .code     (code_now),
    .trim     (trim_now)
  );

  // At a falling edge that sees this, the next one takes the last vote of
  // CODE[0] and drops CAL.
  logic last_vote_next;

  assign last_vote_next = controller.state == SEARCH_STATE && controller.bit_index == 3'd0
                          && controller.count[1:0] == 2'd2;

  // -----------------------------------------------------------------------------
  // Bisection, pattern, threshold cases, then the supply and common-mode moves
  // -----------------------------------------------------------------------------

  // Every value is set at a falling edge, decided at the next rising edge and
  // read at the falling edge after it, where the following value is set. The
  // stimulus runs on the raw CLK, because the controller stops its own clock.
  logic [3:0]  decision;
  logic [3:0]  bit_number;
  logic [10:0] step;
  logic [10:0] hold_step;
  logic [10:0] center;
  logic [10:0] held_next;
  int          threshold_trip;
  int          setup_code;

  assign step      = FIRST_STEP >> decision;
  assign hold_step = HOLD_STEP >> decision;
  assign held_next = dout_level ? diff_code_now - hold_step : diff_code_now + hold_step;

  // The last decision of the threshold bisection halves its bracket of 2 codes.
  assign threshold_trip = $signed(diff_code_now) + (dout_level ? -1 : 1);
  assign setup_code     = threshold_trip + (threshold_trip - $signed(center)) * SETUP_SCALE / SETUP_DIVISOR;

  // supply moved, the input held at the first trip point
  task automatic start_supply_move;
    phase_now       <= SUPPLY_SETTLE;
    decision        <= '0;
    diff_code_now   <= center;
    supply_move_now <= 1'b1;
  endtask

  always_ff @(negedge clk_level or negedge rst_n_level)
    if (!rst_n_level) begin
      phase_now       <= IDLE;
      diff_code_now   <= '0;
      decision        <= '0;
      bit_number      <= '0;
      center          <= '0;
      supply_move_now <= 1'b0;
      vcm_move_now    <= 1'b0;
      thr_now         <= THR_HIGH;
    end else begin
      case (phase_now)

        // THR at +31 through the search, back to zero one period before CAL
        // falls, then the first falling edge that sees CAL_DONE
        IDLE: begin
          if (last_vote_next) thr_now <= THR_ZERO;
          if (cal_done_now) begin
            phase_now     <= BISECT;
            diff_code_now <= '0;
            decision      <= '0;
          end
        end

        // ten decisions, moves of 256 down to 1 codes, none after the last
        BISECT: begin
          decision <= decision + 4'd1;
          if (decision == DECISIONS - 1) begin
            phase_now     <= PATTERN;
            bit_number    <= '0;
            center        <= diff_code_now;
            diff_code_now <= BITS[15] ? HIGH_LEVEL : LOW_LEVEL;
          end else if (dout_level) begin
            diff_code_now <= diff_code_now - step;
          end else begin
            diff_code_now <= diff_code_now + step;
          end
        end

        // one bit a period, first bit BITS[15], and no settling period before
        // the threshold bisection
        PATTERN: begin
          bit_number <= bit_number + 4'd1;
          if (bit_number == 4'd15) begin
            decision <= '0;
            if (threshold_cases_level) begin
              phase_now     <= THRESHOLD_BISECT;
              thr_now       <= THR_CASE;
              diff_code_now <= center + THRESHOLD_OFFSET;
            end else begin
              start_supply_move();
            end
          end else begin
            diff_code_now <= BITS[4'd14 - bit_number] ? HIGH_LEVEL : LOW_LEVEL;
          end
        end

        // seven decisions, moves of 64 down to 2 codes, none after the last
        THRESHOLD_BISECT, SUPPLY_BISECT, VCM_BISECT: begin
          decision <= decision + 4'd1;
          if (decision != HOLD_DECISIONS - 1) begin
            diff_code_now <= held_next;
          end else begin
            decision <= '0;
            case (phase_now)
              THRESHOLD_BISECT: begin
                phase_now     <= THRESHOLD_SETUP;
                thr_now       <= THR_HIGH;
                diff_code_now <= 11'(setup_code);
              end
              SUPPLY_BISECT: begin
                phase_now       <= VCM_SETTLE;
                diff_code_now   <= center;
                supply_move_now <= 1'b0;
                vcm_move_now    <= 1'b1;
              end
              default: begin
                phase_now     <= FINISHED;
                diff_code_now <= '0;
              end
            endcase
          end
        end

        // THR +31, then -32, then -32 moved to +31 late, one decision each
        THRESHOLD_SETUP: begin
          decision <= decision + 4'd1;
          if (decision == SETUP_DECISIONS - 1) begin
            thr_now <= THR_ZERO;
            start_supply_move();
          end else begin
            thr_now <= THR_LOW;
          end
        end

        // one settling period after the supply move
        SUPPLY_SETTLE: begin
          decision <= decision + 4'd1;
          if (decision == SETTLE_PERIODS - 1) begin
            phase_now <= SUPPLY_BISECT;
            decision  <= '0;
          end
        end

        // supply back, common mode moved
        VCM_SETTLE: begin
          decision <= decision + 4'd1;
          if (decision == SETTLE_PERIODS - 1) begin
            phase_now <= VCM_BISECT;
            decision  <= '0;
          end
        end

        default: ;

      endcase
    end

  // -----------------------------------------------------------------------------
  // Late threshold move of the last set-up decision
  // -----------------------------------------------------------------------------

  // THR goes to +31 exactly SETUP_NS before the rising edge. The move is timed
  // from the falling edge, so it holds for the deck's clock, whose low phase is
  // CLOCK_LOW_NS, and the output delay supplies the last nanosecond.
  always @(negedge clk_level or negedge rst_n_level)
    if (!rst_n_level)
      late_move <= 1'b0;
    else if (phase_now == THRESHOLD_SETUP && decision == SETUP_DECISIONS - 2)
      late_move <= #(CLOCK_LOW_NS - SETUP_NS - 1) 1'b1;
    else
      late_move <= 1'b0;

endmodule
