// Oscillator band search

`timescale 1ns / 1ps

module band_search (
  input  logic        clk_ref,
  input  logic        rst,
  input  logic        start,
  input  logic        cancel,
  input  logic [17:0] target_search,
  input  logic [17:0] target_pick,
  output logic        meas_req,
  output logic [3:0]  meas_band,
  output logic        meas_pick,
  input  logic        meas_done,
  input  logic [12:0] meas_count,
  output logic        done,
  output logic [3:0]  band
);

  typedef enum logic [2:0] {IDLE, SAR, LOWER, UPPER, FINISH} step_t;

  step_t       step;
  logic [1:0]  bit_index;
  logic        waiting;
  logic [17:0] lower_error;
  logic [17:0] count_scaled;
  logic [17:0] error;

  // Counts carry four fraction bits to compare with the targets
  // A count is the floor of the edges in its window, so half a count is
  // added to centre it.
  assign count_scaled = {1'b0, meas_count, 4'b1000};
  assign error = (count_scaled > target_pick) ? count_scaled - target_pick
                                              : target_pick - count_scaled;

  always_ff @(posedge clk_ref or posedge rst) begin
    if (rst) begin
      step        <= IDLE;
      bit_index   <= '0;
      waiting     <= 1'b0;
      meas_req    <= 1'b0;
      meas_band   <= 4'd8;
      meas_pick   <= 1'b0;
      done        <= 1'b0;
      band        <= 4'd8;
      lower_error <= '0;
    end else if (cancel) begin
      step     <= IDLE;
      waiting  <= 1'b0;
      meas_req <= 1'b0;
      done     <= 1'b0;
    end else begin
      meas_req <= 1'b0;
      done     <= 1'b0;
      case (step)
        IDLE:
          if (start) begin
            step      <= SAR;
            bit_index <= 2'd3;
            band      <= '0;
            meas_band <= 4'b1000;
            meas_pick <= 1'b0;
            meas_req  <= 1'b1;
            waiting   <= 1'b1;
          end

        // Keep each bit whose band still runs at or below the target at vmid
        SAR:
          if (meas_done && waiting) begin
            if (count_scaled <= target_search) begin
              band <= meas_band;
              if (bit_index != 0)
                meas_band <= meas_band | (4'b0001 << (bit_index - 1'b1));
            end else if (bit_index != 0) begin
              meas_band <= band | (4'b0001 << (bit_index - 1'b1));
            end
            if (bit_index == 0) begin
              waiting <= 1'b0;
              step    <= LOWER;
            end else begin
              bit_index <= bit_index - 1'b1;
              meas_req  <= 1'b1;
            end
          end

        // Count the band found and the one above over the longer window
        LOWER:
          if (!waiting) begin
            if (band == 4'd15) begin
              step <= FINISH;
            end else begin
              meas_band <= band;
              meas_pick <= 1'b1;
              meas_req  <= 1'b1;
              waiting   <= 1'b1;
            end
          end else if (meas_done) begin
            lower_error <= error;
            meas_band   <= band + 1'b1;
            meas_req    <= 1'b1;
            step        <= UPPER;
          end

        // Take the nearer of the two
        UPPER:
          if (meas_done) begin
            waiting <= 1'b0;
            if (error < lower_error)
              band <= band + 1'b1;
            step <= FINISH;
          end

        FINISH: begin
          done <= 1'b1;
          step <= IDLE;
        end

        default:
          step <= IDLE;
      endcase
    end
  end

endmodule
