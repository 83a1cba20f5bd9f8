// Divider-domain control of the modulator

`timescale 1ns / 1ps

module div_control #(
  // Enabled edges from the first tracker stage to the edge that loads the
  // matching P, set so that the tracker lines up with the modulator's latency
  parameter int ALIGN = 4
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
  output logic [4:0]  K,
  output logic [23:0] F,
  output logic        hold,
  output logic        force_p,
  output logic        hold_ack,
  output logic signed [5:0] phase_whole,
  output logic        phase_fraction
);

  logic [2:0]  toggle_sync;
  logic [1:0]  freeze_sync, force_sync, hold_sync;
  logic        enable, under, hold_now, hold_clear;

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
  // hold_now stops the modulator on the very edge that finds the phase
  // under one oscillator cycle, and the divider reset clears the hold.
  assign hold_clear = rst || rst_div;

  always_ff @(posedge clk_div or posedge hold_clear) begin
    if (hold_clear) begin
      hold_sync <= '0;
      hold_ack  <= 1'b0;
    end else begin
      hold_sync <= {hold_sync[0], hold_req};
      if (hold_now)
        hold_ack <= 1'b1;
    end
  end

  assign hold_now = hold_sync[1] && under;
  assign hold = hold_ack || hold_now || freeze_sync[1];
  assign enable = !hold;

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
    end else if (enable) begin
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
    end else if (enable) begin
      fraction_low_late <= fraction_low;
      nonzero           <= {nonzero[ALIGN-2:0], (fraction_high != 0) || (fraction_low_late != 0)};
    end
  end

  // Add each P once, on the edge after it loads
  // A forced P is not a ratio of the sequence and is never added.
  logic signed [5:0] step;
  logic [3:0]        term_k;
  logic              term_borrow, term_nonzero;

  assign term_k = ratio_term[3:0];
  assign term_borrow = ratio_term[5];
  assign term_nonzero = nonzero[ALIGN-1];

  always_comb begin
    step = $signed({2'b00, P}) - $signed({2'b00, term_k});
    if (step > 7)
      step = step - 6'sd16;
    else if (step < -8)
      step = step + 6'sd16;
    step = step - $signed({5'b0, term_borrow});
    whole_now = pending ? phase_whole + step : phase_whole;
    fraction_now = pending ? term_nonzero : phase_fraction;
  end

  always_ff @(posedge clk_div or posedge rst) begin
    if (rst) begin
      phase_whole    <= '0;
      phase_fraction <= 1'b0;
      pending        <= 1'b0;
    end else begin
      phase_whole    <= whole_now;
      phase_fraction <= fraction_now;
      pending        <= enable && !force_p;
    end
  end

  assign under = (whole_now == 0) || (whole_now == -1 && fraction_now);

endmodule
