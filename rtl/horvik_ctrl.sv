// -----------------------------------------------------------------------------
// horvik_ctrl.sv : offset calibration controller of the slicer
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module horvik_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       dout,
  output logic       cal,
  output logic       half,
  output logic       cal_done,
  output logic [5:0] code,
  output logic [5:0] trim
);

  // -----------------------------------------------------------------------------
  // Constants
  // -----------------------------------------------------------------------------

  localparam int         WAIT_CYCLES = 32;
  localparam logic [5:0] MID_CODE    = 6'b100000;

  typedef enum logic [1:0] {
    WAIT   = 2'd0,
    START  = 2'd1,
    SEARCH = 2'd2,
    DONE   = 2'd3
  } state_t;

  // -----------------------------------------------------------------------------
  // Clock gate
  // -----------------------------------------------------------------------------

  // The flops act on the falling edge, so the enable latch is open while CLK is
  // high and the gated clock is held high once the enable drops.
  logic enable;
  logic enable_latched;
  logic clock_gated;

  assign enable = ~cal_done;

  always_latch
    if (clk) enable_latched = enable;

  assign clock_gated = clk | ~enable_latched;

  // -----------------------------------------------------------------------------
  // Reset synchroniser
  // -----------------------------------------------------------------------------

  logic [1:0] sync;
  logic       run;

  always_ff @(negedge clock_gated or negedge rst_n)
    if (!rst_n) sync <= 2'b00;
    else        sync <= {sync[0], 1'b1};

  assign run = sync[1];

  // -----------------------------------------------------------------------------
  // Sequencer and search
  // -----------------------------------------------------------------------------

  state_t     state;
  logic [4:0] count;
  logic [2:0] highs;
  logic [2:0] bit_index;
  logic [2:0] votes;
  logic       keep;

  // The synchroniser takes the falling edge of the release cycle and that of
  // cycle 1. After a release while CLK is high, the first vote therefore reads
  // the decision of rising edge 35 and CAL_DONE rises at the falling edge of
  // cycle 58. A release while CLK is low adds one cycle.
  //
  // count runs the wait, then holds the bit in [4:2] and the vote in [1:0]
  assign bit_index = 3'd5 - count[4:2];
  assign votes     = highs + {2'b00, dout};
  assign keep      = (votes >= 3'd2);

  always_ff @(negedge clock_gated or negedge rst_n)
    if (!rst_n) begin
      state    <= WAIT;
      count    <= '0;
      highs    <= '0;
      code     <= MID_CODE;
      cal      <= 1'b1;
      half     <= 1'b1;
      cal_done <= 1'b0;
    end else if (run) begin
      case (state)

        // reference settling
        WAIT: begin
          count <= count + 5'd1;
          if (count == WAIT_CYCLES - 1) state <= START;
        end

        // first trial, CODE[5]
        START: begin
          count <= '0;
          highs <= '0;
          code  <= MID_CODE;
          state <= SEARCH;
        end

        // four votes a bit, kept on a majority or a tie
        SEARCH: begin
          count <= count + 5'd1;
          if (count[1:0] != 2'd3) begin
            highs <= votes;
          end else begin
            highs           <= '0;
            code[bit_index] <= keep;
            if (bit_index != 3'd0) begin
              code[bit_index - 3'd1] <= 1'b1;
            end else begin
              state    <= DONE;
              cal      <= 1'b0;
              half     <= 1'b0;
              cal_done <= 1'b1;
            end
          end
        end

        default: ;

      endcase
    end

  // -----------------------------------------------------------------------------
  // Two's-complement readback
  // -----------------------------------------------------------------------------

  assign trim = {~code[5], code[4:0]};

endmodule
