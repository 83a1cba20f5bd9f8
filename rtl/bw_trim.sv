// Bandwidth trim from two counts

`timescale 1ns / 1ps

module bw_trim (
  input  logic        clk_ref,
  input  logic        rst,
  input  logic        start,
  input  logic        cancel,
  input  logic [17:0] target_trim,
  input  logic [15:0] cal_target,
  output logic        meas_req,
  output logic        meas_high,
  input  logic        meas_done,
  input  logic [12:0] meas_count,
  output logic        done,
  output logic        fail,
  output logic [3:0]  code,
  output logic        clamped,
  output logic [12:0] count_low,
  output logic [12:0] count_high,
  output logic [1:0]  preset
);

  localparam logic [1:0] PRESET_MID  = 2'd0;
  localparam logic [1:0] PRESET_LOW  = 2'd1;
  localparam logic [1:0] PRESET_HIGH = 2'd2;

  typedef enum logic [2:0] {IDLE, LOW, HIGH, CHECK, DIVIDE, FINISH} step_t;

  step_t              step;
  logic signed [14:0] delta;
  logic [17:0]        low_scaled, high_scaled, offset;
  logic [17:0]        numerator, quotient;
  logic [15:0]        divisor;
  logic [16:0]        remainder, shifted;
  logic [4:0]         bit_index;

  assign delta = $signed({2'b00, count_high}) - $signed({2'b00, count_low});
  // Centre each count by half a count, as the band search does
  assign low_scaled = {1'b0, count_low, 4'b1000};
  assign high_scaled = {1'b0, count_high, 4'b1000};
  assign offset = target_trim - low_scaled;
  assign shifted = {remainder[15:0], numerator[bit_index]};

  always_ff @(posedge clk_ref or posedge rst) begin
    if (rst) begin
      step       <= IDLE;
      meas_req   <= 1'b0;
      meas_high  <= 1'b0;
      done       <= 1'b0;
      fail       <= 1'b0;
      code       <= 4'd7;
      clamped    <= 1'b0;
      count_low  <= '0;
      count_high <= '0;
      preset     <= PRESET_MID;
      numerator  <= '0;
      divisor    <= '0;
      remainder  <= '0;
      quotient   <= '0;
      bit_index  <= '0;
    end else if (cancel) begin
      step     <= IDLE;
      meas_req <= 1'b0;
      done     <= 1'b0;
    end else begin
      meas_req <= 1'b0;
      done     <= 1'b0;
      case (step)
        IDLE:
          if (start) begin
            meas_high <= 1'b0;
            meas_req  <= 1'b1;
            step      <= LOW;
          end

        LOW:
          if (meas_done) begin
            count_low <= meas_count;
            meas_high <= 1'b1;
            meas_req  <= 1'b1;
            step      <= HIGH;
          end

        HIGH:
          if (meas_done) begin
            count_high <= meas_count;
            step       <= CHECK;
          end

        // Fail on a gain that is not positive or a target outside the counts
        // A zero or negative difference is never divided by.
        CHECK: begin
          if (delta <= 0 || low_scaled > target_trim || high_scaled < target_trim) begin
            fail <= 1'b1;
            step <= FINISH;
          end else begin
            fail      <= 1'b0;
            numerator <= {1'b0, cal_target, 1'b0} + {4'b0, delta[13:0]};
            divisor   <= {1'b0, delta[13:0], 1'b0};
            remainder <= '0;
            quotient  <= '0;
            bit_index <= 5'd17;
            step      <= DIVIDE;
            if (offset < {delta[13:0], 2'b00})
              preset <= PRESET_LOW;
            else if (offset > 18'(delta[13:0]) * 18'd12)
              preset <= PRESET_HIGH;
            else
              preset <= PRESET_MID;
          end
        end

        // Divide round(TARGET / delta) as floor((2 TARGET + delta) / (2 delta))
        DIVIDE: begin
          if (shifted >= {1'b0, divisor}) begin
            remainder <= shifted - {1'b0, divisor};
            quotient[bit_index] <= 1'b1;
          end else begin
            remainder <= shifted;
          end
          if (bit_index == 0)
            step <= FINISH;
          else
            bit_index <= bit_index - 1'b1;
        end

        FINISH: begin
          if (!fail) begin
            if (quotient < 18'd12) begin
              code    <= 4'd0;
              clamped <= 1'b1;
            end else if (quotient > 18'd27) begin
              code    <= 4'd15;
              clamped <= 1'b1;
            end else begin
              code    <= 4'(quotient - 18'd12);
              clamped <= 1'b0;
            end
          end
          done <= 1'b1;
          step <= IDLE;
        end

        default:
          step <= IDLE;
      endcase
    end
  end

endmodule
