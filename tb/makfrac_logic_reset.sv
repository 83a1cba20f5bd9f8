// Reset test of the control logic

`timescale 1ns / 1ps

module makfrac_logic_reset;

  logic        clk_ref = 1'b0;
  logic        clk_div = 1'b0;
  logic        rst = 1'b0;
  logic        reg_write = 1'b0;
  logic [2:0]  reg_addr = '0;
  logic [31:0] reg_wdata = '0;
  logic        up = 1'b0, dn = 1'b0, dnb = 1'b1, ref_late = 1'b0, div_late = 1'b0;
  logic        below = 1'b0, above = 1'b0;

  logic [31:0] reg_rdata;
  logic        osc_en, osc_fast, pump_en, pre_en, sel_lo, sel_hi, c2_on;
  logic [3:0]  band, trim, P;
  logic        rst_div, rst_pfd, en_out;

  makfrac_logic dut (.*);

  integer unknowns = 0;

  // Count unknown bits on every output
  task automatic check(input string label);
    logic [62:0] outputs;
    integer found;
    outputs = {reg_rdata, osc_en, osc_fast, pump_en, pre_en, sel_lo, sel_hi, c2_on,
               band, trim, P, rst_div, rst_pfd, en_out};
    found = 0;
    for (int index = 0; index < 63; index++)
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1)
        found++;
    $display("reset test: %s, outputs %b, %0d unknown", label, outputs, found);
    unknowns += found;
  endtask

  always #4 clk_ref = !clk_ref;

  initial begin
    // Raise reset with no divider clock and before any reference edge
    #0.5 rst = 1'b1;
    #0.5 check("in reset before any clock edge");

    // Release it and run the reference alone
    #10 rst = 1'b0;
    repeat (4) @(posedge clk_ref);
    #1 check("four reference cycles after reset");

    // Read every register address
    for (int address = 0; address < 8; address++) begin
      reg_addr = 3'(address);
      #1 check($sformatf("register %0d read", address));
    end

    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
