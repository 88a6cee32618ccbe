// -----------------------------------------------------------------------------
// horvik_slicer_model.sv : real-number model of the slicer analog top
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

// Inputs are in volts. The supply pins are left out, and the currents appear
// on ivdd_na and ivcm_na instead.

module horvik_slicer_model #(
  parameter real OFFSET_MV = 0.0,
  parameter real STEP_MV   = 1.231,
  parameter real GAIN      = 0.970,
  parameter real HALF_MV   = 0.615,
  parameter real DELAY_NS  = 10.0,
  parameter real IVDD_NA   = 465.0,
  parameter real IVCM_NA   = 165.0,
  parameter real NOISE_MV  = 0.0,
  parameter int  SEED      = 1
) (
  input  real        inp,
  input  real        inn,
  input  real        vcm,
  input  logic       clk,
  input  logic       cal,
  input  logic       half,
  input  logic [5:0] code,
  input  logic [5:0] thr,
  output logic       dout,
  output real        ivdd_na,
  output real        ivcm_na
);

  // -----------------------------------------------------------------------------
  // Figures
  // -----------------------------------------------------------------------------

  // Held in variables so that a testbench can change them between cases.
  real offset_mv         = OFFSET_MV;
  real step_mv           = STEP_MV;
  real gain              = GAIN;
  real half_mv           = HALF_MV;
  real delay_ns          = DELAY_NS;
  real supply_current_na = IVDD_NA;
  real vcm_current_na    = IVCM_NA;
  real noise_mv          = NOISE_MV;
  int  seed              = SEED;

  assign ivdd_na = supply_current_na;
  assign ivcm_na = vcm_current_na;

  // -----------------------------------------------------------------------------
  // Trip point, input referred
  // -----------------------------------------------------------------------------

  // CODE is offset binary, so 100000 sits at the offset. THR is two's
  // complement on an array of the same step, held at mid scale while CAL is
  // high. The half cell adds GAIN * HALF_MV when HALF leaves its calibration
  // side.
  function automatic real trip_mv(input logic [5:0] trial, input logic half_cell,
                                  input logic calibrating, input logic [5:0] threshold);
    real trip;

    trip = offset_mv + gain * step_mv * (real'(trial) - 32.0);
    if (!calibrating) trip = trip + gain * step_mv * real'($signed(threshold));
    if (!half_cell) trip = trip + gain * half_mv;
    return trip;
  endfunction

  // -----------------------------------------------------------------------------
  // Decision at the rising clock edge
  // -----------------------------------------------------------------------------

  initial dout = 1'b0;

  always @(posedge clk) begin : decide
    real  cinp;
    real  cinn;
    real  vdiff_mv;
    logic decision;

    // input switches, both comparator inputs on VCM during calibration
    cinp     = (cal === 1'b1) ? vcm : inp;
    cinn     = (cal === 1'b1) ? vcm : inn;
    vdiff_mv = 1.0e3 * (cinp - cinn);

    if (noise_mv > 0.0)
      vdiff_mv = vdiff_mv + noise_mv * real'($dist_normal(seed, 0, 1000000)) / 1.0e6;

    // Icarus 13 gives $isunknown of some concatenations as 1, so the unknown test
    // is a reduction XOR instead. THR counts only once CAL is low.
    if ((^{cal, half, code}) === 1'bx || (cal === 1'b0 && (^thr) === 1'bx))
      decision = 1'bx;
    else
      decision = (vdiff_mv > trip_mv(code, half, cal, thr));

    dout <= #(delay_ns) decision;
  end

endmodule
