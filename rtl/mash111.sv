// MASH 1-1-1 modulator

`timescale 1ns / 1ps

module mash111 #(
  // Copies of hold: the word, carries and P, then each accumulator
  parameter int BANKS = 1
) (
  input  logic        clk_div,
  input  logic        rst,
  input  logic [4:0]  K,
  input  logic [23:0] F,
  input  logic [BANKS-1:0] hold,
  input  logic        force_p,
  input  logic [3:0]  p_force,
  input  logic [3:0]  p_trim,
  output logic [3:0]  offset_next,
  output logic [3:0]  P,
  output logic [3:0]  p_sequence
);

  // K waits for F to cross the input register, both accumulator halves and
  // the two carry delays of the first stage.
  localparam int K_DELAY = 5;

  logic                    enable;
  logic [3:1]              enable_stage;
  logic [K_DELAY-1:0][4:0] k_delay;
  logic [11:0]             f_low, f_high, f_high_late;
  logic [11:0]             sum1_low, sum1_high, sum2_low, sum2_high;
  logic [11:0]             sum3_low, sum3_high;
  logic                    carry1, carry2, carry3;
  logic [1:0]              carry1_late, carry2_late, carry3_late;
  logic [3:0]              code;

  assign enable = !hold[0];

  for (genvar stage = 1; stage <= 3; stage++) begin : bank
    assign enable_stage[stage] = !hold[(stage < BANKS) ? stage : BANKS - 1];
  end

  // Register the frequency word
  always_ff @(posedge clk_div or posedge rst) begin
    if (rst) begin
      k_delay     <= '0;
      f_low       <= '0;
      f_high      <= '0;
      f_high_late <= '0;
    end else if (enable) begin
      k_delay     <= {k_delay[K_DELAY-2:0], K};
      f_low       <= F[11:0];
      f_high      <= F[23:12];
      f_high_late <= f_high;
    end
  end

  // Three accumulators, each fed by the previous one's state
  mash111_accumulator stage1 (
    .clk_div, .rst, .enable(enable_stage[1]),
    .addend_low(f_low), .addend_high(f_high_late),
    .sum_low(sum1_low), .sum_high(sum1_high), .carry(carry1)
  );

  mash111_accumulator stage2 (
    .clk_div, .rst, .enable(enable_stage[2]),
    .addend_low(sum1_low), .addend_high(sum1_high),
    .sum_low(sum2_low), .sum_high(sum2_high), .carry(carry2)
  );

  mash111_accumulator stage3 (
    .clk_div, .rst, .enable(enable_stage[3]),
    .addend_low(sum2_low), .addend_high(sum2_high),
    .sum_low(sum3_low), .sum_high(sum3_high), .carry(carry3)
  );

  // Delay the carries
  always_ff @(posedge clk_div or posedge rst) begin
    if (rst) begin
      carry1_late <= '0;
      carry2_late <= '0;
      carry3_late <= '0;
    end else if (enable) begin
      carry1_late <= {carry1_late[0], carry1};
      carry2_late <= {carry2_late[0], carry2};
      carry3_late <= {carry3_late[0], carry3};
    end
  end

  // Recombine as K + c1 + (1 - z^-1) c2 + (1 - z^-1)^2 c3
  // The sum is taken modulo 16, which equals N - 16 for ratios 16 to 31. The
  // offset from K, -3 to +4, goes out to the divider control's hold prediction.
  assign offset_next = 4'(carry1_late[1])
                     + 4'(carry2_late[0]) - 4'(carry2_late[1])
                     + 4'(carry3) - {2'b00, carry3_late[0], 1'b0} + 4'(carry3_late[1]);
  assign code = k_delay[K_DELAY-1][3:0] + offset_next;

  // Take the trim off K, ahead of the late offset
  logic [3:0] code_trimmed;
  assign code_trimmed = (k_delay[K_DELAY-1][3:0] - p_trim) + offset_next;

  // Register the modulus code
  // p_trim shortens a ratio without entering the sequence, which
  // p_sequence carries on for the phase tracker.
  always_ff @(posedge clk_div or posedge rst) begin
    if (rst) begin
      P          <= '0;
      p_sequence <= '0;
    end else if (force_p) begin
      P          <= p_force;
      p_sequence <= p_force;
    end else if (enable) begin
      P          <= code_trimmed;
      p_sequence <= code;
    end
  end

endmodule


// Accumulator with a registered split carry
//
// The upper half adds one cycle after the lower half, so addend_high must
// arrive one cycle after addend_low. The carry out is registered.
module mash111_accumulator (
  input  logic        clk_div,
  input  logic        rst,
  input  logic        enable,
  input  logic [11:0] addend_low,
  input  logic [11:0] addend_high,
  output logic [11:0] sum_low,
  output logic [11:0] sum_high,
  output logic        carry
);

  logic carry_low;

  always_ff @(posedge clk_div or posedge rst) begin
    if (rst) begin
      carry_low <= 1'b0;
      sum_low   <= '0;
      carry     <= 1'b0;
      sum_high  <= '0;
    end else if (enable) begin
      {carry_low, sum_low} <= {1'b0, sum_low} + {1'b0, addend_low};
      {carry, sum_high}    <= {1'b0, sum_high} + {1'b0, addend_high} + {12'b0, carry_low};
    end
  end

endmodule
