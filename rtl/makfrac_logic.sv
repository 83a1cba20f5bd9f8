// makfrac control logic

`timescale 1ns / 1ps

module makfrac_logic #(
  parameter int M_SEARCH       = 256,
  parameter int M_PICK         = 512,
  parameter int M_TRIM         = 1536,
  parameter int START_CYCLES   = 375,
  parameter int REFRESH_CYCLES = 62500,
  parameter int RETRIM_EVERY   = 16,
  parameter int LOCK_TIMEOUT   = 2500,
  parameter int RELOCK_TIMEOUT = 1250
) (
  input  logic        clk_ref,
  input  logic        clk_div,
  input  logic        rst,

  // Register bus
  input  logic        reg_write,
  input  logic [2:0]  reg_addr,
  input  logic [31:0] reg_wdata,
  output logic [31:0] reg_rdata,

  // Detector outputs and their sampling edges, delayed by kit delay cells
  input  logic        up,
  input  logic        dn,
  input  logic        dnb,
  input  logic        ref_late,
  input  logic        div_late,

  // vwin
  input  logic        below,
  input  logic        above,

  // Analog controls
  output logic        osc_en,
  output logic        osc_fast,
  output logic        pump_en,
  output logic        pre_en,
  output logic        sel_lo,
  output logic        sel_hi,
  output logic        c2_on,
  output logic [3:0]  band,
  output logic [3:0]  trim,
  output logic        rst_div,
  output logic        rst_pfd,
  output logic        en_out,
  output logic [3:0]  P
);

  logic        enable, standby, freq_write, word_toggle;
  logic [28:0] freq_word, word_active;
  logic [15:0] cal_target;
  logic [3:0]  state_code;
  logic        counts_valid, lost_lock, cal_fail, trim_clamped;
  logic        locked, lost, violation;
  logic        hold_req, freeze_req, force_req, hold_ack;
  logic        div_reset, div_run, pfd_reset;
  logic        early_meta, early;
  logic [3:0]  restart_trim, p_trim, p_sequence;

  logic        count_start, count_cancel, count_done;
  logic [15:0] count_window;
  logic [12:0] count_value, meas_count;
  logic        meas_done;

  logic        search_start, search_cancel, search_req, search_pick, search_done;
  logic [3:0]  search_band, search_result;
  logic [17:0] target_search, target_pick, target_trim;

  logic        trim_start, trim_cancel, trim_req, trim_high, trim_done, trim_fail;
  logic        trim_code_clamped;
  logic [3:0]  trim_code;
  logic [12:0] trim_count_low, trim_count_high;
  logic [1:0]  trim_preset;

  logic [4:0]  K;
  logic [23:0] F;
  logic        hold, force_p;
  logic [3:0]  hold_mash, offset_next;
  logic signed [5:0] phase_whole;
  logic        phase_fraction;

  // Both flops; a count window releases the divider while the sequencer holds it
  assign rst_div = div_reset && !div_run;

  // Release the detector on the falling reference edge
  // The pump is enabled on the rising edge before, so the first comparison
  // after a restart is pumped whole, whichever edge leads.
  always_ff @(negedge clk_ref or posedge rst) begin
    if (rst)
      rst_pfd <= 1'b1;
    else
      rst_pfd <= pfd_reset;
  end

  // Sample dn on the reference edge for the restart trial
  // The detector's dnb comes in on a pin of its own, so that dn keeps the
  // lock detector's sampler as its only load.
  always_ff @(posedge clk_ref or posedge rst) begin
    if (rst) begin
      early_meta <= 1'b0;
      early      <= 1'b0;
    end else begin
      early_meta <= !dnb;
      early      <= early_meta;
    end
  end

  regs #(.M_SEARCH(M_SEARCH), .M_TRIM(M_TRIM)) registers (
    .clk_ref, .rst, .reg_write, .reg_addr, .reg_wdata, .reg_rdata,
    .enable, .standby, .freq_word, .freq_write, .target_trim, .cal_target,
    .band, .counts_valid, .trim, .restart_trim, .state(state_code), .locked, .lost_lock,
    .cal_fail, .trim_clamped, .vctrl_low(below), .vctrl_high(above)
  );

  sequencer #(
    .M_SEARCH(M_SEARCH), .M_PICK(M_PICK), .M_TRIM(M_TRIM),
    .START_CYCLES(START_CYCLES), .REFRESH_CYCLES(REFRESH_CYCLES),
    .RETRIM_EVERY(RETRIM_EVERY), .LOCK_TIMEOUT(LOCK_TIMEOUT),
    .RELOCK_TIMEOUT(RELOCK_TIMEOUT)
  ) control (
    .clk_ref, .rst, .enable, .standby, .freq_word, .freq_write,
    .word_active, .word_toggle, .state_code, .counts_valid, .lost_lock,
    .cal_fail, .trim_clamped, .below, .above, .locked, .lost, .hold_ack, .early,
    .count_start, .count_cancel, .count_window, .count_done, .count_value,
    .search_start, .search_cancel, .target_search, .target_pick,
    .search_req, .search_band, .search_pick, .search_done, .search_result,
    .trim_start, .trim_cancel, .target_trim, .trim_req, .trim_high,
    .trim_done, .trim_fail, .trim_code, .trim_code_clamped,
    .trim_count_low, .trim_count_high, .trim_preset,
    .meas_done, .meas_count,
    .osc_en, .osc_fast, .pump_en, .pre_en, .sel_lo, .sel_hi, .c2_on,
    .band, .trim, .rst_div(div_reset), .rst_pfd(pfd_reset), .en_out,
    .hold_req, .freeze_req, .force_req, .restart_trim
  );

  edge_counter counter (
    .clk_ref, .clk_div, .rst, .rst_div, .start(count_start), .cancel(count_cancel),
    .window(count_window), .div_run, .done(count_done), .count(count_value)
  );

  band_search search (
    .clk_ref, .rst, .start(search_start), .cancel(search_cancel),
    .target_search, .target_pick,
    .meas_req(search_req), .meas_band(search_band), .meas_pick(search_pick),
    .meas_done, .meas_count, .done(search_done), .band(search_result)
  );

  bw_trim trimmer (
    .clk_ref, .rst, .start(trim_start), .cancel(trim_cancel),
    .target_trim, .cal_target,
    .meas_req(trim_req), .meas_high(trim_high), .meas_done, .meas_count,
    .done(trim_done), .fail(trim_fail), .code(trim_code), .clamped(trim_code_clamped),
    .count_low(trim_count_low), .count_high(trim_count_high), .preset(trim_preset)
  );

  lock_detect detector (
    .clk_ref, .rst, .ref_late, .div_late, .up, .dn, .rst_pfd,
    .locked, .lost, .violation
  );

  div_control divider_control (
    .clk_div, .rst, .rst_div, .word(word_active), .word_toggle,
    .hold_req, .freeze_req, .force_req, .P(p_sequence), .offset_next,
    .correction(restart_trim), .p_trim, .K, .F, .hold, .hold_mash, .force_p, .hold_ack, .phase_whole, .phase_fraction
  );

  mash111 #(.BANKS(4)) modulator (
    .clk_div, .rst, .K, .F, .hold(hold_mash), .force_p, .p_force(4'd0), .p_trim,
    .offset_next, .P, .p_sequence
  );

endmodule
