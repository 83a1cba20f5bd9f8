// Phase lock detector

`timescale 1ns / 1ps

module lock_detect #(
  parameter int CLEAN_CYCLES = 256,
  parameter int WINDOW       = 64,
  parameter int LIMIT        = 4
) (
  input  logic clk_ref,
  input  logic rst,
  input  logic ref_late,
  input  logic div_late,
  input  logic up,
  input  logic dn,
  input  logic rst_pfd,
  output logic locked,
  output logic lost,
  output logic violation
);

  logic                         up_seen, dn_seen, clear;
  logic [1:0]                   up_sync, dn_sync;
  logic [WINDOW-1:0]            history;
  logic [$clog2(WINDOW+1)-1:0]  recent, recent_next;
  logic [$clog2(CLEAN_CYCLES+1)-1:0] clean;

  assign clear = rst || rst_pfd;

  // Sample up after the reference edge and dn after the divider edge
  // Either pulse still high after the delay means that the other edge is
  // late by more than the delay, whichever edge leads.
  always_ff @(posedge ref_late or posedge clear) begin
    if (clear)
      up_seen <= 1'b0;
    else
      up_seen <= up;
  end

  always_ff @(posedge div_late or posedge clear) begin
    if (clear)
      dn_seen <= 1'b0;
    else
      dn_seen <= dn;
  end

  // Bring both samples into the reference domain
  always_ff @(posedge clk_ref or posedge rst) begin
    if (rst) begin
      up_sync <= '0;
      dn_sync <= '0;
    end else begin
      up_sync <= {up_sync[0], up_seen};
      dn_sync <= {dn_sync[0], dn_seen};
    end
  end

  assign violation = up_sync[1] || dn_sync[1];
  assign recent_next = recent + violation - history[WINDOW-1];

  // Count clean cycles and recent violations
  always_ff @(posedge clk_ref or posedge rst) begin
    if (rst) begin
      history <= '0;
      recent  <= '0;
      clean   <= '0;
      locked  <= 1'b0;
      lost    <= 1'b0;
    end else if (rst_pfd) begin
      history <= '0;
      recent  <= '0;
      clean   <= '0;
      locked  <= 1'b0;
      lost    <= 1'b0;
    end else begin
      history <= {history[WINDOW-2:0], violation};
      recent  <= recent_next;
      lost    <= 1'b0;
      if (violation)
        clean <= '0;
      else if (clean != CLEAN_CYCLES)
        clean <= clean + 1'b1;

      if (locked && recent_next >= LIMIT) begin
        locked <= 1'b0;
        lost   <= 1'b1;
      end else if (!locked && !violation && clean == CLEAN_CYCLES - 1) begin
        locked <= 1'b1;
      end
    end
  end

endmodule
