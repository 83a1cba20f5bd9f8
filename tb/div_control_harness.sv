// Divider-domain control with the modulator

`timescale 1ns / 1ps

module div_control_harness (
  input  logic        clk_div,
  input  logic        rst,
  input  logic        rst_div,
  input  logic [28:0] word,
  input  logic        word_toggle,
  input  logic        hold_req,
  input  logic        freeze_req,
  input  logic        force_req,
  input  logic [3:0]  correction,
  output logic [3:0]  P,
  output logic [4:0]  K,
  output logic [23:0] F,
  output logic        hold,
  output logic        force_p,
  output logic        hold_ack,
  output logic signed [5:0] phase_whole,
  output logic        phase_fraction
);

  logic [3:0] hold_mash, offset_next, p_trim, p_sequence;

  div_control control (.*, .P(p_sequence));

  mash111 #(.BANKS(4)) modulator (.clk_div, .rst, .K, .F, .hold(hold_mash), .force_p, .p_force(4'd0),
                                  .p_trim, .offset_next, .P, .p_sequence);

endmodule
