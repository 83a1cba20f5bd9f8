// Divider edge counter

`timescale 1ns / 1ps

module edge_counter #(
  parameter int WIDTH = 13
) (
  input  logic             clk_ref,
  input  logic             clk_div,
  input  logic             rst,
  input  logic             rst_div,
  input  logic             start,
  input  logic             cancel,
  input  logic [15:0]      window,
  output logic             div_run,
  output logic             done,
  output logic [WIDTH-1:0] count
);

  logic [WIDTH-1:0] binary, gray, gray_meta, gray_sync, decoded;
  logic [15:0]      remaining;
  logic             capture, captured;

  // Count divider edges in Gray code
  // The divider reset clears the count, so each window counts from zero.
  always_ff @(posedge clk_div or posedge rst_div) begin
    if (rst_div) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= binary + 1'b1;
      gray   <= (binary + 1'b1) ^ ((binary + 1'b1) >> 1);
    end
  end

  // Bring the count into the reference domain
  always_ff @(posedge clk_ref or posedge rst) begin
    if (rst) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= gray;
      gray_sync <= gray_meta;
    end
  end

  // Decode Gray to binary
  for (genvar bit_index = 0; bit_index < WIDTH; bit_index++) begin : decode
    assign decoded[bit_index] = ^gray_sync[WIDTH-1:bit_index];
  end

  // Run the divider for exactly window reference cycles
  // div_run releases the divider reset on the window's first edge. The
  // synchronizer's second stage holds the count sampled on the window's
  // last edge two cycles later.
  always_ff @(posedge clk_ref or posedge rst) begin
    if (rst) begin
      div_run   <= 1'b0;
      remaining <= '0;
      capture   <= 1'b0;
      captured  <= 1'b0;
      done      <= 1'b0;
      count     <= '0;
    end else begin
      capture  <= 1'b0;
      captured <= capture;
      done     <= captured;
      if (captured)
        count <= decoded;
      if (cancel) begin
        div_run  <= 1'b0;
        capture  <= 1'b0;
        captured <= 1'b0;
        done     <= 1'b0;
      end else if (start && !div_run) begin
        div_run   <= 1'b1;
        remaining <= window - 1'b1;
      end else if (div_run) begin
        if (remaining == 0) begin
          div_run <= 1'b0;
          capture <= 1'b1;
        end else begin
          remaining <= remaining - 1'b1;
        end
      end
    end
  end

endmodule
