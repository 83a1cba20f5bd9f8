// Modulator testbench against a stimulus file

`timescale 1ns / 1ps

module mash111_tb;

  logic        clk_div = 1'b0;
  logic        rst = 1'b0;
  logic        hold = 1'b0;
  logic        force_p = 1'b0;
  logic [3:0]  p_force = '0;
  logic [3:0]  p_trim = '0;
  logic [4:0]  K = '0;
  logic [23:0] F = '0;
  logic [3:0]  offset_next, P, p_sequence;

  mash111 dut (.*);

  string  stimulus_path, response_path;
  integer stimulus, response, fields, cycles;
  integer rst_in, hold_in, force_in, p_force_in, k_in, f_in;
  logic [3:0] p_before;

  // Apply each row on the falling edge and record P around the rising edge
  // P is also taken before the rising edge, so that a reset that acts only
  // on the clock shows up as a mismatch.
  initial begin
    if (!$value$plusargs("stimulus=%s", stimulus_path)
        || !$value$plusargs("response=%s", response_path)) begin
      $display("FAIL: give +stimulus=FILE and +response=FILE");
      $finish;
    end
    stimulus = $fopen(stimulus_path, "r");
    response = $fopen(response_path, "w");
    if (stimulus == 0 || response == 0) begin
      $display("FAIL: cannot open %s or %s", stimulus_path, response_path);
      $finish;
    end

    // Start with rst low, so that the first row gives it a rising edge
    #1 cycles = 0;
    while (!$feof(stimulus)) begin
      fields = $fscanf(stimulus, "%d %d %d %d %d %d\n",
                       rst_in, hold_in, force_in, p_force_in, k_in, f_in);
      if (fields != 6) begin
        $display("FAIL: row %0d of %s has %0d fields", cycles + 1, stimulus_path, fields);
        $finish;
      end

      rst = rst_in[0];
      hold = hold_in[0];
      force_p = force_in[0];
      p_force = p_force_in[3:0];
      K = k_in[4:0];
      F = f_in[23:0];
      #4 p_before = P;
      #1 clk_div = 1'b1;
      #4 $fwrite(response, "%b %b\n", p_before, P);
      #1 clk_div = 1'b0;
      cycles = cycles + 1;
    end

    $fclose(response);
    $display("DONE: %0d cycles", cycles);
    $finish;
  end

endmodule
