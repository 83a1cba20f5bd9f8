// Divider-domain control of the modulator

`timescale 1ns / 1ps

module div_control #(
  // Enabled edges from the first tracker stage to the edge that loads the
  // matching P, set so that the tracker lines up with the modulator's latency
  parameter int ALIGN = 4,
  // Registered copies of the hold for the modulator, one for each bank of its registers
  parameter int MASH_BANKS = 4
) (
  input  logic        clk_div,
  input  logic        rst,
  input  logic        rst_div,
  input  logic [28:0] word,
  input  logic        word_toggle,
  input  logic        hold_req,
  input  logic        freeze_req,
  input  logic        force_req,
  input  logic [3:0]  P,
  input  logic [3:0]  offset_next,
  input  logic [3:0]  correction,
  output logic [3:0]  p_trim,
  output logic [4:0]  K,
  output logic [23:0] F,
  output logic        hold,
  output logic [MASH_BANKS-1:0] hold_mash,
  output logic        force_p,
  output logic        hold_ack,
  output logic signed [5:0] phase_whole,
  output logic        phase_fraction
);

  logic [2:0]  toggle_sync;
  logic [1:0]  freeze_sync, force_sync, hold_sync;
  logic        hold_clear;

  // Load the frequency word on each toggle
  // The reference domain holds word still while the toggle crosses.
  always_ff @(posedge clk_div or posedge rst) begin
    if (rst) begin
      toggle_sync <= '0;
      K           <= 5'd0;
      F           <= '0;
    end else begin
      toggle_sync <= {toggle_sync[1:0], word_toggle};
      if (toggle_sync[2] != toggle_sync[1])
        {K, F} <= word;
    end
  end

  // Synchronize freeze and force
  // These survive the divider reset, so a count window starts with P
  // forced from its first edge.
  always_ff @(posedge clk_div or posedge rst) begin
    if (rst) begin
      freeze_sync <= '0;
      force_sync  <= '0;
    end else begin
      freeze_sync <= {freeze_sync[0], freeze_req};
      force_sync  <= {force_sync[0], force_req};
    end
  end

  assign force_p = force_sync[1];

  // Hold on a small accumulated phase
  // The hold stops the modulator on the very edge that finds the phase under
  // one oscillator cycle. The same-cycle decision missed the 4.0 ns divider
  // clock, so it is predicted one edge ahead and registered, one copy for
  // each bank of loads. The divider reset clears the hold.
  localparam int TRACKER    = MASH_BANKS;
  localparam int FLAGS      = MASH_BANKS + 1;
  localparam int PREDICTION = MASH_BANKS + 2;
  localparam int COPIES     = MASH_BANKS + 3;

  // Each copy feeds back on itself, so synthesis keeps them apart
  (* keep *) logic [COPIES-1:0] stopped;
  logic [COPIES-1:0]  hold_copy;
  logic               enable_track, enable_flag, enable_next;
  logic               stop_next;

  assign hold_clear = rst || rst_div;

  always_ff @(posedge clk_div or posedge hold_clear) begin
    if (hold_clear) begin
      hold_sync <= '0;
      hold_ack  <= 1'b0;
      stopped   <= '0;
    end else begin
      hold_sync <= {hold_sync[0], hold_req};
      hold_ack  <= stopped[0];
      for (int copy = 0; copy < COPIES; copy++)
        stopped[copy] <= stopped[copy] || stop_next;
    end
  end

  assign hold_copy = stopped | {COPIES{freeze_sync[1]}};
  assign hold = hold_copy[0];
  assign hold_mash = hold_copy[MASH_BANKS-1:0];
  assign enable_track = !hold_copy[TRACKER];
  assign enable_flag = !hold_copy[FLAGS];
  assign enable_next = !hold_copy[PREDICTION];

  // Shorten the first ratios after a restart
  // The divider's first edge comes its own latency after the release, so the
  // first three ratios that the resumed modulator loads give up the
  // correction between them, at most 5 cycles each, which every ratio of 21
  // or more can spare. correction is held still while the divider restarts.
  logic [1:0] loads_done;

  always_ff @(posedge clk_div or posedge hold_clear) begin
    if (hold_clear)
      loads_done <= '0;
    else if (!hold_copy[0] && !force_p && loads_done != 2'd3)
      loads_done <= loads_done + 2'd1;
  end

  always_comb begin
    case (loads_done)
      2'd0:    p_trim = (correction > 4'd5) ? 4'd5 : correction;
      2'd1:    p_trim = (correction > 4'd10) ? 4'd5 : (correction > 4'd5) ? correction - 4'd5 : 4'd0;
      2'd2:    p_trim = (correction > 4'd10) ? correction - 4'd10 : 4'd0;
      default: p_trim = 4'd0;
    endcase
  end

  // Track the accumulated phase error of the P sequence
  // The error in oscillator cycles is the sum of (P - K) less the sum of
  // F / 2^24 over the same ratios. The fraction is summed as a negative in
  // two 12-bit halves, like the modulator's own accumulators.
  logic [11:0]            fraction_low, fraction_high, f_high_late;
  logic                   borrow_low;
  logic [3:0]             k_late;
  logic [ALIGN-1:0][5:0]  pipe;
  logic [5:0]             ratio_term;
  logic                   pending;
  logic [11:0]            fraction_low_late;
  logic [ALIGN-1:0]       nonzero;
  logic signed [5:0]      whole_now;
  logic                   fraction_now;

  always_ff @(posedge clk_div or posedge rst) begin
    if (rst) begin
      fraction_low  <= '0;
      fraction_high <= '0;
      f_high_late   <= '0;
      borrow_low    <= 1'b0;
      k_late        <= '0;
      pipe          <= '0;
      ratio_term    <= '0;
    end else if (enable_track) begin
      {borrow_low, fraction_low} <= {1'b0, fraction_low} - {1'b0, F[11:0]};
      f_high_late <= F[23:12];
      k_late      <= K[3:0];
      {pipe[0][5], fraction_high} <= {1'b0, fraction_high} - {1'b0, f_high_late}
                                   - {12'b0, borrow_low};
      pipe[0][4]   <= 1'b0;
      pipe[0][3:0] <= k_late;
      for (int stage = 1; stage < ALIGN; stage++)
        pipe[stage] <= pipe[stage - 1];
      ratio_term <= pipe[ALIGN-1];
    end
  end

  // Carry the fraction's nonzero flag beside the ratio term
  always_ff @(posedge clk_div or posedge rst) begin
    if (rst) begin
      fraction_low_late <= '0;
      nonzero           <= '0;
    end else if (enable_flag) begin
      fraction_low_late <= fraction_low;
      nonzero           <= {nonzero[ALIGN-2:0], (fraction_high != 0) || (fraction_low_late != 0)};
    end
  end

  // Add each P once, on the edge after it loads
  // A forced P is not a ratio of the sequence and is never added. Each step
  // is taken modulo 16, as P holds the ratios.
  logic [3:0]        ratio_difference;
  logic signed [5:0] step, next_step, whole_next;
  logic              fraction_next, pending_next;

  assign ratio_difference = P - ratio_term[3:0];
  assign step = $signed({{2{ratio_difference[3]}}, ratio_difference}) - $signed({5'b0, ratio_term[5]});
  assign whole_now = pending ? phase_whole + step : phase_whole;
  assign fraction_now = pending ? nonzero[ALIGN-1] : phase_fraction;

  always_ff @(posedge clk_div or posedge rst) begin
    if (rst) begin
      phase_whole    <= '0;
      phase_fraction <= 1'b0;
      pending        <= 1'b0;
    end else begin
      phase_whole    <= whole_now;
      phase_fraction <= fraction_now;
      pending        <= pending_next;
    end
  end

  // Predict the phase after the next edge
  // A term pending on that edge adds the modulator's next code less the ratio
  // term that the pipeline moves up beside it. Both carry K through five
  // enabled edges, so the K parts cancel and only the code's offset from K
  // is added. The prediction is registered, and equals whole_now on every
  // edge.
  logic signed [5:0] phase_ahead;
  logic              fraction_ahead;

  assign pending_next = enable_next && !force_p;
  assign next_step = $signed({{2{offset_next[3]}}, offset_next}) - $signed({5'b0, pipe[ALIGN-1][5]});
  assign whole_next = pending_next ? phase_ahead + next_step : phase_ahead;
  assign fraction_next = pending_next ? nonzero[ALIGN-2] : fraction_ahead;

  // Decide the hold on the phase after the next edge
  // That phase is phase_ahead plus a step of -4 to +4. The outcome of every
  // step is compared on the register alone, and the step picks one, so that
  // no add lies ahead of the hold.
  logic [8:0] step_is, lands_zero, lands_below;

  for (genvar index = 0; index < 9; index++) begin : outcome
    assign step_is[index] = pending_next ? next_step == 6'(index - 4) : index == 4;
    assign lands_zero[index] = phase_ahead == 6'(4 - index);
    assign lands_below[index] = phase_ahead == 6'(3 - index);
  end

  assign stop_next = hold_sync[0] && (|(step_is & lands_zero) || (fraction_next && |(step_is & lands_below)));

  always_ff @(posedge clk_div or posedge rst) begin
    if (rst) begin
      phase_ahead    <= '0;
      fraction_ahead <= 1'b0;
    end else begin
      phase_ahead    <= whole_next;
      fraction_ahead <= fraction_next;
    end
  end

endmodule
