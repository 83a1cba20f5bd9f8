// Restart correction plan

`timescale 1ns / 1ps

module restart_plan (
  input  logic [1:0] control,
  output logic [3:0] d
);

  localparam logic [3:0] HELD = 4'd9;
  localparam integer STEP = 5;

  logic       rst, div;
  logic [2:0] edges = 3'd0;
  logic [3:0] shift;
  integer     correction;

  assign {rst, div} = control;

  // Read the correction in oscillator cycles
  // A missing or out-of-range value stops the run, because a silent default
  // would give figures that look corrected.
  initial begin
    if (!$value$plusargs("correction=%d", correction)) begin
      $display("ERROR: restart_plan: no +correction=N given");
      $finish;
    end else if (correction < 0 || correction > 3 * STEP) begin
      $display("ERROR: restart_plan: correction %0d lies outside 0 to %0d", correction, 3 * STEP);
      $finish;
    end
  end

  // Count rising edges of div after the release, up to 4
  // The count starts at 0 because rst may be high from time zero, with no
  // edge to reset on.
  always_ff @(posedge div or posedge rst)
    if (rst)
      edges <= 3'd0;
    else if (edges != 3'd4)
      edges <= edges + 3'd1;

  // Share the correction over edges 1 to 3, at most 5 cycles each
  always_comb
    case (edges)
      3'd1:    shift = 4'(correction > STEP ? STEP : correction);
      3'd2:    shift = 4'(correction > 2 * STEP ? STEP : correction > STEP ? correction - STEP : 0);
      3'd3:    shift = 4'(correction > 2 * STEP ? correction - 2 * STEP : 0);
      default: shift = 4'd0;
    endcase

  assign d = HELD - shift;

endmodule
