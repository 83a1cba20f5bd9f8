// Control logic with its reference clock and delay cells

`timescale 1ns / 1ps

module logic_loop_harness #(
  parameter int M_SEARCH       = 256,
  parameter int M_PICK         = 512,
  parameter int M_TRIM         = 1536,
  parameter int REFRESH_CYCLES = 62500,
  parameter int RETRIM_EVERY   = 16
) (
  input  logic        clk_div,
  input  logic        rst,
  input  logic        reg_write,
  input  logic [2:0]  reg_addr,
  input  logic [31:0] reg_wdata,
  input  logic        up,
  input  logic        dn,
  input  logic        dnb,
  input  logic        below,
  input  logic        above,
  output logic        clk_ref,
  output logic [31:0] reg_rdata,
  output logic [21:0] controls,
  output logic [30:0] modulator,
  output logic [3:0]  p_sequence
);

  logic        ref_late, div_late;
  logic        osc_en, osc_fast, pump_en, pre_en, sel_lo, sel_hi, c2_on;
  logic [3:0]  band, trim, P;
  logic        rst_div, rst_pfd, en_out;

  // Reference at 125 MHz, rising 4 ns after each multiple of 8 ns
  initial clk_ref = 1'b0;
  always #4 clk_ref = !clk_ref;

  // Kit delay cells, 1 ns
  assign #1 ref_late = clk_ref;
  assign #1 div_late = clk_div;

  makfrac_logic #(
    .M_SEARCH(M_SEARCH), .M_PICK(M_PICK), .M_TRIM(M_TRIM),
    .REFRESH_CYCLES(REFRESH_CYCLES), .RETRIM_EVERY(RETRIM_EVERY)
  ) dut (.*);

  // Pack what the testbench reads on every edge
  assign controls = {osc_en, osc_fast, pump_en, pre_en, sel_lo, sel_hi, c2_on,
                     rst_div, rst_pfd, en_out, band, trim, P};
  assign modulator = {dut.hold, dut.force_p, dut.K, dut.F};
  assign p_sequence = dut.p_sequence;

endmodule
