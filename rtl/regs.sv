// Register block

`timescale 1ns / 1ps

module regs #(
  parameter int          M_SEARCH       = 256,
  parameter int          M_TRIM         = 1536,
  parameter logic [28:0] FREQ_DEFAULT   = {5'd25, 24'd10066330},
  parameter logic [15:0] TARGET_DEFAULT = 16'd640
) (
  input  logic        clk_ref,
  input  logic        rst,
  input  logic        reg_write,
  input  logic [2:0]  reg_addr,
  input  logic [31:0] reg_wdata,
  output logic [31:0] reg_rdata,
  output logic        enable,
  output logic        standby,
  output logic [28:0] freq_word,
  output logic        freq_write,
  output logic [17:0] target_trim,
  output logic [15:0] cal_target,
  input  logic [3:0]  band,
  input  logic        counts_valid,
  input  logic [3:0]  trim,
  input  logic [3:0]  restart_trim,
  input  logic [3:0]  state,
  input  logic        locked,
  input  logic        lost_lock,
  input  logic        cal_fail,
  input  logic        trim_clamped,
  input  logic        vctrl_low,
  input  logic        vctrl_high
);

  localparam logic [2:0] CTRL   = 3'd0;
  localparam logic [2:0] FREQ   = 3'd1;
  localparam logic [2:0] BAND   = 3'd2;
  localparam logic [2:0] TRIM   = 3'd3;
  localparam logic [2:0] CAL    = 3'd4;
  localparam logic [2:0] STATUS = 3'd5;

  localparam logic [7:0] SEARCH_UNITS = 8'(M_SEARCH / 32);
  localparam logic [7:0] TRIM_UNITS   = 8'(M_TRIM / 32);

  // Trim target count of a word, with four fraction bits
  // It is registered beside the word, because the product and the compares
  // behind it missed the 8 ns reference clock together.
  function automatic logic [17:0] trim_target(input logic [28:0] word);
    logic [41:0] product;
    product = 42'(M_TRIM) * 42'(word);
    return product[41:24];
  endfunction

  // Write
  always_ff @(posedge clk_ref or posedge rst) begin
    if (rst) begin
      enable      <= 1'b0;
      standby     <= 1'b0;
      freq_word   <= FREQ_DEFAULT;
      freq_write  <= 1'b0;
      target_trim <= trim_target(FREQ_DEFAULT);
      cal_target  <= TARGET_DEFAULT;
    end else begin
      freq_write <= 1'b0;
      if (reg_write) begin
        case (reg_addr)
          CTRL: {standby, enable} <= reg_wdata[1:0];
          FREQ: begin
            freq_word   <= reg_wdata[28:0];
            freq_write  <= 1'b1;
            target_trim <= trim_target(reg_wdata[28:0]);
          end
          CAL:  cal_target <= reg_wdata[15:0];
          default: ;
        endcase
      end
    end
  end

  // Read
  always_comb begin
    case (reg_addr)
      CTRL:    reg_rdata = {30'b0, standby, enable};
      FREQ:    reg_rdata = {3'b0, freq_word};
      BAND:    reg_rdata = {27'b0, counts_valid, band};
      TRIM:    reg_rdata = {24'b0, restart_trim, trim};
      CAL:     reg_rdata = {TRIM_UNITS, SEARCH_UNITS, cal_target};
      STATUS:  reg_rdata = {22'b0, vctrl_high, vctrl_low, trim_clamped, cal_fail,
                            lost_lock, locked, state};
      default: reg_rdata = '0;
    endcase
  end

endmodule
